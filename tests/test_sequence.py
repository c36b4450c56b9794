import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rampf import sequence
from rampf.sequence import SequenceError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 500e-9
RELEASE = 1.1e-6


def generator_waves(release=RELEASE, length=4.8e-6, step=0.5e-9):
    """Ideal levels of the generator's rule: phi1 in clk high, phi2 in clk low, one chopper toggle a period."""
    time = np.arange(0, length, step)
    clock = (np.mod(time, PERIOD) < PERIOD / 2).astype(float)
    reset = (time >= release).astype(float)
    first_fall = (np.floor(release / PERIOD) + 1) * PERIOD - PERIOD / 2
    if first_fall < release:
        first_fall += PERIOD
    running = time >= first_fall
    phi1 = np.where(running, clock, 1.0)
    phi2 = np.where(running, 1.0 - clock, 0.0)
    toggles = np.where(running, np.floor((time - first_fall) / PERIOD + 0.5), 0)
    chop2 = np.mod(toggles, 2)
    waves = {"clk": clock, "rst_n": reset, "phi1": phi1, "phi2": phi2, "chop1": 1.0 - chop2, "chop2": chop2,
             "init": 1.0 - running}
    return time, {name: VDD * wave for name, wave in waves.items()}


def compare(time, waves, folder):
    edges = sequence.edges(time, waves["clk"], VDD)
    releases = [t for t, level in sequence.edges(time, waves["rst_n"], VDD) if level == 1]
    halves = sequence.half_periods(edges, releases[0], PERIOD)
    instants = np.array([(start + end) / 2 for start, end in halves])
    columns = [sequence.levels(time, waves[name], instants, VDD) for name in sequence.SIGNALS]
    transistor = ["".join(row) for row in zip(*columns)]
    rtl = sequence.run_rtl(folder, sequence.stimulus(time, waves["clk"], waves["rst_n"], instants, VDD), len(instants))
    return len(instants), sequence.compare(transistor, rtl)


def test_levels_thresholds():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.05, 0.5, 1.1, 1.2])
    assert sequence.levels(time, wave, [0.0, 1.0, 2.0, 3.0], VDD) == ["0", "?", "1", "1"]


def test_half_periods_start_one_period_before_release():
    edges = [(k * 250e-9, (k + 1) % 2) for k in range(10)]
    halves = sequence.half_periods(edges, 1.1e-6, PERIOD)
    assert halves[0] == pytest.approx((0.75e-6, 1.0e-6))
    assert len(halves) == 6


def test_compare_counts_every_differing_half_period():
    assert sequence.compare(["10101", "01100", "1?101"], ["10101", "01101", "10101"]) == [1, 2]
    assert sequence.compare(["10101"], ["1010x"]) == [0]
    with pytest.raises(SequenceError):
        sequence.compare(["10101"], [])


@pytest.mark.parametrize("release", [RELEASE, 1.3e-6])
def test_rtl_follows_the_generator_rule(tmp_path, release):
    time, waves = generator_waves(release)
    count, mismatches = compare(time, waves, tmp_path)
    assert count >= 14
    assert mismatches == []


def test_swapped_phases_mismatch_every_half_period(tmp_path):
    time, waves = generator_waves()
    waves["phi1"], waves["phi2"] = waves["phi2"], waves["phi1"]
    count, mismatches = compare(time, waves, tmp_path)
    assert len(mismatches) == count


def test_chopper_a_period_late_is_caught(tmp_path):
    time, waves = generator_waves()
    shift = int(round(PERIOD / (time[1] - time[0])))
    for name, rest in (("chop1", VDD), ("chop2", 0.0)):
        waves[name] = np.r_[np.full(shift, rest), waves[name][:-shift]]
    count, mismatches = compare(time, waves, tmp_path)
    assert 0 < len(mismatches) < count


def test_read_trace_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("875.5 1 0 1 0 1\n1125.5 1 0 1 0\n")
    with pytest.raises(SequenceError, match="unreadable"):
        sequence.read_trace(path, 2)
    path.write_text("875.5 1 0 1 0 1\n")
    with pytest.raises(SequenceError, match="1 samples against 2"):
        sequence.read_trace(path, 2)
    with pytest.raises(SequenceError, match="no RTL trace"):
        sequence.read_trace(tmp_path / "absent.txt", 1)


def test_clockgen_post_fails_without_its_raw_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "clockgen.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "clockgen.raw" in result.stdout + result.stderr
