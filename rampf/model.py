"""The real-number SystemVerilog model: its parameter file, its Verilator build and its runs.

Run as ``python3 -m rampf.model build FOLDER`` to build the testbench binary.
"""
import math
import os
import pathlib
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from rampf import charge, network, transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/rampf_model_bench.sv", ROOT / "model/rampf_model.sv", ROOT / "rtl/rampf_sequencer.sv"]
TOP = "rampf_model_bench"
FS = transfer.FS

CAPACITORS = ("in1", "damp1", "int1", "sum1", "in2", "fb2", "int2", "sum2", "cpl3", "damp3", "int3", "sum3")
AMPLIFIER_FIELDS = ("a0", "gbw", "offset1", "offset2")
NAMES = CAPACITORS + tuple(f"a{amp}_{field}" for amp in (1, 2, 3) for field in AMPLIFIER_FIELDS) + ("phase1", "phase2", "swing")

# summing nodes of the p half of each section, as named inside the networks
SUMMING = {"sum1": ("rampf_integrator_network", "sumn"),
           "sum2": ("rampf_biquad_network", "sum2n"),
           "sum3": ("rampf_biquad_network", "sum3n")}

# half the period less the generator's dead time at each transition
PHASE_S = 235e-9


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Amplifier:
    """A0 in V/V (0 for an ideal op-amp), GBW in Hz (0 for unlimited), input offsets in V with chop1 high and low."""

    a0: float = 0.0
    gbw: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0


IDEAL = Amplifier()


# parameters

def netlist_capacitors(folder=network.SPICE):
    """Capacitors of the p half in units, read from the network netlists.

    The summing-node entries add every capacitor from a summing node to vss or ground.
    """
    folder = pathlib.Path(folder)
    found = dict(network.read_capacitors(folder))
    unit = transfer.unit_capacitance()
    for name, (cell, node) in SUMMING.items():
        subcircuit = charge.read(folder / f"{cell}.spice")[cell]
        found[name] = sum(value for plus, minus, value in subcircuit.capacitors
                          if {plus, minus} & {node} and {plus, minus} & {"vss", "0"}) / unit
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


def run(binary, parameter_path, output_path, stimulus=None, tone=None):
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
        arguments += [f"+tone_hz={frequency!r}", f"+amplitude={amplitude!r}", f"+samples={int(count)}"]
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


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "build":
        print("usage: python3 -m rampf.model build FOLDER", file=sys.stderr)
        return 2
    try:
        print(f"built {build(arguments[1], jobs=int(os.environ.get('JOBS', '2')))}")
    except ModelError as error:
        print(f"rampf.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
