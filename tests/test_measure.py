import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rampf import measure
from rampf.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "measure_raw.raw"
ASCII = CASES / "measure_raw_ascii.raw"
NAMES = ["v(in)", "v(out)", "i(vsup)"]


# raw files

@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_read_raw_known_vectors(path):
    time, vectors = measure.read_raw(path, NAMES)
    assert time[0] == 0 and time[-1] == pytest.approx(10e-6)
    assert vectors["v(in)"] == pytest.approx(0.4 + 0.2 * np.sin(2 * np.pi * 100e3 * time), abs=1e-9)
    assert vectors["i(vsup)"] == pytest.approx(np.full(len(time), -60e-6), abs=1e-12)
    assert vectors["v(out)"].max() < vectors["v(in)"].max()


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "absent.raw", NAMES)


def test_read_raw_missing_vector():
    with pytest.raises(MeasureError, match=r"no vector v\(nowhere\)"):
        measure.read_raw(BINARY, ["v(in)", "v(nowhere)"])


def copy_with(tmp_path, source, change):
    data = bytearray(source.read_bytes())
    target = tmp_path / source.name
    target.write_bytes(change(data))
    return target


def binary_offset(data, point, variable):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    return start + 8 * (4 * point + variable)


@pytest.mark.parametrize("source, change", [
    (BINARY, lambda d: d[:len(d) // 2]),
    (BINARY, lambda d: d[:200]),
    (BINARY, lambda d: d[:-3]),
    (ASCII, lambda d: d[:len(d) // 2]),
    (BINARY, lambda d: b""),
    (BINARY, lambda d: d.replace(b"No. Points", b"No. Pxxxxx")),
], ids=["half", "header", "three-bytes-short", "ascii-half", "empty", "header-garbled"])
def test_read_raw_truncated_or_garbled(tmp_path, source, change):
    with pytest.raises(MeasureError, match="raw file|points|time"):
        measure.read_raw(copy_with(tmp_path, source, change), NAMES)


def test_read_raw_non_finite(tmp_path):
    def spoil(data):
        offset = binary_offset(data, 40, 2)
        data[offset:offset + 8] = b"\xff" * 8
        return data

    with pytest.raises(MeasureError, match="non-finite"):
        measure.read_raw(copy_with(tmp_path, BINARY, spoil), NAMES)


def test_read_raw_time_going_back(tmp_path):
    def spoil(data):
        offset = binary_offset(data, 40, 0)
        data[offset:offset + 8] = np.float64(1e-9).tobytes()
        return data

    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.read_raw(copy_with(tmp_path, BINARY, spoil), NAMES)


# sampling

def fine_sine(freq=1e3, periods=3, points=30001, sign=1.0):
    t = np.linspace(0, periods / freq, points)
    return t, sign * np.sin(2 * np.pi * freq * t)


def test_crossings_rising_and_falling():
    t, v = fine_sine()
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    assert rising == pytest.approx([1e-3, 2e-3], abs=1e-9)
    assert falling == pytest.approx([0.5e-3, 1.5e-3, 2.5e-3], abs=1e-9)


def test_crossings_swapped_polarity():
    t, v = fine_sine(sign=-1.0)
    assert measure.crossings(t, v, 0.0, rising=True) == pytest.approx([0.5e-3, 1.5e-3, 2.5e-3], abs=1e-9)


def test_crossings_at_a_level():
    t, v = fine_sine()
    expected = math.asin(0.5) / (2 * np.pi * 1e3)
    assert measure.crossings(t, v, 0.5)[0] == pytest.approx(expected, abs=1e-9)
    assert measure.crossings(t, v, -0.5, rising=False)[0] == pytest.approx(0.5e-3 + expected, abs=1e-9)
    assert measure.crossings(t, v, -0.5, rising=True)[0] == pytest.approx(1e-3 - expected, abs=1e-9)


def test_sample_at_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert measure.sample_at(t, v, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])


def test_sample_at_outside_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.sample_at([0.0, 1.0], [0.0, 1.0], [1.5])


# tones

FS = 2e6


def sampled(freq, amplitude, phase, count=100, fs=FS):
    n = np.arange(count)
    return amplitude * np.cos(2 * np.pi * freq * n / fs + phase)


def test_tone_amplitude_and_phase():
    amplitude, phase = measure.tone(sampled(20e3, 0.3, 0.7), FS, 20e3)
    assert amplitude == pytest.approx(0.3, rel=1e-12)
    assert phase == pytest.approx(0.7, abs=1e-12)


def test_tone_of_a_sine_lags_by_a_quarter_period():
    n = np.arange(100)
    amplitude, phase = measure.tone(0.25 * np.sin(2 * np.pi * 20e3 * n / FS), FS, 20e3)
    assert amplitude == pytest.approx(0.25, rel=1e-12)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-12)


def test_tone_swapped_polarity():
    _, phase = measure.tone(sampled(20e3, 0.3, 0.7), FS, 20e3)
    amplitude, swapped = measure.tone(-sampled(20e3, 0.3, 0.7), FS, 20e3)
    assert amplitude == pytest.approx(0.3, rel=1e-12)
    assert abs(np.angle(np.exp(1j * (swapped - phase)))) == pytest.approx(np.pi, abs=1e-12)


def test_tone_needs_whole_periods():
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(sampled(20e3, 0.3, 0.0, count=150), FS, 20e3)


def test_thd_of_known_harmonics():
    samples = sampled(20e3, 1.0, 0.3) + sampled(40e3, 0.01, 1.0) + sampled(100e3, 0.001, -2.0)
    expected = 10 * math.log10(0.01 ** 2 + 0.001 ** 2)
    assert measure.thd_db(samples, FS, 20e3) == pytest.approx(expected, abs=1e-9)
    assert measure.thd_db(-samples, FS, 20e3) == pytest.approx(expected, abs=1e-9)


def test_thd_ignores_other_tones():
    samples = sampled(20e3, 1.0, 0.0, count=200) + sampled(30e3, 0.1, 0.0, count=200)
    assert measure.thd_db(samples, FS, 20e3) < -250


def test_thd_counts_folded_harmonics():
    fs = 1e6
    samples = sampled(110e3, 1.0, 0.0, fs=fs) + sampled(550e3, 0.01, 0.4, fs=fs)
    assert measure.thd_db(samples, fs, 110e3) == pytest.approx(-40.0, abs=1e-9)


def test_thd_refuses_harmonic_on_dc_or_fundamental():
    with pytest.raises(MeasureError, match="folds"):
        measure.thd_db(sampled(500e3, 1.0, 0.3), FS, 500e3)
    with pytest.raises(MeasureError, match="folds"):
        measure.thd_db(sampled(250e3, 1.0, 0.3, fs=1e6), 1e6, 250e3)


def test_spur_at_half_the_sample_rate():
    n = np.arange(100)
    samples = sampled(20e3, 0.5, 0.0) + 0.0005 * np.cos(np.pi * n)
    assert measure.spur_db(samples, FS, 20e3, FS / 2) == pytest.approx(-60.0, abs=1e-9)


def test_spur_inside_the_band():
    samples = sampled(20e3, 0.5, 0.0) + sampled(300e3, 0.005, 1.0)
    assert measure.spur_db(samples, FS, 20e3, 300e3) == pytest.approx(-40.0, abs=1e-9)


# spectrum

def test_spectrum_of_known_tones():
    n = np.arange(100)
    samples = 0.01 + sampled(20e3, 0.3, 0.7) + sampled(60e3, 0.003, -1.0) + 0.002 * np.cos(np.pi * n)
    freq, amplitude = measure.spectrum(samples, FS)
    assert len(freq) == 51 and freq[1] == pytest.approx(20e3) and freq[-1] == pytest.approx(FS / 2)
    expected = np.zeros(51)
    expected[[0, 1, 3, 50]] = [0.01, 0.3, 0.003, 0.002]
    assert amplitude == pytest.approx(expected, abs=1e-12)


def test_spectrum_swapped_polarity_and_odd_count():
    samples = sampled(20e3, 0.25, 0.3, count=99, fs=FS * 0.99) + sampled(40e3, 0.005, 0.0, count=99, fs=FS * 0.99)
    _, amplitude = measure.spectrum(samples, FS * 0.99)
    _, swapped = measure.spectrum(-samples, FS * 0.99)
    assert amplitude[1] == pytest.approx(0.25, rel=1e-12) and amplitude[2] == pytest.approx(0.005, rel=1e-9)
    assert swapped == pytest.approx(amplitude, abs=1e-15)
    assert len(amplitude) == 50


def test_spectrum_agrees_with_thd():
    samples = sampled(20e3, 0.25, 0.2) + sampled(40e3, 0.002, 1.0) + sampled(180e3, 0.001, -0.4)
    freq, amplitude = measure.spectrum(samples, FS)
    harmonics = amplitude[2:11]
    assert 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / amplitude[1]) == pytest.approx(
        measure.thd_db(samples, FS, 20e3), abs=1e-9)
    assert amplitude[1] == pytest.approx(measure.tone(samples, FS, 20e3)[0], rel=1e-12)


@pytest.mark.parametrize("samples", [[], [0.1], [0.1, float("nan"), 0.2]], ids=["empty", "one", "nan"])
def test_spectrum_refuses_bad_records(samples):
    with pytest.raises(MeasureError):
        measure.spectrum(samples, FS)


# settling

def exponential_step(tau=20e-9, t_step=100e-9, t_end=2e-6, size=0.4):
    t = np.linspace(0, t_end, 200001)
    v = np.where(t < t_step, 0.0, size * (1 - np.exp(-(t - t_step) / tau)))
    return t, v


def test_settle_time_of_an_exponential():
    t, v = exponential_step()
    seconds, step = measure.settle_time(t, v, 100e-9, 2e-6)
    assert step == pytest.approx(0.4, rel=1e-6)
    assert seconds == pytest.approx(20e-9 * math.log(1e3), rel=1e-3)


def test_settle_time_swapped_polarity():
    t, v = exponential_step()
    seconds, step = measure.settle_time(t, -v, 100e-9, 2e-6)
    assert step == pytest.approx(-0.4, rel=1e-6)
    assert seconds == pytest.approx(20e-9 * math.log(1e3), rel=1e-3)


def test_settle_time_takes_the_last_entry_of_a_ringing_step():
    t = np.linspace(0, 2e-6, 200001)
    v = 1 - np.exp(-t / 100e-9) * np.cos(2 * np.pi * 20e6 * t)
    seconds, _ = measure.settle_time(t, v, 0.0, 2e-6)
    assert 100e-9 * math.log(1e3) - 30e-9 < seconds <= 100e-9 * math.log(1e3)
    assert abs(1 - v[t > seconds]).max() <= 1e-3


def test_settle_time_zero_step():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="zero step"):
        measure.settle_time(t, np.zeros_like(t), 0.0, 1e-6)


def test_settle_time_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, t * 1e6, 0.0, 1e-6)


# window mean and start-up

def test_window_mean_over_whole_periods():
    t = np.linspace(0, 10e-6, 10001)
    v = 0.3 + 0.2 * np.sin(2 * np.pi * 1e6 * t + 0.4)
    assert measure.window_mean(t, v, 1.25e-6, 1e-6, 4) == pytest.approx(0.3, abs=1e-6)


def test_window_mean_past_the_data():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="runs past"):
        measure.window_mean(t, np.ones_like(t), 8e-6, 1e-6, 4)


def decay(t, start, level, tau):
    return level + np.where(t < start, 0.1, 0.1 * np.exp(-(t - start) / tau))


def test_startup_takes_the_later_signal_in_either_order():
    t = np.arange(0, 40e-6, 0.5e-6)
    early = decay(t, 0.0, 0.4, 0.3e-6)
    late = -decay(t, 0.0, 0.4, 1.0e-6)
    band = 5e-3
    expected = t[np.nonzero(0.1 * np.exp(-t / 1.0e-6) > band)[0][-1]]
    assert measure.startup_time(t, [early, late], band) == (pytest.approx(expected), True)
    assert measure.startup_time(t, [late, early], band) == (pytest.approx(expected), True)


def test_startup_still_moving_at_the_end():
    t = np.arange(0, 10e-6, 0.5e-6)
    # 20 mV per sample period, so the last sample sits 10 mV from the final mean
    ramp = 0.04 * t / 1e-6
    assert measure.startup_time(t, [np.full_like(t, 0.4), ramp], 5e-3) == (t[-1], False)
    assert measure.startup_time(t, [ramp, np.full_like(t, 0.4)], 5e-3) == (t[-1], False)


def test_startup_settled_from_the_start():
    t = np.arange(0, 10e-6, 0.5e-6)
    assert measure.startup_time(t, [np.full_like(t, 0.4)], 5e-3) == (t[0], True)


def test_startup_on_read_instants():
    # read instants of a filter run, where t[-1] - period + period rounds past t[-1]
    t = 1.2533e-6 + 0.5e-6 * np.arange(170)
    t[-3:] = [8.47533120e-05, 8.52533485e-05, 8.575331158096568e-05]
    period = 4.999829621038192e-07
    assert (t[-1] - period) + period > t[-1]
    level = np.where(t < 3e-6, 0.3, 0.4)
    assert measure.startup_time(t, [level], 5e-3, period) == (pytest.approx(t[np.nonzero(t < 3e-6)[0][-1]]), True)
