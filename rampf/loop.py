"""Loop gain and margins from the op-amp loop bench."""
import pathlib

import numpy as np
from spicelib import RawRead


class LoopError(Exception):
    pass


# raw files

def read_ac(path, names):
    """Frequency axis and the named complex vectors of an AC raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        if "frequency" not in available:
            raise LoopError(f"{path}: no frequency axis, not an AC analysis")
        frequency = np.real(np.asarray(raw.get_trace(available["frequency"]).get_wave(), dtype=complex))
        vectors = {}
        for name in names:
            if name.lower() not in available:
                raise LoopError(f"{path}: no vector {name}")
            vectors[name] = np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=complex)
    except LoopError:
        raise
    except Exception as error:
        raise LoopError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    if len(frequency) < 10:
        raise LoopError(f"{path}: {len(frequency)} frequency points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequency axis not rising from above zero")
    for name, vector in vectors.items():
        if len(vector) != len(frequency):
            raise LoopError(f"{path}: {name} has {len(vector)} points against {len(frequency)}")
        if not np.all(np.isfinite(vector)):
            raise LoopError(f"{path}: {name} holds non-finite values")
    return frequency, vectors


def read_op(path, names):
    """Named node voltages of an operating-point raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        values = {}
        for name in names:
            if name.lower() not in available:
                raise LoopError(f"{path}: no vector {name}")
            wave = np.real(np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=complex))
            if len(wave) != 1 or not np.isfinite(wave[0]):
                raise LoopError(f"{path}: {name} is not one finite value")
            values[name] = float(wave[0])
    except LoopError:
        raise
    except Exception as error:
        raise LoopError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error
    return values


# loop gain

# below this the frozen-phase loops are shaped by gate leakage that a clock phase never sees
LEAKAGE_CORNER = 1e3


def tian(voltage_ratio, current_ratio):
    """Loop gain from the two injections (Middlebrook's combination).

    voltage_ratio is -v(driver side)/v(load side) with the series source,
    current_ratio is i(into driver)/i(into load) with the shunt source.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def blackman(z_open, z_closed):
    """Return ratio of a loop from the port impedance with its control held and free."""
    return np.asarray(z_open, dtype=complex) / np.asarray(z_closed, dtype=complex) - 1


def held_impedance(port, port_from_control, control_from_port, control):
    """Port impedance with the control node held at AC ground, from two drives that leave it free.

    port and control_from_port are the port and control voltages for a unit current into the port,
    port_from_control and control for a unit current into the control node. The control current
    that cancels the control voltage is added by superposition.
    """
    port = np.asarray(port, dtype=complex)
    control = np.asarray(control, dtype=complex)
    if np.any(control == 0):
        raise LoopError("the control node does not respond to its own drive")
    return port - np.asarray(control_from_port, dtype=complex) * np.asarray(port_from_control, dtype=complex) / control


def held_loop_margin(frequency, port, port_from_control, control_from_port, control, start=LEAKAGE_CORNER):
    """Phase margin of a loop read at a port, with the loop broken by holding its control node."""
    z_open = held_impedance(port, port_from_control, control_from_port, control)
    return margin(frequency, blackman(z_open, port), start)[1]


def unwrapped_phase_deg(response):
    phase = np.unwrap(np.angle(response))
    return np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))


def _crossing(frequency, magnitude):
    above = magnitude >= 1
    falls = np.where(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise LoopError("the magnitude never falls through 1")
    k = falls[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return k, fraction


def margin(frequency, loop_gain, start=None):
    """Crossover frequency and phase margin of a negative-feedback loop gain.

    Points below start are left out, because in a frozen phase the lowest
    decades are shaped by gate leakage, which a clock phase never sees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if start is not None:
        keep = frequency >= start
        if keep.sum() < 10:
            raise LoopError(f"fewer than 10 points above {start:.3g} Hz")
        frequency, loop_gain = frequency[keep], loop_gain[keep]
    if abs(loop_gain[0]) < 1:
        raise LoopError(f"loop gain {abs(loop_gain[0]):.3g} at {frequency[0]:.3g} Hz, below 1 from the start")
    if abs(unwrapped_phase_deg(loop_gain)[0]) > 90:
        raise LoopError("loop gain starts with inverted sign, so the loop is not negative feedback there")
    k, fraction = _crossing(frequency, np.abs(loop_gain))
    logf = np.log(frequency)
    crossover = np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
    phase = unwrapped_phase_deg(loop_gain)
    return crossover, 180 + phase[k] + fraction * (phase[k + 1] - phase[k])


def unity_gain_frequency(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    k, fraction = _crossing(frequency, np.abs(np.asarray(gain, dtype=complex)))
    logf = np.log(frequency)
    return np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))


def worst(values, pick=min):
    """Name and value of the worst entry; fails on an empty or non-finite set."""
    if not values:
        raise LoopError("no values to pick a worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise LoopError(f"{name} has no finite value")
    name = pick(values, key=values.get)
    return name, values[name]


# one case of the bench

def loop_gain(folder, amp, tag):
    """Frequency, differential loop gain and open-loop gain of op-amp amp in the frozen state tag."""
    stem = pathlib.Path(folder) / f"a{amp}_{tag}"
    frequency, dv = read_ac(f"{stem}_dv.raw", [f"v(ap{amp})", f"v(an{amp})", f"v(bp{amp})", f"v(bn{amp})",
                                               f"v(sump{amp})", f"v(sumn{amp})"])
    driver = dv[f"v(ap{amp})"] - dv[f"v(an{amp})"]
    load = dv[f"v(bp{amp})"] - dv[f"v(bn{amp})"]
    inputs = dv[f"v(sump{amp})"] - dv[f"v(sumn{amp})"]
    cut = f"v.xl{amp}"
    frequency_i, di = read_ac(f"{stem}_di.raw", [f"i({cut}.vinjp)", f"i({cut}.vinjn)",
                                                 f"i({cut}.vsenp)", f"i({cut}.vsenn)"])
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i, frequency):
        raise LoopError(f"{stem}: the two injections use different frequencies")
    into_driver = di[f"i({cut}.vinjp)"] - di[f"i({cut}.vinjn)"]
    into_load = di[f"i({cut}.vsenp)"] - di[f"i({cut}.vsenn)"]
    return frequency, tian(-driver / load, into_driver / into_load), driver / inputs


def analyse_case(folder, amp, tag, servo=True):
    """Figures of op-amp amp in the frozen state tag from the bench's raw files."""
    folder = pathlib.Path(folder)
    stem = folder / f"a{amp}_{tag}"
    op = read_op(folder / f"{tag}_op.raw", [f"v(xa{amp}.g6p)", f"v(xa{amp}.g6n)"])

    frequency, differential, gain = loop_gain(folder, amp, tag)
    crossover, phase_margin = margin(frequency, differential, LEAKAGE_CORNER)

    figures = {
        "dc_gain_db": 20 * np.log10(abs(gain[0])),
        "gbw_mhz": unity_gain_frequency(frequency, gain) / 1e6,
        "pm_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "gate_v": (op[f"v(xa{amp}.g6p)"] + op[f"v(xa{amp}.g6n)"]) / 2,
    }
    loops = [("cmo", (f"v(bp{amp})", f"v(bn{amp})"), f"v(xa{amp}.cmo)"),
             ("cm1", (f"v(xa{amp}.g6p)", f"v(xa{amp}.g6n)"), f"v(xa{amp}.cm1)")]
    if servo:
        loops.append(("servo", (f"v(xa{amp}.rx)",), f"v(xa{amp}.vrep)"))
    for loop, port, control in loops:
        names = [*port, control]
        frequency_p, driven_port = read_ac(f"{stem}_{loop}_port.raw", names)
        frequency_c, driven_control = read_ac(f"{stem}_{loop}_control.raw", names)
        for other in (frequency_p, frequency_c):
            if len(other) != len(frequency) or not np.allclose(other, frequency):
                raise LoopError(f"{stem}: the {loop} drives use other frequencies than the differential ones")
        try:
            figures[f"{loop}_pm_deg"] = held_loop_margin(
                frequency, np.mean([driven_port[name] for name in port], axis=0),
                np.mean([driven_control[name] for name in port], axis=0),
                driven_port[control], driven_control[control])
        except LoopError as error:
            # the differential figures stand, this loop alone gets no margin
            figures[f"{loop}_pm_deg"] = None
            figures[f"{loop}_error"] = str(error)
    return figures
