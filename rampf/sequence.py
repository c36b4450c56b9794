"""Phase order of the transistor generator against the sequencer RTL, half period by half period."""
import pathlib

import numpy as np

from rampf import icarus, measure

SIGNALS = ("phi1", "phi2", "chop1", "chop2", "init")
HIGH = 0.9
LOW = 0.1

CLOCK, RESET, SAMPLE = 0, 1, 2

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "rampf_sequencer.sv", ROOT / "rtl" / "tb_replay.sv")


class SequenceError(Exception):
    pass


def edges(time, wave, vdd):
    """(instant, level) of every crossing of vdd/2, in time order."""
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    falling = measure.crossings(time, wave, vdd / 2, rising=False)
    found = [(t, 1) for t in rising] + [(t, 0) for t in falling]
    return sorted(found)


def half_periods(clock_edges, release, period):
    """Intervals between successive clock edges, from one clock period before the release."""
    instants = [t for t, _ in clock_edges]
    return [(start, end) for start, end in zip(instants[:-1], instants[1:]) if start >= release - period]


def levels(time, wave, instants, vdd):
    """'1' above 0.9 vdd, '0' below 0.1 vdd, '?' between, at each instant."""
    values = measure.sample_at(time, wave, instants)
    return ["1" if v > HIGH * vdd else "0" if v < LOW * vdd else "?" for v in values]


def stimulus(time, clock, reset, instants, vdd):
    """Event lines for tb_replay: time in ns, kind, level."""
    lines = [(0.0, CLOCK, int(clock[0] > vdd / 2)), (0.0, RESET, int(reset[0] > vdd / 2))]
    lines += [(t * 1e9, CLOCK, level) for t, level in edges(time, clock, vdd)]
    lines += [(t * 1e9, RESET, level) for t, level in edges(time, reset, vdd)]
    lines += [(t * 1e9, SAMPLE, 0) for t in instants]
    lines.sort(key=lambda line: (line[0], line[1]))
    return "".join(f"{t:.4f} {kind} {level}\n" for t, kind, level in lines)


def read_trace(path, count):
    """Sampled RTL outputs, one string of five characters each, in SIGNALS order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SequenceError(f"{path}: no RTL trace")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 1 + len(SIGNALS) or any(len(field) != 1 or field not in "01xz" for field in fields[1:]):
            raise SequenceError(f"{path}:{number}: unreadable line '{line}'")
        rows.append("".join(fields[1:]))
    if len(rows) != count:
        raise SequenceError(f"{path}: {len(rows)} samples against {count} half periods")
    return rows


def run_rtl(folder, stimulus_text, count):
    """Replays the clock and reset through the RTL in Icarus and returns its samples."""
    folder = pathlib.Path(folder)
    stimulus_path = folder / "replay_stimulus.txt"
    trace_path = folder / "replay_trace.txt"
    stimulus_path.write_text(stimulus_text)
    trace_path.unlink(missing_ok=True)
    try:
        icarus.run(SOURCES, folder / "replay.vvp", [f"+stimulus={stimulus_path}", f"+trace={trace_path}"], timeout=120)
    except icarus.IcarusError as error:
        raise SequenceError(str(error)) from error
    return read_trace(trace_path, count)


def compare(transistor, rtl):
    """Indices of half periods where any signal differs; an unresolved level or an unknown always does."""
    if len(transistor) != len(rtl):
        raise SequenceError(f"{len(transistor)} transistor samples against {len(rtl)} RTL samples")
    return [index for index, (ours, theirs) in enumerate(zip(transistor, rtl))
            if any(a not in "01" or a != b for a, b in zip(ours, theirs))]
