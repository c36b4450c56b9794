import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from rampf import network, noise, transfer

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
CASES = ROOT / "tests" / "cases"
KT27 = transfer.BOLTZMANN * 300.15


@pytest.fixture(scope="module")
def model():
    return noise.filter_model(SPICE)


@pytest.fixture(scope="module")
def band_weights(model):
    freq = noise.band_grid()
    return noise.weights(noise.responses(model, freq), freq)


def listing(generators, extra=""):
    lines = [f"onoise_total = {math.sqrt(sum(generators.values())):.10e}"]
    for name, variance in generators.items():
        lines.append(f"onoise_total_{name} = {math.sqrt(variance):.10e}")
        lines.append(f"inoise_total_{name} = 1.0")
    return "\n".join(lines) + "\n" + extra


# listings

def test_listing_drops_device_totals_and_keeps_generators(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("inoise_total = 3.0\nonoise_total = 5.0e-6\n"
                    "onoise_total_n.xa1.xm1.nsg13_lv_pmos = 2.0e-3\n"
                    "onoise_total_n.xa1.xm1.nsg13_lv_pmos_idid = 3.0e-6\n"
                    "onoise_total_n.xa1.xm1.nsg13_lv_pmos_flicker = 0.0\n"
                    "onoise_total_n.xa1.xm1.nsg13_lv_pmos_flicker = 4.0e-6\n")
    generators = noise.read_listing(path)
    assert generators == pytest.approx({"n.xa1.xm1.nsg13_lv_pmos_idid": 9e-12,
                                        "n.xa1.xm1.nsg13_lv_pmos_flicker": 16e-12})


def test_listing_must_exist(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such noise listing"):
        noise.read_listing(tmp_path / "missing.txt")


@pytest.mark.parametrize("text, message", [
    ("onoise_total = 1e-6\nonoise_total_rsrcp_thermal = lots\n", "cannot read"),
    ("onoise_total_rsrcp_thermal = 1e-6\n", "no onoise_total"),
    ("onoise_total = 1e-6\nonoise_total_rsrcp_thermal = 2e-6\n", "add up"),
    ("onoise_total = 1e-6\nonoise_total_rsrcp_thermal = nan\n", "no noise figure"),
    ("", "no onoise_total"),
])
def test_garbled_listing_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_listing(path)


@pytest.mark.parametrize("generator, term", [
    ("n.xnet1.xstrp.xn.nsg13_lv_nmos_idid", "ktc"),
    ("rsrcp_thermal", "ktc"),
    ("r.xnet2.xcint3p1.r1_thermal", "ktc"),
    ("n.xa3.xm1.nsg13_lv_pmos_idid", "opamp"),
    ("n.xa3.xrzp.nr1_body thermal noise", "opamp"),
    ("n.xa3.xm1.nsg13_lv_pmos_flicker", "flicker"),
    ("n.xa3.xrzp.nr1_body 1/f noise", "flicker"),
    ("n.xa3.xm1.nsg13_lv_pmos_igs", "leakage"),
    ("n.xnet2.xswsp.xdb.nsg13_lv_nmos_igd", "leakage"),
    ("n.xbias.xrtop.nr1_body thermal noise", "bias"),
    ("n.xbias.xmir1.nsg13_lv_nmos_flicker", "bias"),
    ("rph1_thermal", "bench"),
])
def test_generator_terms(generator, term):
    assert noise.term(generator) == term


# arithmetic

def test_sampled_variance_adds_the_flat_part_below_the_band():
    width = noise.POINT_HZ[1] - noise.POINT_HZ[0]
    result = noise.sampled_variance({"a": 2.0, "b": 1.0}, {"a": 3.0 * width, "c": width})
    assert result == pytest.approx({"a": 2.0 + 3.0 * noise.SAMPLED_BAND[0], "b": 1.0, "c": noise.SAMPLED_BAND[0]})


def test_covariance_of_equal_and_of_independent_probes():
    variances = {"q1": {"g": 4.0, "h": 1.0}, "q2": {"g": 4.0, "k": 9.0}}
    table = noise.covariances(variances, {("q1", "q2"): {"g": 16.0, "h": 1.0, "k": 9.0}})
    assert table[("q1", "q2")] == pytest.approx({"g": 4.0, "h": 0.0, "k": 0.0})
    assert table[("q1", "q1")] == variances["q1"]


def test_gate_current_from_its_shot_noise():
    current = 50e-12
    unit = transfer.unit_capacitance()
    # two sides, each 2qI, integrated by the node as 1/f^2 over the leakage band
    low, high = noise.LEAKAGE_BAND
    spectrum = 2 * 2 * noise.ELECTRON * current / (2 * math.pi * unit) ** 2
    variance = spectrum * (1 / low - 1 / high)
    density = noise.leakage_density({"n.xa1.xm1.nsg13_lv_pmos_igs": variance, "n.xa1.xm1.nsg13_lv_pmos_idid": 1.0})
    assert list(density) == ["n.xa1.xm1.nsg13_lv_pmos_igs"]
    assert noise.gate_current(density) == pytest.approx(current, rel=1e-9)


def test_leave_weighs_more_than_plate_by_the_integrator_hold(model):
    # a charge left on int1 at the end of phi2 is read undamped through the next phi1
    capacitors = network.read_capacitors(SPICE)
    freq = np.array([1.0])
    plate = noise.frequency_response(noise.impulse_response(model, 1, noise.injection("plate", "sum1")), freq)
    leave = noise.frequency_response(noise.impulse_response(model, 2, noise.injection("leave", "sum1")), freq)
    assert abs(leave[0] / plate[0]) == pytest.approx(1 + capacitors["damp1"] / capacitors["int1"], rel=1e-4)


def test_ideal_ktc_of_phi1_matches_the_transfer_script(band_weights):
    capacitors = network.read_capacitors(SPICE)
    result = noise.estimate(noise.ideal_phases(capacitors, 27.0), {}, band_weights)
    # the transfer script takes 0.25 pF for a unit, the charge equations 0.2478 pF
    expected = transfer.ktc_noise(temperature_c=27.0) / math.sqrt(2)
    assert math.sqrt(result[("ktc", "phi1")]) == pytest.approx(expected, rel=0.01)
    assert math.sqrt(result[("ktc", "phi2")]) > 1.2 * expected


def test_direct_output_noise_keeps_its_band_share(band_weights):
    variance = 1e-8
    result = noise.estimate({"phi1": {("vo", "vo"): {"n.xa3.xm7p.nsg13_lv_pmos_idid": variance}}}, {}, band_weights)
    share = (noise.BAND[1] - noise.BAND[0]) / (transfer.FS / 2)
    assert result[("opamp", "phi1")] == pytest.approx(variance * share, rel=1e-3)


# post script

def run_post(folder, temperature="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def write_held_points(folder):
    """Faithful held operating points of both phases, with the op-amps' devices and their listings."""
    for name in ("lead.raw", "p1c1_op.raw", "p2c1_op.raw"):
        shutil.copy(CASES / "noise_held" / name, folder)
    shutil.copy(CASES / "model_opamps" / "cells.spice", folder)
    for case in ("p1c1", "p2c1"):
        shutil.copy(CASES / "model_opamps" / "chop1_devices.txt", folder / f"{case}_devices.txt")


def write_ideal_run(folder, kit_ratio=1.0):
    """A run folder in which each probe holds exactly the kT/C of its switched capacitors."""
    write_held_points(folder)
    capacitors = network.read_capacitors(SPICE)
    unit = transfer.unit_capacitance()
    groups = {"q1": ("in1", "damp1"), "q2": ("in2", "fb2"), "q3": ("cpl3", "damp3")}
    width = noise.POINT_HZ[1] - noise.POINT_HZ[0]
    for phase, probes in noise.PROBES.items():
        variance = {}
        for probe in probes:
            if probe in groups:
                units = sum(capacitors[name] for name in groups[probe])
                variance[probe] = {f"n.xnet1.x{probe}.xn.nsg13_lv_nmos_idid": 2 * KT27 * units / unit}
            else:
                variance[probe] = {"rph1_thermal": 0.0}
        names = list(probes)
        for i, first in enumerate(names):
            for second in [first] + names[i + 1:]:
                combined = dict(variance[first]) if first == second else {**variance[first], **variance[second]}
                stem = first if first == second else first + second
                # nine tenths in the band, the rest flat below it
                band = {name: 0.9 * value for name, value in combined.items()}
                point = {name: 0.1 * value / noise.SAMPLED_BAND[0] * width for name, value in combined.items()}
                (folder / f"noise_{phase}_{stem}_band.txt").write_text(listing(band))
                (folder / f"noise_{phase}_{stem}_point.txt").write_text(listing(point))
        (folder / f"noise_{phase}_frozen.txt").write_text(listing({"n.xa3.xm1.nsg13_lv_pmos_igs": 1e-10}))
    for probe in noise.LEAKAGE_PROBES:
        (folder / f"noise_leakage_{probe}.txt").write_text(listing({"n.xa1.xm1.nsg13_lv_pmos_idid": 1e-12}))
    capacitance = 0.25e-12
    for probe in ("chkp", "chkh"):
        low = 1e-6
        (folder / f"noise_check_{probe}_low.txt").write_text(
            f"onoise_total = {low}\ninoise_total = {kit_ratio * 4 * KT27 * 100 / low}\n")
        (folder / f"noise_check_{probe}_total.txt").write_text(
            f"onoise_total = {math.sqrt(KT27 / capacitance)}\ninoise_total = 1.0\n")
        (folder / f"noise_check_{probe}_high.txt").write_text(
            f"onoise_total = 1.0\ninoise_total = {2 * math.pi * 10.05e9 * capacitance}\n")


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_post_on_ideal_switches_gives_the_ideal_ktc(tmp_path):
    write_ideal_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["noise_ktc_uvrms"] == pytest.approx(values["noise_ktc_ideal_uvrms"], rel=1e-3)
    assert values["noise_uvrms"] == pytest.approx(values["noise_ktc_uvrms"], rel=1e-3)
    assert values["noise_check_rppd_nyquist"] == pytest.approx(1.0, abs=1e-3)
    assert values["noise_check_rppd_cmim_ff"] == pytest.approx(250.0, rel=1e-3)
    assert values["noise_opamp_uvrms"] == 0.0


def test_post_records_the_held_points(tmp_path):
    write_ideal_run(tmp_path)
    values = figures(run_post(tmp_path).stdout)
    assert values["phi1_chop1_hold_error_mv"] == 0.0
    assert values["a1_phi1_chop1_incm_mv"] == pytest.approx(3.0, abs=1e-9)
    assert values["a3_phi2_chop1_outcm_mv"] == pytest.approx(4.1, abs=1e-9)
    assert values["a2_phi2_chop1_tail_cascode_margin_mv"] == pytest.approx(200.8, abs=1e-9)


@pytest.mark.parametrize("wrong", ["levels", "missing"])
def test_post_refuses_a_held_point_that_is_not_faithful(tmp_path, wrong):
    write_ideal_run(tmp_path)
    if wrong == "levels":
        shutil.copy(tmp_path / "p1c1_op.raw", tmp_path / "p2c1_op.raw")
    else:
        (tmp_path / "lead.raw").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_uvrms =" not in result.stdout
    lines = [line for line in result.stdout.splitlines() if line.startswith("noise: ")]
    assert len(lines) == 1 and ("not the levels of p2c1" in lines[0]) == (wrong == "levels"), result.stdout


def test_post_fails_without_a_listing(tmp_path):
    write_ideal_run(tmp_path)
    (tmp_path / "noise_phi2_q1q3_point.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_phi2_q1q3_point.txt" in result.stdout
    assert "noise_uvrms =" not in result.stdout


def test_post_fails_on_a_truncated_listing(tmp_path):
    write_ideal_run(tmp_path)
    path = tmp_path / "noise_phi1_q2_band.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_phi1_q2_band.txt" in result.stdout


def test_post_refuses_a_silent_kit_resistor(tmp_path):
    write_ideal_run(tmp_path, kit_ratio=0.5)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_uvrms =" not in result.stdout


def test_post_needs_the_temperature(tmp_path):
    write_ideal_run(tmp_path)
    result = run_post(tmp_path, temperature="")
    assert result.returncode != 0


def test_deck_weights_match_the_networks():
    spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    weights = post.deck_weights()
    for name, units in network.read_capacitors(SPICE).items():
        assert weights[name] == pytest.approx(units, rel=1e-3)
