"""The real-number SystemVerilog model: its parameter file, its Verilator build and its runs.

Run as ``python3 -m rampf.model build FOLDER`` to build the testbench binary, and as
``python3 -m rampf.model check FOLDER`` to hold the model with ideal op-amps on the network
netlists against the derived prototype.
"""
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
from scipy import signal

from rampf import charge, holds, loop, measure, network, transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/rampf_model_bench.sv", ROOT / "model/rampf_model.sv", ROOT / "rtl/rampf_sequencer.sv"]
TOP = "rampf_model_bench"
FS = transfer.FS

CAPACITORS = ("in1", "damp1", "int1", "sum1", "in2", "fb2", "int2", "sum2", "cpl3", "damp3", "int3", "sum3")
AMPLIFIER_FIELDS = ("a0", "gbw", "offset1", "offset2", "hold")
NAMES = CAPACITORS + tuple(f"a{amp}_{field}" for amp in (1, 2, 3) for field in AMPLIFIER_FIELDS) + ("phase1", "phase2", "swing")

# each summing node's wire to its op-amp, read at the wire cell's p port
SUMMING = ("sum1", "sum2", "sum3")
WIRE = ("rampf_summing_wire", "sump")

# half the period less the generator's dead time at each transition
PHASE_S = 235e-9


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Amplifier:
    """A0 in V/V (0 for an ideal op-amp), GBW in Hz (0 for unlimited), input offsets in V with chop1 high and low,
    and the relative change of the output over a hold phase, which holds one chopper turn."""

    a0: float = 0.0
    gbw: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0
    hold: float = 0.0


IDEAL = Amplifier()


# parameters

def netlist_capacitors(folder=network.SPICE):
    """Capacitors of the p half in units, read from the network netlists.

    The summing-node entries add every capacitor of the wire cell from its port to vss or ground.
    """
    folder = pathlib.Path(folder)
    found = dict(network.read_capacitors(folder))
    cell, node = WIRE
    wire = charge.read(folder / f"{cell}.spice")[cell]
    to_ground = sum(value for plus, minus, value in wire.capacitors
                    if node in (plus, minus) and {plus, minus} & {"vss", "0"})
    for name in SUMMING:
        found[name] = to_ground / transfer.unit_capacitance()
    return {name: found[name] for name in CAPACITORS}


def parameters(capacitors, amplifiers=(IDEAL, IDEAL, IDEAL), phase=PHASE_S, swing=0.0):
    values = dict(capacitors)
    for amp, amplifier in enumerate(amplifiers, start=1):
        for field in AMPLIFIER_FIELDS:
            values[f"a{amp}_{field}"] = getattr(amplifier, field)
    values.update(phase1=phase, phase2=phase, swing=swing)
    missing = set(NAMES) - set(values)
    if missing:
        raise ModelError(f"parameters without a value: {sorted(missing)}")
    return values


def write_parameters(path, values):
    lines = []
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# op-amp figures from the frozen-phase run

OP_FILES = {"offset1": "chop1_op.raw", "offset2": "chop2_op.raw"}
# frozen states of the held operating points, sample instants counted back from the end of the lead-in
HELD = (holds.Case("p2c1", 0.0, "chop1"), holds.Case("p2c2", 0.5e-6, "chop2"))


def _op_names(amp):
    return [f"v(sump{amp})", f"v(sumn{amp})", f"v(ap{amp})", f"v(an{amp})", "v(vcm)"]


def read_amplifiers(folder):
    """A0, GBW and the input offset in each chopper state of A1, A2 and A3.

    folder holds the frozen-phase run: chop1_op.raw and chop2_op.raw (held operating
    points) and aK_ac.raw (output and input of op-amp K with a series injection at its
    output). A0 is taken at the lowest frequency and GBW where the gain falls through 1.
    Each held point must pass the hold and frozen-level checks against the lead-in (lead.raw),
    and its common modes and saturation margins are printed for the record.
    """
    folder = pathlib.Path(folder)
    names = sorted({name for amp in (1, 2, 3) for name in _op_names(amp)})
    points = {field: loop.read_op(folder / file, names) for field, file in OP_FILES.items()}
    held = [holds.OpAmp(f"a{amp}", f"xa{amp}", (f"sump{amp}", f"sumn{amp}"), (f"ap{amp}", f"an{amp}"))
            for amp in (1, 2, 3)]
    for case in HELD:
        op, _ = holds.check(folder, case, held)
        print("\n".join(holds.record(folder, case, f"phi2_{case.stem}", held, op, folder / "cells.spice")))
    amplifiers = []
    for amp in (1, 2, 3):
        frequency, ac = loop.read_ac(folder / f"a{amp}_ac.raw", _op_names(amp)[:4])
        gain = (ac[f"v(ap{amp})"] - ac[f"v(an{amp})"]) / (ac[f"v(sump{amp})"] - ac[f"v(sumn{amp})"])
        if abs(np.angle(gain[0], deg=True)) > 10:
            raise loop.LoopError(f"a{amp}_ac.raw: gain at {frequency[0]:g} Hz has a phase of "
                                 f"{np.angle(gain[0], deg=True):.1f} degrees, not a non-inverting gain")
        a0 = float(abs(gain[0]))
        gbw = float(loop.unity_gain_frequency(frequency, gain))
        offsets = {}
        for field, op in points.items():
            inputs = op[f"v(sump{amp})"] - op[f"v(sumn{amp})"]
            output = op[f"v(ap{amp})"] - op[f"v(an{amp})"]
            offsets[field] = inputs - output / a0
        amplifiers.append(Amplifier(a0=a0, gbw=gbw, **offsets))
    return amplifiers


# capacitors from the frozen-state network run

NETWORK_HZ_SPREAD = 1e-3


def network_charge(folder, state, drive):
    """Differential charge into each summing node per volt of differential drive, in units.

    state_drive.raw holds the ac currents of the summing-node holds (vsKp, vsKn). The p
    half of every network feeds the n summing node, so a branch from a driven p node
    gives i(vsKn) - i(vsKp) = j w C. The charge must be that of a capacitor, the same at
    every frequency of the run.
    """
    path = pathlib.Path(folder) / f"{state}_{drive}.raw"
    names = [f"i(vs{amp}{side})" for amp in (1, 2, 3) for side in "pn"]
    try:
        frequency, currents = loop.read_ac(path, names)
    except loop.LoopError as error:
        raise ModelError(str(error)) from None
    charges = {}
    for amp in (1, 2, 3):
        difference = currents[f"i(vs{amp}n)"] - currents[f"i(vs{amp}p)"]
        capacitance = difference.imag / (2 * np.pi * frequency) / transfer.unit_capacitance()
        charges[amp] = float(capacitance[0])
        largest = max(np.max(abs(capacitance)), 1e-6)
        if np.ptp(capacitance) > NETWORK_HZ_SPREAD * largest:
            raise ModelError(f"{path}: summing node {amp} takes {capacitance.min():.5g} to {capacitance.max():.5g} "
                             f"units over {frequency[0]:g} to {frequency[-1]:g} Hz, not a capacitance")
    return charges


def read_networks(folder):
    """Effective capacitors in units and each summing node's own capacitance, from model_networks.sp.

    Integrating capacitors come from phi1, damping and coupling branches from phi2 less
    the integrating capacitor, sampling branches from phi1d with phi2, and each summing
    node's capacitance to ground from its whole island in phi2 less the branches on it.
    fb2 and cpl3 take the opposite output, so their charge is negative.
    """
    def charge(state, drive, amp):
        return network_charge(folder, state, drive)[amp]

    found = {
        "int1": charge("phi1", "vo1", 1),
        "int2": charge("phi1", "vo2", 2),
        "int3": charge("phi1", "vo3", 3),
        "in1": charge("both", "vin", 1),
        "in2": charge("both", "vo1", 2),
        "fb2": -charge("both", "vo3", 2),
        "cpl3": -charge("phi2", "vo2", 3),
    }
    found["damp1"] = charge("phi2", "vo1", 1) - found["int1"]
    found["damp3"] = charge("phi2", "vo3", 3) - found["int3"]
    branches = {1: ("int1", "in1", "damp1"), 2: ("int2", "in2", "fb2"), 3: ("int3", "cpl3", "damp3")}
    for amp, names in branches.items():
        found[f"sum{amp}"] = charge("phi2", f"vs{amp}", amp) - sum(found[name] for name in names)
    for name in CAPACITORS:
        if not found[name] > 0:
            raise ModelError(f"{folder}: {name} reads {found[name]:.5g} units, where a positive capacitor belongs")
    return {name: found[name] for name in CAPACITORS}


# hold-phase gain from the step run

HOLD_OUTPUTS = {1: ("v(xfilt.v1p)", "v(xfilt.v1n)"),
                2: ("v(xfilt.xsec2.v2p)", "v(xfilt.xsec2.v2n)"),
                3: ("v(outp)", "v(outn)")}
HOLD_PHASES = ("v(xfilt.phi1)", "v(xfilt.phi2)")
HOLD_BEFORE = 1e-9
HOLD_COUNT = 6
HOLD_SPREAD = 0.05
HOLD_RESIDUAL = 0.1e-3


def hold_gains(path, vdd):
    """Relative change of each op-amp's output over a hold phase, from model_hold.sp.

    A hold runs from the fall of phi2 to the next fall of phi1 and holds one chopper
    turn. Each differential output is read just before both edges, and its change over
    every hold is fitted as g * level + c + a * (-1)^n, where the last term is the offset
    that alternates with the chopper. A poor fit means that a read missed a hold.
    """
    try:
        time, vectors = measure.read_raw(path, [name for pair in HOLD_OUTPUTS.values() for name in pair]
                                         + list(HOLD_PHASES))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    ends1 = measure.crossings(time, vectors[HOLD_PHASES[0]], vdd / 2, rising=False)
    ends2 = measure.crossings(time, vectors[HOLD_PHASES[1]], vdd / 2, rising=False)
    holds = np.array([(start, ends1[ends1 > start][0]) for start in ends2 if np.any(ends1 > start)])
    if len(holds) < HOLD_COUNT:
        raise ModelError(f"{path}: {len(holds)} hold phases, fewer than {HOLD_COUNT}")

    gains = []
    alternate = (-1.0) ** np.arange(len(holds))
    for amp, (plus, minus) in HOLD_OUTPUTS.items():
        output = vectors[plus] - vectors[minus]
        level = measure.sample_at(time, output, holds[:, 0] - HOLD_BEFORE)
        change = measure.sample_at(time, output, holds[:, 1] - HOLD_BEFORE) - level
        if np.ptp(level) < HOLD_SPREAD:
            raise ModelError(f"{path}: A{amp} spans {np.ptp(level) * 1e3:.1f} mV over its holds, "
                             f"less than {HOLD_SPREAD * 1e3:.0f} mV")
        matrix = np.column_stack([level, np.ones_like(level), alternate])
        fit = np.linalg.lstsq(matrix, change, rcond=None)[0]
        residual = np.sqrt(np.mean((matrix @ fit - change) ** 2))
        if residual > HOLD_RESIDUAL:
            raise ModelError(f"{path}: A{amp}'s hold changes leave {residual * 1e3:.3f} mV rms beside the fit")
        gains.append(float(fit[0]))
    return gains


# ngspice

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such (command|vector)|Unable to open|^Undefined parameter|Too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)


def subcircuits(path):
    """Names of the subcircuits that a SPICE file defines, in lower case."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def deck_text(deck, header, netlist, root=ROOT, tran_stop=None):
    """A project deck made ready for a command bench's folder.

    The title stays first, the corner's header and the cells follow it, and every
    .include of the project's own files gets a whole path. An include whose file
    defines a cell that the netlist already holds is left out, as signoff does with
    a deck's own copies, because ngspice keeps the first of two definitions. tran_stop,
    if given, replaces the stop time of the deck's one tran line.
    """
    lines = pathlib.Path(deck).read_text().splitlines()
    cells = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.inc(?:lude)?\s+(\S+)\s*$", line)
        if match:
            path = pathlib.Path(match.group(1))
            path = path if path.is_absolute() else pathlib.Path(root) / path
            defined = subcircuits(path)
            if defined & cells:
                if defined - cells:
                    raise ModelError(f"{deck}: {match.group(1)} defines {', '.join(sorted(defined & cells))}, "
                                     f"which the netlist holds, beside {', '.join(sorted(defined - cells))}")
                body.append(f"* {match.group(1)} left out, the netlist holds {', '.join(sorted(defined))}")
                continue
            line = f".include {path}"
        body.append(line)
    if tran_stop is not None:
        tran = [k for k, line in enumerate(body) if re.match(r"(?i)^\s*\.?tran\s", line)]
        if len(tran) != 1:
            raise ModelError(f"{deck}: {len(tran)} tran lines, where one stop time is to be set")
        words = body[tran[0]].split()
        words[2] = tran_stop
        body[tran[0]] = " ".join(words)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run_ngspice(deck, log):
    """ngspice -b on deck, with its output in log; fails on any error it reports."""
    deck, log = pathlib.Path(deck), pathlib.Path(log)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        line = next((line.strip() for line in text.splitlines() if found and found.group(0) in line), reason)
        raise ModelError(f"ngspice failed on {deck.name} ({line[:200]}), see {log}")
    return text


# build and run

def build(folder, jobs=2):
    """Verilator binary of the testbench in folder; returns its path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    optimise = "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", str(jobs),
               "-CFLAGS", "-O2", "-MAKEFLAGS", optimise, "--top-module", TOP,
               "-Mdir", str(folder / "obj"), "-o", str(folder / TOP), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("verilator is not on PATH") from error
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / TOP
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed, see {folder / 'verilator.log'}: {(done.stdout + done.stderr)[-800:]}")
    return binary


def run(binary, parameter_path, output_path, stimulus=None, tone=None, phase_deg=0.0):
    """Run the testbench on a sample sequence (stimulus) or a tone (frequency, amplitude, samples).

    Returns the input and output read at the end of each phi1.
    """
    output_path = pathlib.Path(output_path)
    arguments = [str(binary), f"+rampf_params={parameter_path}", f"+output={output_path}"]
    if stimulus is not None:
        input_path = output_path.with_suffix(".in")
        np.savetxt(input_path, np.asarray(stimulus, dtype=float), fmt="%.17g")
        arguments.append(f"+input={input_path}")
        count = len(stimulus)
    else:
        frequency, amplitude, count = tone
        arguments += [f"+tone_hz={float(frequency)!r}", f"+amplitude={float(amplitude)!r}", f"+samples={int(count)}",
                      f"+phase_deg={float(phase_deg)!r}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model failed: {(done.stdout + done.stderr).strip()[-800:]}")
    try:
        data = np.loadtxt(output_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{output_path}: unreadable model output ({error})") from error
    if data.shape != (count, 2) or not np.all(np.isfinite(data)):
        raise ModelError(f"{output_path}: {data.shape[0]} samples against {count}, or values that are not finite")
    return data[:, 0], data[:, 1]


# figures of the model

def tone_gain(binary, parameter_path, folder, frequency, amplitude, window, settle, phase_deg=0.0):
    """Complex gain at frequency over the last window samples of a tone run of settle + window samples."""
    vin, vout = run(binary, parameter_path, pathlib.Path(folder) / f"tone_{frequency:.0f}.txt",
                    tone=(frequency, amplitude, settle + window), phase_deg=phase_deg)
    try:
        reference = measure._bin(vin[-window:], FS, frequency)
        output = measure._bin(vout[-window:], FS, frequency)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return output / reference, vin, vout


def impulse_response(binary, parameter_path, folder, length=1024, height=0.1):
    """Linear part of the response to one input sample of height at n = 0, per volt.

    A run with zero input is subtracted, which removes the offsets.
    """
    folder = pathlib.Path(folder)
    impulse = np.zeros(length)
    impulse[0] = height
    _, driven = run(binary, parameter_path, folder / "impulse.txt", stimulus=impulse)
    _, quiet = run(binary, parameter_path, folder / "quiet.txt", stimulus=np.zeros(length))
    response = (driven - quiet) / height
    tail = np.max(abs(response[-length // 8:]))
    if not tail < 1e-9 * np.max(abs(response)):
        raise ModelError(f"the impulse response has not died out after {length} samples")
    return response


def frequency_response(response, freq):
    freq = np.asarray(freq, dtype=float)
    n = np.arange(len(response))
    return np.exp(-2j * np.pi * np.outer(freq, n) / FS) @ response


def group_delay(response, freq):
    """Group delay in seconds, exact for the finite response: Re(sum n h z^-n / sum h z^-n) / fs."""
    freq = np.asarray(freq, dtype=float)
    n = np.arange(len(response))
    kernel = np.exp(-2j * np.pi * np.outer(freq, n) / FS)
    return np.real((kernel @ (n * response)) / (kernel @ response)) / FS


DELAY_BAND = np.linspace(100.0, 80e3, 800)


def delay_variation_us(response):
    delay = group_delay(response, DELAY_BAND)
    return float((delay.max() - delay.min()) * 1e6)


def attenuation_db(response, frequency=400e3, reference=transfer.REFERENCE_HZ):
    gains = abs(frequency_response(response, [frequency, reference]))
    return float(20 * np.log10(gains[1] / gains[0]))


# the netlists against the derived prototype

# tones and their coherent windows in samples
CHECK_TONES = ((20e3, 100), (100e3, 20), (400e3, 5))
CHECK_GAIN_DB = 0.02
CHECK_DELAY_US = 0.02


def check_prototype(folder, spice=network.SPICE, binary=None):
    """The model with ideal op-amps on the network netlists against scipy on the derived table.

    Returns the lines to print and whether every tone gain and the group delay variation
    up to 80 kHz agree. The model is built in folder unless a binary is given.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder / "verilator", jobs=1) if binary is None else binary
    path = folder / "netlists.params"
    write_parameters(path, parameters(netlist_capacitors(spice)))
    numerator, denominator = transfer.coefficients()

    lines, agree = [], True
    for frequency, window in CHECK_TONES:
        found = abs(tone_gain(binary, path, folder, frequency, 0.25, window, 400)[0])
        expected = abs(signal.freqz(numerator, denominator, worN=[frequency], fs=FS)[1][0])
        miss = 20 * math.log10(found / expected)
        agree &= abs(miss) <= CHECK_GAIN_DB
        lines.append(f"gain at {frequency / 1e3:g} kHz: model {20 * math.log10(found):.3f} dB, "
                     f"prototype {20 * math.log10(expected):.3f} dB")
    response = impulse_response(binary, path, folder)
    delay = signal.group_delay((numerator, denominator), w=DELAY_BAND, fs=FS)[1] / FS
    found = delay_variation_us(response)
    expected = float((delay.max() - delay.min()) * 1e6)
    agree &= abs(found - expected) <= CHECK_DELAY_US
    lines.append(f"group delay variation to 80 kHz: model {found:.3f} us, prototype {expected:.3f} us")
    return lines, agree


def main(arguments):
    usage = "usage: python3 -m rampf.model build FOLDER | check FOLDER"
    if len(arguments) != 2 or arguments[0] not in ("build", "check"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "build":
            print(f"built {build(arguments[1], jobs=int(os.environ.get('JOBS', '2')))}")
            return 0
        lines, agree = check_prototype(arguments[1])
    except (ModelError, ValueError, OSError) as error:
        print(f"rampf.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not agree:
        print(f"rampf.model: the network netlists move the model away from the derived prototype ({lines[-1]})")
        return 1
    print("the network netlists agree with the derived prototype")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
