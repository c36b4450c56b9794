import os
import pathlib
import shutil
import subprocess

import pytest

from rampf import holds

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.2
AMPLIFIER = holds.OpAmp("a1", "xa1", ("sump1", "sumn1"), ("ap1", "an1"))


# frozen levels

def levels_of(case, supply=SUPPLY):
    return {"v(vdd)": supply, **{f"v({line})": high * supply for line, high in holds.intended_levels(case).items()}}


def test_intended_levels_follow_the_name():
    levels = holds.intended_levels("p2c1")
    assert set(levels) == set(holds.LINES)
    high = {line for line, level in levels.items() if level}
    assert high == {"phi2", "phi2d", "phi1_b", "phi1d_b", "chop1", "chop2_b", "init_b"}
    other = holds.intended_levels("p1c2")
    assert all(other[line] != level for line, level in levels.items() if not line.startswith("init"))
    for name in ("p3c1", "p1", "phi1_chop1", ""):
        with pytest.raises(holds.HoldError):
            holds.intended_levels(name)


def test_right_levels_pass():
    for case in ("p1c1", "p2c1", "p1c2", "p2c2"):
        assert holds.wrong_levels(levels_of(case), case) == []


@pytest.mark.parametrize("line, level", [("chop1", 0.0), ("chop2", SUPPLY), ("phi2_b", SUPPLY), ("phi2d", 0.0),
                                         ("init", SUPPLY), ("init_b", 0.0), ("chop1", SUPPLY / 2)])
def test_a_wrong_level_in_either_direction_fails(line, level):
    op = dict(levels_of("p2c1"), **{f"v({line})": level})
    assert holds.wrong_levels(op, "p2c1") == [f"{line} at {level:.3f} V"]


def test_levels_of_another_case_fail():
    wrong = holds.wrong_levels(levels_of("p1c1"), "p2c1")
    assert {entry.split()[0] for entry in wrong} == {"phi1", "phi1_b", "phi1d", "phi1d_b", "phi2", "phi2_b",
                                                     "phi2d", "phi2d_b"}


def test_levels_need_every_line_and_a_supply():
    op = levels_of("p1c1")
    del op["v(chop2_b)"]
    with pytest.raises(KeyError):
        holds.wrong_levels(op, "p1c1")
    with pytest.raises(holds.HoldError):
        holds.wrong_levels(dict(levels_of("p1c1"), **{"v(vdd)": 0.0}), "p1c1")


# hold fidelity on raw files that ngspice writes

HELD = {"sump1": 0.401, "sumn1": 0.396, "xa1.cmo": 0.552, "xa1.cm1": 0.338}


def write_run(folder, case="p2c1", shift=None, levels=None, before_end=0.0, end=8.45e-6):
    """A lead-in in which every held node ramps by 20 mV over its last microsecond, and a held point.

    Each node's clocked value at end - before_end is HELD, and its held value HELD plus shift.
    """
    shift = shift or {}
    levels = dict(levels_of(case), **(levels or {}))
    lines = ["holds case", f"vvdd vdd 0 {levels.pop('v(vdd)')}", "vvcm vcm 0 0.4",
             "vap ap1 0 0.45", "van an1 0 0.35"]
    for k, (name, level) in enumerate(levels.items()):
        lines.append(f"vline{k} {name[2:-1]} 0 {level}")
    for k, (node, value) in enumerate(HELD.items()):
        slope = 20e-3 / 1e-6
        start = value - slope * (1e-6 - before_end)
        lines.append(f"vheld{k} {node} 0 dc {value + shift.get(node, 0.0)!r} "
                     f"pwl(0 {start!r} {end - 1e-6!r} {start!r} {end!r} {start + 20e-3!r})")
        lines.append(f"rheld{k} {node} 0 1k")
    saved = " ".join(f"v({node})" for node in HELD)
    lines += [".control", f"tran 10n {end!r}", f"write lead.raw {saved}", "op", f"write {case}_op.raw all",
              ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_a_faithful_hold_passes_with_its_known_values(tmp_path):
    folder = write_run(tmp_path, before_end=0.25e-6)
    held, worst = holds.check(folder, holds.Case("p2c1", 0.25e-6), [AMPLIFIER])
    assert worst < 1e-9
    assert held["v(xa1.cmo)"] == pytest.approx(0.552, abs=1e-12)
    assert held["v(ap1)"] == pytest.approx(0.45, abs=1e-12)
    # read at the end, where each node has ramped 5 mV further, every hold is off
    with pytest.raises(holds.HoldError, match="xa1.cm1 held -5.00 mV"):
        holds.check(folder, holds.Case("p2c1", 0.0), [AMPLIFIER])


@pytest.mark.parametrize("node", ["sump1", "xa1.cm1"])
@pytest.mark.parametrize("shift, faithful", [(1e-3, False), (-1e-3, False), (0.4e-3, True), (-0.4e-3, True)])
def test_a_held_node_off_its_clocked_value(tmp_path, node, shift, faithful):
    folder = write_run(tmp_path, shift={node: shift}, before_end=0.5e-6)
    case = holds.Case("p2c1", 0.5e-6)
    if faithful:
        assert holds.check(folder, case, [AMPLIFIER])[1] == pytest.approx(abs(shift), abs=1e-9)
    else:
        with pytest.raises(holds.HoldError) as error:
            holds.check(folder, case, [AMPLIFIER])
        assert str(error.value) == (f"p2c1: {node} held {shift * 1e3:+.2f} mV from its clocked value "
                                    f"(limit 0.5 mV)")


@pytest.mark.parametrize("line, level", [("chop1", 0.0), ("chop2", SUPPLY)])
def test_a_wrong_frozen_level_withholds_the_case(tmp_path, line, level):
    folder = write_run(tmp_path, levels={f"v({line})": level})
    with pytest.raises(holds.HoldError, match=rf"^p2c1: {line} at {level:.3f} V, not the levels of p2c1$"):
        holds.check(folder, holds.Case("p2c1", 0.0), [AMPLIFIER])


def test_both_faults_are_named_in_one_line(tmp_path):
    folder = write_run(tmp_path, shift={"sumn1": -2e-3}, levels={"v(phi1)": SUPPLY})
    with pytest.raises(holds.HoldError) as error:
        holds.check(folder, holds.Case("p2c1", 0.0), [AMPLIFIER])
    assert "\n" not in str(error.value)
    assert "phi1 at 1.200 V" in str(error.value) and "sumn1 held -2.00 mV" in str(error.value)


def test_missing_or_garbled_input_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    case = holds.Case("p2c1", 0.0)
    for name, change in [("lead.raw", None), ("p2c1_op.raw", None),
                         ("lead.raw", lambda data: data[:len(data) // 2]),
                         ("p2c1_op.raw", lambda data: data[:-12]),
                         ("p2c1_op.raw", lambda data: data.replace(b"v(chop2_b)", b"v(chop9_b)")),
                         ("lead.raw", lambda data: data.replace(b"v(xa1.cm1)", b"v(xa1.cmx)"))]:
        broken = tmp_path / "broken"
        shutil.rmtree(broken, ignore_errors=True)
        shutil.copytree(folder, broken)
        path = broken / name
        if change is None:
            path.unlink()
        else:
            path.write_bytes(change(path.read_bytes()))
        with pytest.raises(holds.HoldError):
            holds.check(broken, case, [AMPLIFIER])
    # a sample instant before the lead-in began
    with pytest.raises(holds.HoldError, match="outside"):
        holds.check(folder, holds.Case("p2c1", 9e-6), [AMPLIFIER])


def test_a_node_that_is_not_finite_fails():
    with pytest.raises(holds.HoldError):
        holds.hold_errors({"v(sump1)": float("nan")}, {"sump1": 0.4})


# record

def test_common_modes_against_vcm(tmp_path, monkeypatch):
    monkeypatch.setattr(holds, "role_devices", lambda netlist: {})
    listing = tmp_path / "p2c1_devices.txt"
    listing.write_text(" device n.xa1.x1.nsg13_lv_pmos\n   vsat 0.1\n")
    held = {"v(vcm)": 0.4, "v(sump1)": 0.403, "v(sumn1)": 0.401, "v(ap1)": 0.39, "v(an1)": 0.396}
    lines = holds.record(tmp_path, holds.Case("p2c1", 0.0), "phi2_chop1", [AMPLIFIER], held, None)
    assert lines == ["a1_phi2_chop1_incm_mv = 2.000", "a1_phi2_chop1_outcm_mv = -7.000"]


def test_roles_of_the_schematic():
    found = holds.role_devices(ROOT / "spice" / "rampf_opamp.spice")
    assert found["tail"] == [("xmt", "sg13_lv_pmos")]
    assert found["tail_cascode"] == [("xmtc", "sg13_lv_pmos")]
    assert found["pair_a"] == [("xm1", "sg13_lv_pmos")] and found["pair_b"] == [("xm2", "sg13_lv_pmos")]
    assert found["load_a"] == [("xm3", "sg13_lv_nmos")] and found["load_b"] == [("xm4", "sg13_lv_nmos")]
    assert found["output_p"] == [("xm6p", "sg13_lv_nmos")] and found["output_load_n"] == [("xm7n", "sg13_lv_pmos")]


def test_roles_of_an_extraction_with_swapped_terminals(tmp_path):
    lines = [".subckt rampf_opamp inp inn outp outn vcm ibias vdd vss", "X0 ts ibias tsc vdd sg13_lv_pmos w=1u l=1u",
             "X12 vdd ibias tsc vdd sg13_lv_pmos w=1u l=1u", "X4 d1b gn ts ts sg13_lv_pmos w=1u l=1u",
             "X6 ts gp d1a ts sg13_lv_pmos w=1u l=1u", "X44 d1b cm1 vss vss sg13_lv_nmos w=1u l=1u",
             "X69 vss cm1 d1a vss sg13_lv_nmos", "+ w=1u l=1u", "X2 outn g6n vss vss sg13_lv_nmos w=1u l=1u",
             "X49 vss g6p outp vss sg13_lv_nmos w=1u l=1u", "X50 vss g6p outp vss sg13_lv_nmos w=1u l=1u",
             "X29 outp cmo vdd vdd sg13_lv_pmos w=1u l=1u", "X46 vdd cmo outn vdd sg13_lv_pmos w=1u l=1u",
             "X71 vss vss vss vss sg13_lv_nmos w=1u l=1u", "X17 zp outp cap_cmim l=12.8u w=12.8u", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    found = holds.role_devices(netlist)
    assert found["tail"] == [("x12", "sg13_lv_pmos")] and found["tail_cascode"] == [("x0", "sg13_lv_pmos")]
    assert found["pair_a"] == [("x6", "sg13_lv_pmos")] and found["load_a"] == [("x69", "sg13_lv_nmos")]
    assert found["output_p"] == [("x49", "sg13_lv_nmos"), ("x50", "sg13_lv_nmos")]
    assert found["output_load_n"] == [("x46", "sg13_lv_pmos")]
    # a role with no device fails
    netlist.write_text("\n".join(line for line in lines if not line.startswith("X29")) + "\n")
    with pytest.raises(holds.HoldError, match="output_load_p"):
        holds.role_devices(netlist)
    netlist.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(holds.HoldError, match="no complete subcircuit"):
        holds.role_devices(netlist)


def test_worst_device_of_a_role_in_both_orders():
    listing = {"n.xa1.x49.nsg13_lv_nmos": 0.12, "n.xa1.x50.nsg13_lv_nmo": 0.05, "n.xa2.x49.nsg13_lv_nmos": 0.01}
    for order in ([("x49", "sg13_lv_nmos"), ("x50", "sg13_lv_nmos")], [("x50", "sg13_lv_nmos"), ("x49", "sg13_lv_nmos")]):
        assert holds.margins(listing, {"output_p": order}, "xa1") == {"output_p": 0.05}
    with pytest.raises(holds.HoldError):
        holds.margins(listing, {"output_p": [("x4", "sg13_lv_nmos")]}, "xa1")
    with pytest.raises(holds.HoldError):
        holds.margins({"n.xa1.x49.nsg13_lv_nmos": float("nan")}, {"output_p": [("x49", "sg13_lv_nmos")]}, "xa1")


# margins as the kit's psp103 gives them

@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("show")
    shutil.copy(CASES / "holds_show.sp", folder)
    root = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    osdi = [f"osdi {path}" for path in sorted((root / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")
    deck = folder / "holds_show.sp"
    deck.write_text(deck.read_text().replace("MODELS", str(root / "models")))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, check=True, capture_output=True, timeout=120)
    return folder / "show.txt"


def test_margin_is_vds_less_vdss_in_either_orientation(listing):
    # the listing cuts n.xinst.xswapped.nsg13_lv_nmos short, as it does the benches' devices
    vds, vdss, vsat = (holds.read_listing(listing, name) for name in ("vds", "vdss", "vsat"))
    found = {}
    for device, model in [("xnormal", "sg13_lv_nmos"), ("xswapped", "sg13_lv_nmos"), ("xtriode", "sg13_lv_nmos"),
                          ("xpmos", "sg13_lv_pmos")]:
        found[device] = holds.device_value(vsat, "xinst", device, model)
        expected = holds.device_value(vds, "xinst", device, model) - holds.device_value(vdss, "xinst", device, model)
        assert found[device] == pytest.approx(expected, abs=1e-9), device
    assert found["xswapped"] == pytest.approx(found["xnormal"], abs=1e-9)
    # 0.6 V across a device near threshold saturates it by far, 20 mV leaves it in triode
    assert 0.3 < found["xnormal"] < 0.6
    assert 0.3 < found["xpmos"] < 0.6
    assert found["xtriode"] < 0


def test_listing_without_the_parameter_or_cut_short_fails(listing, tmp_path):
    with pytest.raises(holds.HoldError, match="no gm"):
        holds.read_listing(listing, "gm")
    text = listing.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line.rsplit(None, 1)[0] if line.split()[:1] == ["vsat"] else line for line in text))
    with pytest.raises(holds.HoldError, match="values of vsat"):
        holds.read_listing(cut, "vsat")
    with pytest.raises(holds.HoldError, match="no such device listing"):
        holds.read_listing(tmp_path / "absent.txt")
