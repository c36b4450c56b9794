"""Figures from ngspice raw files: sampling, tones, settling and start-up."""
import math
import pathlib

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    pass


# raw files

def read_raw(path, names):
    """Time axis and the named vectors of a transient raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    _check_length(path)
    try:
        raw = RawRead(path, verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in available:
            raise MeasureError(f"{path}: no time axis, not a transient")
        time = np.asarray(raw.get_trace(available["time"]).get_wave(), dtype=float)
        vectors = {}
        for name in names:
            if name.lower() not in available:
                raise MeasureError(f"{path}: no vector {name} (has {', '.join(sorted(available))})")
            vectors[name] = np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=float)
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    if len(time) < 2:
        raise MeasureError(f"{path}: {len(time)} time points")
    for name, vector in [("time", time)] + list(vectors.items()):
        if len(vector) != len(time):
            raise MeasureError(f"{path}: {name} has {len(vector)} points against {len(time)} times")
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{path}: {name} holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return time, vectors


def _check_length(path):
    """Fail on a binary raw file that holds fewer bytes than its header promises."""
    data = path.read_bytes()
    marker = b"Binary:\n"
    start = data.find(marker)
    if start < 0:
        return
    fields = {}
    for line in data[:start].decode("ascii", errors="replace").splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        need = int(fields["No. Variables"]) * int(fields["No. Points"])
    except (KeyError, ValueError):
        return
    need *= 16 if "complex" in fields.get("Flags", "") else 8
    have = len(data) - start - len(marker)
    if have < need:
        raise MeasureError(f"{path}: truncated raw file, {have} of {need} bytes of data")


# sampling

def crossings(t, v, level, rising=True):
    """Instants where v crosses level in the given direction, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, instants):
    t = np.asarray(t, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if len(instants) and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasureError(f"sample instant outside {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, np.asarray(v, dtype=float))


# tones

def _coherent(count, fs, freq):
    cycles = count * freq / fs
    if count == 0 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{count} samples hold {cycles:.6f} periods of {freq:g} Hz, not a whole number")
    return int(round(cycles))


def _bin(samples, fs, freq):
    """Complex amplitude of a cosine at freq, for a coherent record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    cycles = _coherent(count, fs, freq) % count
    mirrored = cycles > count / 2
    if mirrored:
        cycles = count - cycles
    value = np.sum(samples * np.exp(-2j * np.pi * cycles * np.arange(count) / count)) / count
    if mirrored:
        value = value.conjugate()
    # dc and half the sample rate carry no mirror image
    if cycles == 0 or 2 * cycles == count:
        return value
    return 2 * value


def _folded(freq, fs):
    freq = math.fmod(freq, fs)
    return fs - freq if freq > fs / 2 else freq


def tone(samples, fs, f0):
    """Amplitude and phase (radians, of a cosine at the first sample) of the tone at f0."""
    value = _bin(samples, fs, f0)
    return abs(value), float(np.angle(value))


def thd_db(samples, fs, f0, harmonics=range(2, 11)):
    """Root-sum-square of the harmonics, folded into 0 to fs/2, against the fundamental."""
    fundamental = _folded(f0, fs)
    if fundamental == 0:
        raise MeasureError(f"{f0:g} Hz folds onto dc at {fs:g} Hz")
    folded = set()
    for order in harmonics:
        freq = _folded(order * f0, fs)
        if abs(freq - fundamental) < 1e-9 * fs or freq < 1e-9 * fs:
            raise MeasureError(f"harmonic {order} of {f0:g} Hz folds onto the fundamental or dc")
        folded.add(round(freq, 6))
    # harmonics that fold onto the same frequency are one tone in the record, counted once
    power = sum(abs(_bin(samples, fs, freq)) ** 2 for freq in folded)
    amplitude = abs(_bin(samples, fs, fundamental))
    if amplitude == 0:
        raise MeasureError("no fundamental")
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / amplitude ** 2)


def spectrum(samples, fs):
    """Frequencies from dc to fs/2 and the amplitude of each tone in a coherent record."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 2:
        raise MeasureError(f"{count} samples hold no spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples hold non-finite values")
    amplitude = np.abs(np.fft.rfft(samples)) / count
    amplitude[1:(count + 1) // 2] *= 2
    return np.arange(len(amplitude)) * fs / count, amplitude


def spur_db(samples, fs, f0, freq):
    """Level of a single tone at freq against the fundamental at f0."""
    amplitude = abs(_bin(samples, fs, _folded(f0, fs)))
    if amplitude == 0:
        raise MeasureError("no fundamental")
    spur = abs(_bin(samples, fs, _folded(freq, fs)))
    return 20 * math.log10(spur / amplitude) if spur else -math.inf


# time-domain figures

def settle_time(t, v, t_step, t_final, tol=1e-3):
    """Time from t_step until v stays within tol of the step of its own value at t_final.

    Returns (seconds, step), where step is v(t_final) - v(t_step).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_step < t_final <= t[-1]:
        raise MeasureError("step and final instants out of order or outside the data")
    if not 0 < tol < 1:
        raise MeasureError(f"tolerance {tol:g} is not a fraction of the step")
    initial, final = sample_at(t, v, [t_step, t_final])
    step = final - initial
    if step == 0:
        raise MeasureError("zero step")
    band = tol * abs(step)

    inside = (t > t_step) & (t < t_final)
    times = np.r_[t_step, t[inside], t_final]
    error = np.abs(np.r_[initial, v[inside], final] - final)
    last = np.nonzero(error > band)[0][-1]
    if last >= len(times) - 2:
        raise MeasureError(f"never settles within {tol:g} of the step before {t_final:.4g} s")
    # interpolate where the error enters the band for the last time
    e0, e1 = error[last], error[last + 1]
    entry = times[last] + (e0 - band) / (e0 - e1) * (times[last + 1] - times[last])
    return float(entry - t_step), float(step)


def window_mean(t, v, t_start, period, count):
    """Time average over count whole periods from t_start."""
    t = np.asarray(t, dtype=float)
    t_end = t_start + period * count
    if count < 1 or period <= 0:
        raise MeasureError("empty window")
    # a window that ends on the last point can overshoot it by rounding
    slack = 1e-9 * period
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasureError(f"window {t_start:.4g} to {t_end:.4g} s runs past the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    t_start, t_end = max(t_start, t[0]), min(t_end, t[-1])
    inside = (t > t_start) & (t < t_end)
    times = np.r_[t_start, t[inside], t_end]
    values = np.r_[sample_at(t, v, t_start), np.asarray(v, dtype=float)[inside], sample_at(t, v, t_end)]
    return float(np.trapezoid(values, times) / (t_end - t_start))


def startup_time(t, signals, tol, period=None):
    """Last time any signal lies outside tol of its own final value.

    The final value is the mean over the last period (the median spacing of t unless
    given). Returns (time, settled); a signal still outside its band within that last
    period gives (t[-1], False).
    """
    t = np.asarray(t, dtype=float)
    if len(t) < 3:
        raise MeasureError(f"{len(t)} points are too few for a start-up time")
    period = float(np.median(np.diff(t))) if period is None else period
    last = -math.inf
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if len(signal) != len(t):
            raise MeasureError(f"signal has {len(signal)} points against {len(t)} times")
        final = window_mean(t, signal, t[-1] - period, period, 1)
        outside = np.nonzero(np.abs(signal - final) > tol)[0]
        if len(outside):
            last = max(last, t[outside[-1]])
    if last == -math.inf:
        return float(t[0]), True
    if last > t[-1] - period:
        return float(t[-1]), False
    return float(last), True
