import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from rampf import loop

CASES = pathlib.Path(__file__).parent / "cases"


# loop gain arithmetic

def test_tian_recovers_a_loaded_loop():
    # ideal amplifier with output impedance ratio r against its load: true loop gain T0/(1+r)
    t0 = 300 * np.exp(-1j * 1.2)
    r = 0.25 + 0.1j
    voltage_ratio = t0 + r
    current_ratio = (1 + t0) / r
    assert loop.tian(voltage_ratio, current_ratio) == pytest.approx(t0 / (1 + r), rel=1e-12)


def test_blackman_recovers_the_return_ratio():
    t = np.array([40, 3 - 2j, 0.2 - 0.5j])
    z_open = np.array([1e4, 5e3 - 1e3j, 200 - 300j])
    assert loop.blackman(z_open, z_open / (1 + t)) == pytest.approx(t, rel=1e-12)


def test_held_impedance_equals_grounding_the_control_node():
    # port node 0 and control node 1 of a three-node network with a transconductance from 1 to 2
    y = np.array([[3e-3 + 1e-9j, -1e-3, -2e-3],
                  [-1e-3, 1.5e-3 + 2e-9j, -0.5e-3],
                  [-2e-3 + 4e-2, -0.5e-3 - 4e-2, 2.5e-3 + 1e-3]])
    z = np.linalg.inv(y)
    grounded = np.linalg.inv(y[np.ix_([0, 2], [0, 2])])[0, 0]
    found = loop.held_impedance(z[0, 0], z[0, 1], z[1, 0], z[1, 1])
    assert found == pytest.approx(grounded, rel=1e-9)
    assert abs(z[0, 0] - grounded) > 0.5 * abs(grounded)
    # port and control exchanged: node 1 with node 0 grounded
    other = np.linalg.inv(y[np.ix_([1, 2], [1, 2])])[0, 0]
    assert loop.held_impedance(z[1, 1], z[1, 0], z[0, 1], z[0, 0]) == pytest.approx(other, rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.held_impedance(z[0, 0], z[0, 1], z[1, 0], 0)


def servo_impedances(frequency, gm_a, gm_b):
    # port node 0 drives control node 1 through -gm_a, which feeds back into node 0 through gm_b
    s = 2j * np.pi * frequency
    y0 = 1e-6 + s * 1e-12
    y1 = 40e-6 + s * 0.4e-12
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    for k in range(len(frequency)):
        z[k] = np.linalg.inv(np.array([[y0[k], -gm_b], [gm_a, y1[k]]]))
    return z, gm_a * gm_b / (y0 * y1)


def test_held_loop_margin_of_a_servo():
    frequency = np.logspace(1, 10, 901)
    z, loop_gain = servo_impedances(frequency, 50e-6, 40e-6)
    found = loop.held_loop_margin(frequency, z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1])
    expected = loop.margin(frequency, loop_gain)[1]
    assert found == pytest.approx(expected, abs=0.05)
    assert 30 < expected < 80
    # four times the forward transconductance pushes the crossover towards the second pole
    z, _ = servo_impedances(frequency, 200e-6, 40e-6)
    assert loop.held_loop_margin(frequency, z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]) < expected - 10
    # a positive loop is refused
    z, _ = servo_impedances(frequency, -50e-6, 40e-6)
    with pytest.raises(loop.LoopError):
        loop.held_loop_margin(frequency, z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1])


def two_pole(frequency, a0, p1, p2):
    s = 1j * frequency
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    a0, p1, p2 = 1000.0, 1e3, 2e6
    crossover = brentq(lambda f: abs(two_pole(f, a0, p1, p2)) - 1, 1e3, 1e9)
    expected = 180 - np.degrees(np.arctan(crossover / p1) + np.arctan(crossover / p2))
    found_crossover, found_margin = loop.margin(frequency, two_pole(frequency, a0, p1, p2))
    assert found_crossover == pytest.approx(crossover, rel=1e-2)
    assert found_margin == pytest.approx(expected, abs=0.2)
    # a second pole twice as low must read clearly worse
    _, lower = loop.margin(frequency, two_pole(frequency, a0, p1, p2 / 2))
    assert lower < found_margin - 5


def test_margin_skips_the_leakage_decades():
    frequency = np.logspace(1, 9, 801)
    gain = two_pole(frequency, 1000.0, 1e3, 2e7)
    spoiled = gain.copy()
    spoiled[frequency < 300] *= -0.001
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, spoiled)
    assert loop.margin(frequency, spoiled, start=1e3)[1] == pytest.approx(loop.margin(frequency, gain)[1])


def test_margin_fails_without_a_crossing_or_with_positive_feedback():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, 10 + 0 * frequency)
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, two_pole(frequency, 0.5, 1e3, 1e7))
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, -two_pole(frequency, 1000.0, 1e3, 1e7))


def test_unity_gain_frequency():
    frequency = np.logspace(1, 9, 801)
    gain = 1000 / (1 + 1j * frequency / 1e4)
    assert loop.unity_gain_frequency(frequency, gain) == pytest.approx(1e7, rel=1e-2)


def test_worst_in_both_orders():
    assert loop.worst({"a1": 61.0, "a3": 64.0}) == ("a1", 61.0)
    assert loop.worst({"a3": 64.0, "a1": 61.0}) == ("a1", 61.0)
    assert loop.worst({"a1": 61.0, "a3": 64.0}, pick=max) == ("a3", 64.0)
    with pytest.raises(loop.LoopError):
        loop.worst({})
    with pytest.raises(loop.LoopError):
        loop.worst({"a1": 61.0, "a2": float("nan")})


# loop gain of one case

def injection_runs(frequency, t0, r, gain, swap_all=False, swap_load=False, spacing=1.0):
    """AC vectors of A3's two injection runs for a loop t0 whose driver sees an impedance ratio r."""
    def halves(value, swapped):
        sign = -1 if swapped else 1
        return sign * value / 2, -sign * value / 2

    driver = -(t0 + r)
    dv, di = {}, {}
    dv["v(ap3)"], dv["v(an3)"] = halves(driver, swap_all)
    dv["v(bp3)"], dv["v(bn3)"] = halves(np.ones_like(t0), swap_all != swap_load)
    dv["v(sump3)"], dv["v(sumn3)"] = halves(driver / gain, swap_all)
    di["i(v.xl3.vinjp)"], di["i(v.xl3.vinjn)"] = halves((1 + t0) / r, swap_all)
    di["i(v.xl3.vsenp)"], di["i(v.xl3.vsenn)"] = halves(np.ones_like(t0), swap_all)
    return {"a3_p2c1_dv.raw": (frequency, dv), "a3_p2c1_di.raw": (frequency * spacing, di)}


@pytest.fixture
def fake_ac(monkeypatch):
    def install(runs):
        def read_ac(path, names):
            frequency, vectors = runs[pathlib.Path(path).name]
            return frequency, {name: vectors[name] for name in names}
        monkeypatch.setattr(loop, "read_ac", read_ac)
    return install


@pytest.mark.parametrize("swap_all", [False, True])
def test_loop_gain_of_a_known_loop(fake_ac, swap_all):
    frequency = np.logspace(2, 9, 701)
    t0 = two_pole(frequency, 2000.0, 1e3, 3e7)
    r = 0.25 + 0.1j
    gain = 3000 / (1 + 1j * frequency / 1e4)
    fake_ac(injection_runs(frequency, t0, r, gain, swap_all=swap_all))
    found_frequency, found_loop, found_gain = loop.loop_gain("run", 3, "p2c1")
    assert found_frequency == pytest.approx(frequency)
    assert found_loop == pytest.approx(t0 / (1 + r), rel=1e-9)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert loop.margin(found_frequency, found_loop)[1] == pytest.approx(
        loop.margin(frequency, t0 / (1 + r))[1], abs=1e-9)


def test_loop_gain_with_the_load_sensed_backwards(fake_ac):
    frequency = np.logspace(2, 9, 701)
    t0 = two_pole(frequency, 2000.0, 1e3, 3e7)
    fake_ac(injection_runs(frequency, t0, 0.25, 3000 + 0 * frequency, swap_load=True))
    found_frequency, found_loop, _ = loop.loop_gain("run", 3, "p2c1")
    with pytest.raises(loop.LoopError):
        loop.margin(found_frequency, found_loop)


def test_loop_gain_refuses_mismatched_runs(fake_ac):
    frequency = np.logspace(2, 9, 701)
    t0 = two_pole(frequency, 2000.0, 1e3, 3e7)
    fake_ac(injection_runs(frequency, t0, 0.25, 3000 + 0 * frequency, spacing=1.01))
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.loop_gain("run", 3, "p2c1")


# raw files

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_ac")
    shutil.copy(CASES / "loop_ac.sp", folder)
    subprocess.run(["ngspice", "-b", "loop_ac.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "loop_ac.raw"


def test_read_ac_gives_the_rc_response(rc_raw):
    frequency, vectors = loop.read_ac(rc_raw, ["v(out)", "v(in)"])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert vectors["v(out)"] == pytest.approx(expected, rel=1e-6)
    assert vectors["v(in)"] == pytest.approx(np.ones_like(expected))


def test_read_ac_fails_on_bad_input(rc_raw, tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_ac(tmp_path / "missing.raw", ["v(out)"])
    with pytest.raises(loop.LoopError):
        loop.read_ac(rc_raw, ["v(nowhere)"])
    data = rc_raw.read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(data[: len(data) // 2])
    with pytest.raises(loop.LoopError):
        loop.read_ac(truncated, ["v(out)"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Variables: x\n" + bytes(range(256)) * 4)
    with pytest.raises(loop.LoopError):
        loop.read_ac(garbled, ["v(out)"])


def test_read_op_fails_on_an_ac_file(rc_raw):
    with pytest.raises(loop.LoopError):
        loop.read_op(rc_raw, ["v(out)"])
