import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 10e-9
AMPLITUDE = 0.25
SUPPLY = 0.5e-3


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def write_raw(path, vectors):
    """An ngspice binary raw file of a transient, time first."""
    names = list(vectors)
    lines = ["Title: synthetic filter run", "Date: none", "Command: ngspice", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + data)
    return path


def filter_run(stop, output, late_pulse=False):
    """The decks' vectors: phi1d falls at 245 ns of every 500 ns period, every common mode
    settles from 0.2 V below its final value with 0.5 us, and the differential output is
    output(time) plus, with late_pulse, 5 mV from 350 to 490 ns of each period, where no
    read instant lies."""
    index = np.arange(int(round(stop / STEP)) + 1)
    time = index * STEP
    position = index % 50
    phase = np.where(position <= 24, VDD, 0.0)
    common = 0.4 - 0.2 * np.exp(-time / 0.5e-6)
    diff = output(time)
    if late_pulse:
        diff = diff + np.where((position >= 35) & (position <= 49), 5e-3, 0.0)
    return {"time": time, "v(outp)": common + diff / 2, "v(outn)": common - diff / 2, "v(xfilt.phi1d)": phase,
            "v(xfilt.v1p)": common + 0.01, "v(xfilt.v1n)": common - 0.01,
            "v(xfilt.xsec2.v2p)": common + 0.02, "v(xfilt.xsec2.v2n)": common - 0.02}


# tone plan of the deck: 100 kHz until 25 us, then 20 kHz, 86 us in all

def tone_output(gain20, gain100, harmonic_db=-40.0, spur_db=-60.0):
    low = AMPLITUDE * gain20

    def output(time):
        after = time - 25e-6
        first = AMPLITUDE * gain100 * np.sin(2 * np.pi * 1e5 * time)
        second = (low * np.sin(2 * np.pi * 2e4 * after)
                  + low * 10 ** (harmonic_db / 20) * np.sin(3 * 2 * np.pi * 2e4 * after + 0.3)
                  + low * 10 ** (spur_db / 20) * np.cos(2 * np.pi * 1e6 * (time - 245e-9)))
        return np.where(time < 25e-6, first, second)
    return output


def tone_raw(folder, stop=86e-6, supply=-SUPPLY, **kwargs):
    vectors = filter_run(stop, tone_output(**kwargs), late_pulse=True)
    vectors["i(vsup)"] = np.full(len(vectors["time"]), supply)
    return write_raw(folder / "tone.raw", vectors)


def offset_raw(folder, offset, stop=10.5e-6, swap=False):
    def output(time):
        chopper = np.where((time // 500e-9) % 2 == 0, 1e-3, -1e-3)
        value = offset + 1e-3 * np.exp(-time / 0.5e-6) + chopper
        return -value if swap else value
    return write_raw(folder / "offset.raw", filter_run(stop, output, late_pulse=True))


@pytest.mark.parametrize("script, raw", [("filter_tone.py", "tone.raw"), ("filter_offset.py", "offset.raw"),
                                         ("opamp_settle.py", "settle_chop1.raw")])
def test_post_fails_without_its_raw_file(tmp_path, script, raw):
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert raw in result.stdout + result.stderr


# gains in both orders, so a swapped ratio shows
@pytest.mark.parametrize("gain20, gain100", [(1.0, 0.7), (0.5, 0.8)])
def test_tone_known_gains(tmp_path, gain20, gain100):
    tone_raw(tmp_path, gain20=gain20, gain100=gain100)
    result = run_post("filter_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["gain20_db"] == pytest.approx(20 * math.log10(gain20), abs=0.01)
    assert found["gain100_db"] == pytest.approx(20 * math.log10(gain100), abs=0.01)
    assert found["gain_rel_db"] == pytest.approx(20 * math.log10(gain100 / gain20), abs=0.01)


def test_tone_distortion_spur_power_and_startup(tmp_path):
    tone_raw(tmp_path, gain20=0.9, gain100=0.6, harmonic_db=-45.0, spur_db=-55.0)
    result = run_post("filter_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["thd_db"] == pytest.approx(-45.0, abs=0.1)
    assert found["chop_spur_db"] == pytest.approx(-55.0, abs=0.1)
    assert found["power_mw"] == pytest.approx(SUPPLY * VDD * 1e3, rel=1e-3)
    # the common modes leave the 5 mV band for the last time at the read instant of 1.745 us
    assert found["startup_us"] == pytest.approx(1.745, abs=1e-3)


def test_tone_supply_of_the_wrong_sign_gives_negative_power(tmp_path):
    tone_raw(tmp_path, gain20=1.0, gain100=0.7, supply=SUPPLY)
    found = figures(run_post("filter_tone.py", tmp_path))
    assert found["power_mw"] == pytest.approx(-SUPPLY * VDD * 1e3, rel=1e-3)


@pytest.mark.parametrize("offset, swap", [(0.9e-3, False), (0.9e-3, True), (-0.3e-3, False)])
def test_offset_known_value_and_sign(tmp_path, offset, swap):
    offset_raw(tmp_path, offset, swap=swap)
    result = run_post("filter_offset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["offset_mv"] == pytest.approx((-offset if swap else offset) * 1e3, abs=0.02)
    assert found["offset_startup_us"] == pytest.approx(1.745, abs=1e-3)
    assert found["offset_window_us"] >= found["offset_startup_us"]


def truncate(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])


@pytest.mark.parametrize("script, make", [("filter_tone.py", lambda folder: tone_raw(folder, gain20=1.0, gain100=0.7)),
                                          ("filter_offset.py", lambda folder: offset_raw(folder, 0.5e-3))])
def test_post_passes_whole_and_fails_truncated(tmp_path, script, make):
    path = make(tmp_path)
    assert run_post(script, tmp_path).returncode == 0
    truncate(path)
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert "truncated raw file" in result.stderr
    assert path.name in result.stderr


def test_tone_run_that_stopped_early_fails(tmp_path):
    tone_raw(tmp_path, stop=60e-6, gain20=1.0, gain100=0.7)
    result = run_post("filter_tone.py", tmp_path)
    assert result.returncode != 0
    assert "runs past its end" in result.stderr
    assert "gain_rel_db" not in result.stdout


def garble_names(data):
    return data.replace(b"\tv(outn)\t", b"\tv(ou#n)\t")


def garble_values(data):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 9 * 300 + 8:start + 8 * 9 * 300 + 16] = b"\xff" * 8
    return data


def garble_header(data):
    return data.replace(b"No. Points", b"No. Pixels")


@pytest.mark.parametrize("garble, message", [(garble_names, r"no vector v\(outn\)"),
                                             (garble_values, "non-finite"),
                                             (garble_header, "unreadable raw file")])
@pytest.mark.parametrize("script, make", [("filter_tone.py", lambda folder: tone_raw(folder, gain20=1.0, gain100=0.7)),
                                          ("filter_offset.py", lambda folder: offset_raw(folder, 0.5e-3))])
def test_post_fails_on_a_garbled_raw_file(tmp_path, script, make, garble, message):
    path = make(tmp_path)
    path.write_bytes(bytes(garble(bytearray(path.read_bytes()))))
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert re.search(message, result.stderr)
