import hashlib
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

DECK = b"title line of a deck\n"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 100 kHz | at least -3.5, at most -2.5 | -3.07 | dB | fast | -3.07 | -3.0 | met |
| Offset over seeds | at least -2, at most 2 | -1.4021 | mV | slow, 3sigma of 3 samples | -1.4021 | 0.61 | met |
| Settling | at most 200 | 157.54 | ns | slow | 157.54 | 157.54 | met |
| Noise, an estimate | at most 250 | 181.52 | uVrms | fast | 137.34 | 181.52 | met (stretch) |
"""

VALUES = """row,where,value,unit,netlist
gain,tt,-3.0167,dB,schematic
gain,slow,-3.0012,dB,schematic
gain,fast,-3.0702,dB,schematic
offset,"slow, 3sigma of 3 samples",0.6100,mV,schematic
offset,"slow, 3sigma of 3 samples",-1.4021,mV,schematic
settle,slow,157.54,ns,layout
noise,tt,158.19,uVrms,schematic
noise,fast,181.52,uVrms,schematic
noise,slow,137.34,uVrms,schematic
"""


def report(inputs):
    items = [{"name": "gain", "status": "pass", "text": "-3.0702 dB (at least -3.5, at most -2.5) at fast"},
             {"name": "offset", "status": "pass", "text": "-1.402127 mV (at least -2, at most 2) at slow"},
             {"name": "settle", "status": "pass", "text": "157.54 ns (at most 200) at slow"},
             {"name": "corners", "status": "pass", "text": "tt, slow, fast"}]
    return {"version": "1.6c", "name": "rampf", "top": None, "verdict": "PASS", "release": False, "not_run": [],
            "figures": {"spec.gain": -3.0702, "spec.offset": -1.402127, "spec.settle": 157.54, "spec.noise": 181.52,
                        "rampf_opamp.area_um2": 24100.987},
            "checks": {"spec": {"status": "pass", "items": items}}, "inputs": inputs}


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "deck.sp").write_bytes(DECK)
    for args in (["init", "-q"], ["add", "."], ["-c", "user.name=test", "-c", "user.email=test@localhost",
                                              "commit", "-q", "-m", "deck"]):
        subprocess.run(["git", "-C", str(root), *args], check=True)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    inputs = {"benches/deck.sp": hashlib.sha256(DECK).hexdigest(), "build/gds/cell.gds": "0" * 64}
    (folder / "report.json").write_text(json.dumps(report(inputs)))
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    return root, folder


def render(root, folder, capsys):
    status = results.main([str(folder), "--root", str(root)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table_rows(text):
    """Cells of each list-table row."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


def test_figures_land_in_their_corners(project, capsys):
    root, folder = project
    status, out, _ = render(root, folder, capsys)
    assert status == 0
    header, gain, offset, settle, noise = table_rows(out)
    assert header == ["Row", "Limit", "tt", "slow", "fast", "Netlist", "Status"]
    assert gain == ["Gain at 100 kHz (gain)", "at least -3.5, at most -2.5 dB", "-3.017 dB", "-3.001 dB",
                    "-3.07 dB", "schematic", "met"]
    # two sampled bounds, given high first, read low to high
    assert offset[2:5] == ["", "-1.402 to 0.61 mV", ""]
    assert settle[1:6] == ["at most 200 ns", "", "157.5 ns", "", "layout"]
    # a stretch row has a figure but no judged item
    assert noise[1:] == ["at most 250 uVrms", "158.2 uVrms", "137.3 uVrms", "181.5 uVrms", "schematic", "met (stretch)"]


def test_output_names_the_folder_and_the_commit(project, capsys):
    root, folder = project
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    _, out, _ = render(root, folder, capsys)
    assert str(folder) in out
    assert f"at commit {commit}" in out
    assert "SIGNOFF PASS" in out


@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_file_fails(project, capsys, name):
    root, folder = project
    (folder / name).unlink()
    status, out, err = render(root, folder, capsys)
    assert status != 0 and not out
    assert "no such file" in err


@pytest.mark.parametrize("name, change, message", [
    ("report.json", lambda text: text[: len(text) // 2], "unreadable report"),
    ("report.json", lambda text: text.replace('"inputs"', '"inbox"'), "unreadable report"),
    ("spec/values.csv", lambda text: text.replace("157.54", "fast"), "no number"),
    ("spec/values.csv", lambda text: text.replace("row,where", "row,place"), "columns"),
    ("spec/values.csv", lambda text: text.replace("settle,", "settling,"), "rows that the report does not"),
    ("report.json", lambda text: text.replace('"spec.noise": 181.52', '"spec.noise": 18.152'), "the table"),
    ("report.json", lambda text: text.replace('"spec.noise": 181.52, ', ''), "rows and spec/table.md"),
    ("spec/table.md", lambda text: text.replace("| Limit |", "| Bound |"), "not a table"),
    ("spec/table.md", lambda text: text.replace("| met |\n| Settling", "|\n| Settling"), "cells"),
    # the table's rows in another order than the report's
    ("spec/table.md", lambda text: "\n".join(text.splitlines()[:2] + text.splitlines()[:1:-1]) + "\n", "the table"),
])
def test_garbled_file_fails(project, capsys, name, change, message):
    root, folder = project
    path = folder / name
    path.write_text(change(path.read_text()))
    status, out, err = render(root, folder, capsys)
    assert status != 0 and not out
    assert message in err


def test_run_of_another_commit_fails(project, capsys):
    root, folder = project
    (root / "benches" / "deck.sp").write_bytes(DECK + b"r1 a b 1k\n")
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    "commit", "-q", "-am", "deck changed"], check=True)
    status, out, err = render(root, folder, capsys)
    assert status != 0 and not out
    assert "benches/deck.sp" in err and "not of that commit" in err
