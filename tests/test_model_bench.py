import importlib.util
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rampf import filterrun, measure, model, transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_raw(path, time, vectors):
    """A transient raw file in ngspice's binary layout, named as ngspice's own so the reader takes its dialect."""
    names = list(vectors)
    header = ["Title: synthetic", "Date: none", "Command: ngspice layout, written by the test",
              "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, start=1)]
    header.append("Binary:")
    data = np.column_stack([time] + [vectors[name] for name in names]).astype("<f8")
    pathlib.Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def pulses(time, starts, length, edge=1e-9):
    """vdd between each start and start + length (measured at vdd/2), with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - length) / edge + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


# deck includes

def test_deck_text_leaves_out_includes_of_listed_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "listed.spice").write_text(".subckt listed a b\nr1 a b 1k\n.ends listed\n")
    (tmp_path / "spice" / "other.spice").write_text(".SUBCKT other a b\nr1 a b 1k\n.ends other\n")
    (tmp_path / "frame.inc").write_text("r9 x 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/listed.spice\n.inc spice/other.spice\n.include frame.inc\n"
                    "x1 a b listed\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt LISTED a b\nr1 a b 2k\n.ends\n")

    lines = model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path).splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    includes = [line for line in lines if line.startswith(".include")]
    assert f".include {tmp_path / 'spice' / 'listed.spice'}" not in includes
    assert f".include {tmp_path / 'spice' / 'other.spice'}" in includes
    assert f".include {tmp_path / 'frame.inc'}" in includes

    # with nothing listed, every include stays
    netlist.write_text("* no cells\n")
    text = model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path)
    assert f".include {tmp_path / 'spice' / 'listed.spice'}" in text


def test_deck_text_refuses_a_file_that_is_listed_in_part(tmp_path):
    (tmp_path / "both.spice").write_text(".subckt listed a b\n.ends\n.subckt other a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include both.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt listed a b\n.ends\n")
    with pytest.raises(model.ModelError, match="beside other"):
        model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path)


def test_deck_text_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(model.ModelError, match="absent.spice"):
        model.deck_text(deck, tmp_path / "header.spice", tmp_path / "cells.spice", root=tmp_path)
