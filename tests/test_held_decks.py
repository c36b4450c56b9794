import os
import pathlib
import re
import shutil
import subprocess
import sys

from rampf import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Two clocked periods after reset instead of fourteen keep the runs short. Cut there, the
# lead-in still ends 0.2 us into phi1 with chop1, where the deck and its post read the case.
LEAD_IN = "2.2u"


def kit_files(folder):
    """The typical corner's models of the devices that these cells use, and the kit's OSDI devices."""
    root = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = root / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
                                 f".lib {models / 'cornerCAP.lib'} cap_typ", ".option method=gear reltol=1e-3",
                                 ".temp 27", ".param vdd=1.2"]) + "\n")
    osdi = [f"osdi {path}" for path in sorted((root / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")
    return header


def run_planted(folder, patch=None):
    """opamp_gain.sp with one deliberate slip, on the schematic op-amp, then its own post script."""
    (folder / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "opamp_gain.sp", folder / "benches")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True, capture_output=True)
    netlist = folder / "cells.spice"
    shutil.copy(ROOT / "spice" / "rampf_opamp.spice", netlist)
    deck = folder / "run.sp"
    deck.write_text(model.deck_text(folder / "benches" / "opamp_gain.sp", kit_files(folder), netlist,
                                    tran_stop=LEAD_IN))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not model.FAILURE.search(log), log[-2000:]
    return subprocess.run([sys.executable, str(ROOT / "benches" / "opamp_gain.py")], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=120)


def test_the_cut_copy_without_a_slip_prints_the_gain(tmp_path):
    post = run_planted(tmp_path)
    assert post.returncode == 0, post.stdout + post.stderr
    assert "no figures" not in post.stdout
    gain = [float(line.split(" = ")[1]) for line in post.stdout.splitlines() if line.startswith("dc_gain_db = ")]
    assert len(gain) == 1 and 60 < gain[0] < 75


def reason(post):
    """The one line that says why the case gave no figure; the gain must be absent."""
    assert post.returncode != 0
    assert "dc_gain_db" not in post.stdout
    lines = [line for line in post.stdout.splitlines() if "no figures" in line]
    assert len(lines) == 1, post.stdout + post.stderr
    return lines[0]


def test_a_held_node_off_its_clocked_value_withholds_the_gain(tmp_path):
    line = reason(run_planted(tmp_path, "opamp_gain_hold.patch"))
    assert line.startswith("phi1_chop1: no figures, p1c1: ")
    off = dict(re.findall(r"(\S+) held ([-+][\d.]+) mV from its clocked value", line))
    assert set(off) == {"sump3", "sumn3"}, line
    assert all(0.8 < float(value) < 1.2 for value in off.values()), line
    assert "not the levels" not in line


def test_a_wrong_frozen_chopper_state_withholds_the_gain(tmp_path):
    line = reason(run_planted(tmp_path, "opamp_gain_chopper.patch"))
    wrong = dict(re.findall(r"(\w+) at ([\d.]+) V", line))
    assert wrong == {"chop1": "0.000", "chop1_b": "1.200", "chop2": "1.200", "chop2_b": "0.000"}, line
    assert "not the levels of p1c1" in line
