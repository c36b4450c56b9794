import numpy as np
import pytest

from rampf import filterrun, measure
from rampf.measure import MeasureError

VDD = 1.2
FS = filterrun.FS


def synthetic(tau=1e-6, amplitude=0.1, freq=1e5, stop=20e-6, swap=False, ripple=0.0, tone_ripple=0.0):
    time = np.arange(0, stop, 1e-9)
    phase = np.where((time % 500e-9) < 248e-9, VDD, 0.0)
    common = 0.4 - 0.2 * np.exp(-time / tau) + ripple * np.sign(np.sin(2 * np.pi * 1e6 * time))
    # common-mode ripple with the tone, at its peak on the last read instant
    common = common + tone_ripple * np.cos(2 * np.pi * freq * (time - 19.748e-6))
    diff = amplitude * np.sin(2 * np.pi * freq * time)
    outp, outn = common + diff / 2, common - diff / 2
    if swap:
        outp, outn = outn, outp
    vectors = {filterrun.PHASE: phase, "v(outp)": outp, "v(outn)": outn}
    for p, n in filterrun.OUTPUTS[:2]:
        vectors[p], vectors[n] = common + 0.01, common - 0.01
    return time, vectors


@pytest.fixture
def fake_raw(monkeypatch):
    def install(**kwargs):
        data = synthetic(**kwargs)
        monkeypatch.setattr(measure, "read_raw", lambda path, names: (data[0], {n: data[1][n] for n in names}))
    return install


def test_read_instants_are_phi1d_falling_edges(fake_raw):
    fake_raw()
    run = filterrun.read("run.raw", VDD)
    assert np.allclose(np.diff(run.instants), 500e-9, atol=2e-9)
    assert np.allclose(run.instants % 500e-9, 248e-9, atol=2e-9)
    assert run.instants[0] > filterrun.RESET_END


def test_startup_from_common_mode_band(fake_raw):
    fake_raw(tau=1e-6)
    run = filterrun.read("run.raw", VDD)
    expected = 1e-6 * np.log(0.2 / filterrun.CM_BAND)
    assert run.settled
    assert run.startup == pytest.approx(expected, abs=0.6e-6)


def test_startup_against_the_mean_over_a_tone_period(fake_raw):
    fake_raw(tone_ripple=4e-3)
    # against the last read instant alone the ripple reads as start-up
    assert filterrun.read("run.raw", VDD).startup > 10e-6
    run = filterrun.read("run.raw", VDD, final_period=1e-5)
    assert run.settled
    assert 1e-6 * np.log(0.2 / 9e-3) < run.startup < 1e-6 * np.log(0.2 / 1e-3)


def test_startup_never_settles(fake_raw):
    fake_raw(ripple=0.02)
    run = filterrun.read("run.raw", VDD)
    assert not run.settled


@pytest.mark.parametrize("swap", [False, True])
def test_output_amplitude_and_sign(fake_raw, swap):
    fake_raw(amplitude=0.1, swap=swap)
    run = filterrun.read("run.raw", VDD)
    window = run.window(run.startup + 1e-6, 20)
    samples = run.output(window)
    amplitude, phase = measure.tone(samples, FS, 1e5)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    reference = measure.tone(np.sin(2 * np.pi * 1e5 * window), FS, 1e5)[1]
    turn = np.angle(np.exp(1j * (phase - reference)))
    assert abs(turn) == pytest.approx(np.pi if swap else 0.0, abs=0.05)


def test_window_past_its_end_fails(fake_raw):
    fake_raw()
    run = filterrun.read("run.raw", VDD)
    with pytest.raises(MeasureError, match="runs past"):
        run.window(19e-6, 20)
    with pytest.raises(MeasureError, match="runs past"):
        run.window(5e-6, 20, end=12e-6)
    assert len(run.window(5e-6, 20, end=16e-6)) == 20


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        filterrun.read(tmp_path / "absent.raw", VDD)


def offset_run(monkeypatch, offset, decay=5e-3, tau=1e-6, chop=0.0, drift=0.0, swap=False, stop=14e-6):
    time, vectors = synthetic(amplitude=0.0, tau=0.2e-6, stop=stop)
    chopper = np.where((time // 500e-9) % 2 == 0, 1.0, -1.0)
    diff = offset + decay * np.exp(-time / tau) + chop * chopper + drift * time / stop
    if swap:
        diff = -diff
    common = (vectors["v(outp)"] + vectors["v(outn)"]) / 2
    vectors["v(outp)"], vectors["v(outn)"] = common + diff / 2, common - diff / 2
    monkeypatch.setattr(measure, "read_raw", lambda path, names: (time, {n: vectors[n] for n in names}))
    return filterrun.read("run.raw", VDD)


@pytest.mark.parametrize("swap", [False, True])
def test_offset_window_opens_when_settled(monkeypatch, swap):
    run = offset_run(monkeypatch, 0.5e-3, swap=swap)
    window = run.settled_window(0.2e-3, 8)
    # 5 mV decaying with 1 us enters 0.2 mV after ln(25) us
    assert window[0] == pytest.approx(1e-6 * np.log(25), abs=1.0e-6)
    assert window[0] > 1e-6 * np.log(25)
    mean = np.mean(run.output(window))
    assert mean == pytest.approx(-0.5e-3 if swap else 0.5e-3, abs=0.1e-3)


def test_offset_window_is_whole_chopper_periods(monkeypatch):
    run = offset_run(monkeypatch, 0.4e-3, decay=0.0, chop=3e-3)
    window = run.settled_window(0.2e-3, 8)
    assert len(window) == 8
    assert np.mean(run.output(window)) == pytest.approx(0.4e-3, abs=1e-6)


def test_offset_window_never_settled_fails(monkeypatch):
    run = offset_run(monkeypatch, 0.0, decay=0.0, drift=2e-3)
    with pytest.raises(MeasureError, match="too late"):
        run.settled_window(0.2e-3, 8)


def test_offset_window_slow_decay_fails(monkeypatch):
    run = offset_run(monkeypatch, 0.0, decay=20e-3, tau=3e-6)
    with pytest.raises(MeasureError, match="too late"):
        run.settled_window(0.2e-3, 8)


def test_offset_window_odd_count_fails(monkeypatch):
    run = offset_run(monkeypatch, 0.0)
    with pytest.raises(MeasureError, match="whole chopper"):
        run.settled_window(0.2e-3, 7)
