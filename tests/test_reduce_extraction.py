import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("reduce_extraction", Path(__file__).parents[1] / "layout" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extraction)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.5u w=2u l=2u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 a b cap_cmim l=12.8u w=12.8u
Cw0 a b 1.5e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: reduce_extraction.parameters(" ".join(line.split()[6:]))
            for line in lines if reduce_extraction.MOS.match(line)}


def test_parallel_fingers_merge():
    merged = devices(reduce_extraction.reduce(NETLIST.splitlines()))
    assert set(merged) == {"X0", "X3", "X4"}
    assert merged["X0"]["ng"] == "3"
    assert reduce_extraction.number(merged["X0"]["w"]) == pytest.approx(6e-6)
    assert reduce_extraction.number(merged["X0"]["ad"]) == pytest.approx(0.96e-12)
    assert reduce_extraction.number(merged["X0"]["ps"]) == pytest.approx(6.26e-6)
    assert merged["X3"]["ng"] == "1" and merged["X4"]["ng"] == "1"


def test_other_lines_pass_unchanged():
    reduced = reduce_extraction.reduce(NETLIST.splitlines())
    assert "X5 a b cap_cmim l=12.8u w=12.8u" in reduced
    assert "Cw0 a b 1.5e-15" in reduced
    assert reduced[0] == "* cell, extracted by Magic" and reduced[-1] == ".ends cell"


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable"):
        reduce_extraction.reduce(["X0 a g b vss sg13_lv_nmos ad=0.3x w=2u l=2u"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        reduce_extraction.main(tmp_path / "absent.spice", tmp_path / "out.spice")
