"""Charge equations of the switched-capacitor networks, read from their SPICE files.

Switches are ideal and close in their phase, op-amps hold both inputs at the
common-mode level, and every voltage is taken from that level. Each phase ends
with charge conserved on every summing node and floating node.
"""
import pathlib
import re
from dataclasses import dataclass, field

import numpy as np

from rampf import transfer

SWITCH_CELLS = ("rampf_tgate", "rampf_refswitch")
PHASE_OF = {"phi1": 1, "phi1d": 1, "phi2": 2, "phi2d": 2}
GROUNDS = ("vcm", "vss", "vdd", "0")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    capacitors: list = field(default_factory=list)
    switches: list = field(default_factory=list)


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a network file: cap_cmim, plain capacitors and the two switch cells."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(tokens[1], tokens[2:])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        elif keyword.startswith("c"):
            current.capacitors.append((tokens[1], tokens[2], _number(tokens[3])))
        elif keyword.startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            cell = nodes.pop()
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if cell == "cap_cmim":
                width = _number(parameters["w"]) * 1e6
                length = _number(parameters["l"]) * 1e6
                current.capacitors.append((nodes[0], nodes[1], transfer.cmim_capacitance(width, length)))
            elif cell in SWITCH_CELLS:
                if nodes[2] not in PHASE_OF:
                    raise NetlistError(f"switch {tokens[0]} is driven by {nodes[2]}, not a phase")
                current.switches.append((nodes[0], nodes[1], PHASE_OF[nodes[2]]))
            else:
                raise NetlistError(f"unexpected cell {cell} in {tokens[0]}")
        else:
            raise NetlistError(f"unexpected element {tokens[0]}")
    return subcircuits


def read(path):
    return parse(pathlib.Path(path).read_text())


class Circuit:
    """Flattened capacitors and switches with ideal op-amps."""

    def __init__(self):
        self.capacitors = []
        self.switches = []
        self.amplifiers = []

    def add(self, subcircuit, connections, prefix):
        missing = set(subcircuit.ports) - set(connections)
        if missing:
            raise NetlistError(f"{subcircuit.name}: unconnected ports {sorted(missing)}")

        def node(name):
            return connections[name] if name in connections else f"{prefix}.{name}"

        for plus, minus, value in subcircuit.capacitors:
            self.capacitors.append((node(plus), node(minus), value))
        for a, b, phase in subcircuit.switches:
            self.switches.append((node(a), node(b), phase))

    def amplifier(self, inp, inn, outp, outn):
        self.amplifiers.append((inp, inn, outp, outn))


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


class ChargeModel:
    """Phase-by-phase charge solution; inputs maps a node to its share of the input (+0.5 or -0.5)."""

    def __init__(self, circuit, inputs):
        self.circuit = circuit
        self.inputs = dict(inputs)
        self.capacitance = np.array([value for _, _, value in circuit.capacitors])
        self.phases = {phase: self._topology(phase) for phase in (1, 2)}

    def _topology(self, phase):
        union = _Union()
        nodes = {n for plus, minus, _ in self.circuit.capacitors for n in (plus, minus)}
        nodes |= {n for amp in self.circuit.amplifiers for n in amp}
        nodes |= {n for a, b, _ in self.circuit.switches for n in (a, b)}
        for node in nodes:
            union.find(node)
        for a, b, switch_phase in self.circuit.switches:
            if switch_phase == phase:
                union.join(a, b)

        groups = {}
        for node in nodes:
            groups.setdefault(union.find(node), []).append(node)

        summing = {n for amp in self.circuit.amplifiers for n in amp[:2]}
        outputs = {n for amp in self.circuit.amplifiers for n in amp[2:]}
        known = {}
        unknowns = []
        conserved = []
        for root, members in groups.items():
            sources = [n for n in members if n in GROUNDS or n in self.inputs]
            kinds = bool(sources) + any(n in summing for n in members) + any(n in outputs for n in members)
            if kinds > 1 or len({self.inputs.get(n, 0.0) for n in sources}) > 1:
                raise NetlistError(f"phase {phase} shorts {sorted(members)}")
            if sources:
                known[root] = self.inputs.get(sources[0], 0.0)
            elif any(n in summing for n in members):
                known[root] = 0.0
                conserved.append(root)
            elif any(n in outputs for n in members):
                unknowns.append(root)
            else:
                unknowns.append(root)
                conserved.append(root)
        if len(unknowns) != len(conserved):
            raise NetlistError(f"phase {phase}: {len(unknowns)} unknown voltages against {len(conserved)} charge equations")

        plus_root = [union.find(plus) for plus, _, _ in self.circuit.capacitors]
        minus_root = [union.find(minus) for _, minus, _ in self.circuit.capacitors]
        index = {root: i for i, root in enumerate(unknowns)}
        row = {root: i for i, root in enumerate(conserved)}
        size = len(unknowns)
        matrix = np.zeros((size, size))
        for k, value in enumerate(self.capacitance):
            for mine, other in ((plus_root[k], minus_root[k]), (minus_root[k], plus_root[k])):
                if mine not in row:
                    continue
                if mine in index:
                    matrix[row[mine], index[mine]] += value
                if other in index:
                    matrix[row[mine], index[other]] -= value
        return {
            "root": {node: union.find(node) for node in nodes}, "known": known, "index": index, "row": row,
            "plus": plus_root, "minus": minus_root,
            "inverse": np.linalg.inv(matrix) if size else np.zeros((0, 0)),
        }

    def _step(self, topology, charge, value):
        """New plate charges (plus side) after one phase, with the input at value."""
        known = {root: share * value for root, share in topology["known"].items()}
        rhs = np.zeros(len(topology["row"]))
        for k, value_k in enumerate(self.capacitance):
            for mine, other, sign in ((topology["plus"][k], topology["minus"][k], 1),
                                      (topology["minus"][k], topology["plus"][k], -1)):
                if mine not in topology["row"]:
                    continue
                rhs[topology["row"][mine]] += sign * charge[k]
                if mine in known:
                    rhs[topology["row"][mine]] -= value_k * known[mine]
                if other in known:
                    rhs[topology["row"][mine]] += value_k * known[other]
        solution = topology["inverse"] @ rhs
        voltage = dict(known)
        voltage.update({root: solution[i] for root, i in topology["index"].items()})
        plus = np.array([voltage[root] for root in topology["plus"]])
        minus = np.array([voltage[root] for root in topology["minus"]])
        return self.capacitance * (plus - minus), voltage

    def run(self, samples, probes):
        """Voltages of the probe nodes at the end of each phi1 (read instants) and each phi2.

        samples holds the differential input at each phi1d falling edge.
        """
        charge = np.zeros(len(self.capacitance))
        ends = {1: {p: [] for p in probes}, 2: {p: [] for p in probes}}
        for value in samples:
            for phase in (1, 2):
                topology = self.phases[phase]
                charge, voltage = self._step(topology, charge, value)
                for probe in probes:
                    ends[phase][probe].append(voltage.get(topology["root"][probe], np.nan))
        return ({p: np.array(v) for p, v in ends[1].items()},
                {p: np.array(v) for p, v in ends[2].items()})


def filter_circuit(folder="spice"):
    """Both networks in cascade with their summing-node wires and ideal op-amps, named as in rampf_filter."""
    folder = pathlib.Path(folder)
    integrator = read(folder / "rampf_integrator_network.spice")["rampf_integrator_network"]
    biquad = read(folder / "rampf_biquad_network.spice")["rampf_biquad_network"]
    wire = read(folder / "rampf_summing_wire.spice")["rampf_summing_wire"]
    circuit = Circuit()
    common = {name: name for name in ("vcm", "phi1", "phi1_b", "phi1d", "phi1d_b",
                                      "phi2", "phi2_b", "phi2d", "phi2d_b", "vdd", "vss")}
    circuit.add(integrator, dict(common, inp="inp", inn="inn", sump="sum1p", sumn="sum1n",
                                 outp="v1p", outn="v1n"), "xsec1")
    circuit.add(biquad, dict(common, inp="v1p", inn="v1n", sum2p="sum2p", sum2n="sum2n", out2p="v2p",
                             out2n="v2n", sum3p="sum3p", sum3n="sum3n", out3p="outp", out3n="outn"), "xsec2")
    for amp in (1, 2, 3):
        circuit.add(wire, dict(sump=f"sum{amp}p", sumn=f"sum{amp}n", vss="vss"), f"xwire{amp}")
    circuit.amplifier("sum1p", "sum1n", "v1p", "v1n")
    circuit.amplifier("sum2p", "sum2n", "v2p", "v2n")
    circuit.amplifier("sum3p", "sum3n", "outp", "outn")
    return ChargeModel(circuit, {"inp": 0.5, "inn": -0.5})
