"""Checks of a frozen-phase bench's held operating point, and the record printed beside its figures."""
import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from rampf import charge, loop, measure


class HoldError(loop.LoopError):
    pass


HOLD_LIMIT = 0.5e-3
LEVEL_LIMIT = 10e-3

LINES = ("phi1", "phi1_b", "phi1d", "phi1d_b", "phi2", "phi2_b", "phi2d", "phi2d_b",
         "chop1", "chop1_b", "chop2", "chop2_b", "init", "init_b")

LEAD = "lead.raw"


@dataclass(frozen=True)
class OpAmp:
    """One held op-amp of a bench: its name in figures, its instance and its top-level nets."""

    name: str
    instance: str
    inputs: tuple
    outputs: tuple

    @property
    def held(self):
        return (*self.inputs, f"{self.instance}.cmo", f"{self.instance}.cm1")


@dataclass(frozen=True)
class Case:
    """A frozen state such as p2c1 (phi2 and chop1 high), read before_end seconds before the lead-in ends.

    Its held operating point is STEM_op.raw and its device listing STEM_devices.txt.
    """

    name: str
    before_end: float
    stem: str = ""

    @property
    def files(self):
        stem = self.stem or self.name
        return f"{stem}_op.raw", f"{stem}_devices.txt"


# frozen levels

def intended_levels(case):
    """1 for every line that the case's name sets high, 0 for every line it sets low."""
    match = re.fullmatch(r"p([12])c([12])", case)
    if not match:
        raise HoldError(f"{case}: not a frozen state such as p2c1")
    phase, chopper = int(match[1]), int(match[2])
    levels = {"init": 0, "init_b": 1}
    for n in (1, 2):
        on = int(n == phase)
        levels.update({f"phi{n}": on, f"phi{n}d": on, f"phi{n}_b": 1 - on, f"phi{n}d_b": 1 - on})
        on = int(n == chopper)
        levels.update({f"chop{n}": on, f"chop{n}_b": 1 - on})
    return levels


def wrong_levels(op, case, limit=LEVEL_LIMIT):
    """Lines of the held operating point op that are not at the case's levels (0 or v(vdd))."""
    supply = op["v(vdd)"]
    if not supply > 0.5:
        raise HoldError(f"{case}: supply at {supply:.3f} V")
    wrong = []
    for line, high in intended_levels(case).items():
        level = op[f"v({line})"]
        if not abs(level - high * supply) <= limit:
            wrong.append(f"{line} at {level:.3f} V")
    return wrong


# hold fidelity

def clocked_values(path, nodes, before_end):
    """Node voltages of the lead-in transient before_end seconds before its end, linearly interpolated."""
    names = [f"v({node})" for node in nodes]
    try:
        time, vectors = measure.read_raw(path, names)
        instant = time[-1] - before_end
        return {node: float(measure.sample_at(time, vectors[name], instant)[0]) for node, name in zip(nodes, names)}
    except measure.MeasureError as error:
        raise HoldError(str(error)) from None


def hold_errors(held, clocked):
    """Each held node's distance from its clocked value, in volts."""
    errors = {}
    for node, value in clocked.items():
        errors[node] = held[f"v({node})"] - value
        if not math.isfinite(errors[node]):
            raise HoldError(f"{node} has no finite held or clocked value")
    return errors


def check(folder, case, amplifiers, lead=LEAD, limit=HOLD_LIMIT):
    """Held operating point of one case and its worst hold error in volts, or HoldError in one line.

    The holds are batteries that follow the op-amp outputs, set from the clocked lead-in. The
    point is faithful when every held node lies within limit of its clocked value at the
    case's sample instant, and every phase and chopper line sits where the case's name says.
    """
    folder = pathlib.Path(folder)
    nodes = [node for amp in amplifiers for node in amp.held]
    names = ["v(vdd)", "v(vcm)", *(f"v({line})" for line in LINES),
             *dict.fromkeys(f"v({node})" for amp in amplifiers for node in (*amp.held, *amp.outputs))]
    try:
        held = loop.read_op(folder / case.files[0], names)
    except loop.LoopError as error:
        raise HoldError(str(error)) from None
    errors = hold_errors(held, clocked_values(folder / lead, nodes, case.before_end))

    problems = []
    wrong = wrong_levels(held, case.name)
    if wrong:
        problems.append(f"{', '.join(wrong)}, not the levels of {case.name}")
    far = [f"{node} held {error * 1e3:+.2f} mV from its clocked value" for node, error in errors.items()
           if not abs(error) <= limit]
    if far:
        problems.append(f"{', '.join(far)} (limit {limit * 1e3:g} mV)")
    if problems:
        raise HoldError(f"{case.name}: {'; '.join(problems)}")
    return held, max(abs(error) for error in errors.values())


# record: common modes and saturation margins

# each role by its device type, gate net and the two nets of its channel, in rampf_opamp's own names
ROLES = {
    "tail": ("pmos", "ibias", {"vdd", "tsc"}),
    "tail_cascode": ("pmos", "ibias", {"tsc", "ts"}),
    "pair_a": ("pmos", "gp", {"ts", "d1a"}),
    "pair_b": ("pmos", "gn", {"ts", "d1b"}),
    "load_a": ("nmos", "cm1", {"d1a", "vss"}),
    "load_b": ("nmos", "cm1", {"d1b", "vss"}),
    "output_p": ("nmos", "g6p", {"outp", "vss"}),
    "output_n": ("nmos", "g6n", {"outn", "vss"}),
    "output_load_p": ("pmos", "cmo", {"outp", "vdd"}),
    "output_load_n": ("pmos", "cmo", {"outn", "vdd"}),
}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def subcircuit_lines(netlist, cell="rampf_opamp"):
    """The element lines of one subcircuit, continuation lines joined."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise HoldError(f"{path}: no such netlist")
    try:
        logical = charge.logical_lines(path.read_text())
    except charge.NetlistError as error:
        raise HoldError(f"{path}: {error}") from None
    lines, inside = [], False
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, lines = True, []
        elif inside and words[0].lower().startswith(".ends"):
            return lines
        elif inside:
            lines.append(line)
    raise HoldError(f"{path}: no complete subcircuit {cell}")


def role_devices(netlist):
    """{role: [device names]} of rampf_opamp, found by their terminals, so that drain and source may be swapped."""
    found = {role: [] for role in ROLES}
    for line in subcircuit_lines(netlist):
        words = line.lower().split()
        kind = next((k for k, word in enumerate(words) if word in KINDS), None)
        if not words[0].startswith("x") or kind is None:
            continue
        if kind != 5:
            raise HoldError(f"{netlist}: {words[0]} has {kind - 1} terminals, not four")
        drain, gate, source = words[1:4]
        for role, (device, gate_net, channel) in ROLES.items():
            if KINDS[words[kind]] == device and gate == gate_net and {drain, source} == channel:
                found[role].append((words[0], words[kind]))
    missing = [role for role, devices in found.items() if not devices]
    if missing:
        raise HoldError(f"{netlist}: rampf_opamp has no device for {', '.join(missing)}")
    return found


def read_listing(path, parameter="vsat"):
    """{device column: value} of one parameter in ngspice's show listing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: no such device listing")
    values, columns = {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            columns = words[1:]
        elif words[0] == parameter and columns is not None:
            if len(words) - 1 != len(columns):
                raise HoldError(f"{path}: {len(words) - 1} values of {parameter} under {len(columns)} devices")
            for column, word in zip(columns, words[1:]):
                try:
                    values[column] = float(word)
                except ValueError:
                    values[column] = math.nan
    if not values:
        raise HoldError(f"{path}: no {parameter} in the listing")
    return values


def device_value(listing, instance, device, model):
    """A device's entry in a show listing, whose columns cut long names short."""
    prefix = f"n.{instance}.{device}."
    full = prefix + f"n{model}"
    found = [column for column in listing if len(column) > len(prefix) and full.startswith(column)]
    if len(found) != 1:
        raise HoldError(f"{len(found)} columns of the device listing match {full}")
    value = listing[found[0]]
    if not math.isfinite(value):
        raise HoldError(f"{full} has no finite value in the device listing")
    return value


def margins(listing, roles, instance):
    """Saturation margin (vds less vdss, as psp103 gives it) of each role, the worst of its devices."""
    return {role: min(device_value(listing, instance, device, model) for device, model in devices)
            for role, devices in roles.items()}


def record(folder, case, label, amplifiers, held, netlist):
    """Lines 'name = number' of each op-amp's common modes against vcm and its devices' saturation margins."""
    folder = pathlib.Path(folder)
    roles = role_devices(netlist)
    listing = read_listing(folder / case.files[1])
    vcm = held["v(vcm)"]
    lines = []
    for amp in amplifiers:
        incm = np.mean([held[f"v({node})"] for node in amp.inputs]) - vcm
        outcm = np.mean([held[f"v({node})"] for node in amp.outputs]) - vcm
        lines.append(f"{amp.name}_{label}_incm_mv = {incm * 1e3:.3f}")
        lines.append(f"{amp.name}_{label}_outcm_mv = {outcm * 1e3:.3f}")
        for role, margin in margins(listing, roles, amp.instance).items():
            lines.append(f"{amp.name}_{label}_{role}_margin_mv = {margin * 1e3:.1f}")
    return lines
