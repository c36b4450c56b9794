"""Output noise estimate from frozen-phase .noise runs.

Each run gives the noise of one sampled charge (or of the output) in one frozen
clock phase, split by noise generator. The sampled values are taken as white
over 0 to fs/2 and carried to the output by the charge equations of the networks.
"""
import math
import pathlib
import re

import numpy as np

from rampf import charge, transfer

ELECTRON = 1.602176634e-19

BAND = (1e3, 100e3)
SAMPLED_BAND = (1e6, 10e9)
POINT_HZ = (1e6, 1.01e6)
LEAKAGE_BAND = (1e3, 100e3)
PERIODS = 400

# charge on the switched plates of each summing node, differential, in units times volts;
# at the end of phi1 it joins the summing node, at the end of phi2 it leaves it
SUMMING = {"sum1": ("sum1p", "sum1n"), "sum2": ("sum2p", "sum2n"), "sum3": ("sum3p", "sum3n")}
PLATES = {"sum1": ("xsec1.xn", "xsec1.xp"), "sum2": ("xsec2.yn", "xsec2.yp"), "sum3": ("xsec2.wn", "xsec2.wp")}
PROBES = {
    "phi1": {"q1": (1, "plate", "sum1"), "q2": (1, "plate", "sum2"), "q3": (1, "plate", "sum3"),
             "vo": (1, "output", None)},
    "phi2": {"q1": (2, "leave", "sum1"), "q2": (2, "leave", "sum2"), "q3": (2, "leave", "sum3")},
}
LEAKAGE_PROBES = {"qs1": "sum1", "qs2": "sum2", "qs3": "sum3"}

TERMS = ("ktc", "opamp", "flicker", "bias", "leakage", "bench")


class NoiseError(Exception):
    pass


# ngspice listings

def read_listing(path):
    """Integrated output noise of every generator in a printed noise2 plot, in V^2."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise listing")
    values = {}
    total = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(r"onoise_total(?:_(.+?))?\s*=\s*(\S+)", line)
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot read {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {value} is no noise figure")
        if match.group(1) is None:
            total = value
        else:
            values[match.group(1)] = values.get(match.group(1), 0.0) + value ** 2
    if total is None or not values:
        raise NoiseError(f"{path}: no onoise_total listing")

    # Device totals are the names that other names extend with a generator. They are dropped,
    # since ngspice lists a wrong total for OSDI devices (the input-referred figure of one generator).
    stems = {name[:index] for name in values for index, letter in enumerate(name) if letter == "_"}
    generators = {name: value for name, value in values.items() if name not in stems}
    summed = sum(generators.values())
    if abs(summed - total ** 2) > 0.01 * total ** 2 + 1e-30:
        raise NoiseError(f"{path}: generators add up to {math.sqrt(summed):.4g} V, total is {total:.4g} V")
    return generators


def kind(generator):
    """flicker, shot or thermal, from the generator's name."""
    name = generator.lower()
    if "flicker" in name or "1/f" in name or "1overf" in name:
        return "flicker"
    if re.search(r"_(igs|igd|ibs|ibd)$", name) or "shot" in name:
        return "shot"
    return "thermal"


def block(generator):
    """Top-level instance that holds the generator: network, opamp, bias, source or bench."""
    top = re.sub(r"^[a-z]\.", "", generator.lower()).split(".")[0].split("_")[0]
    if re.fullmatch(r"xnet\d", top):
        return "network"
    if re.fullmatch(r"xa\d", top):
        return "opamp"
    if top == "xbias":
        return "bias"
    if top.startswith("rsrc"):
        return "source"
    return "bench"


def term(generator):
    where, what = block(generator), kind(generator)
    if where == "bias":
        return "bias"
    if what == "flicker":
        return "flicker"
    if what == "shot":
        return "leakage"
    if where in ("network", "source"):
        return "ktc"
    if where == "opamp":
        return "opamp"
    return "bench"


def sampled_variance(band, point):
    """Per-generator variance of a sampled value: the sampled band, and its density at the lower edge
    taken flat down to DC (white thermal noise, and flicker as left by the chopper there)."""
    width = POINT_HZ[1] - POINT_HZ[0]
    names = set(band) | set(point)
    return {name: band.get(name, 0.0) + point.get(name, 0.0) / width * SAMPLED_BAND[0] for name in names}


def covariances(variances, pairs):
    """Probe variances and, from the runs on sums of two probes, their covariances, per generator."""
    table = {(name, name): values for name, values in variances.items()}
    for (first, second), summed in pairs.items():
        names = set(summed) | set(variances[first]) | set(variances[second])
        table[(first, second)] = {
            name: (summed.get(name, 0.0) - variances[first].get(name, 0.0) - variances[second].get(name, 0.0)) / 2
            for name in names}
    return table


# charge equations

def filter_model(folder="spice"):
    return charge.filter_circuit(folder)


def _plate_vector(model, weights):
    vector = np.zeros(len(model.capacitance))
    for node, weight in weights.items():
        for k, (plus, minus, _) in enumerate(model.circuit.capacitors):
            if plus == node:
                vector[k] += weight
                break
            if minus == node:
                vector[k] -= weight
                break
        else:
            raise NoiseError(f"no capacitor on node {node}")
    return vector


def injection(kind_of_probe, node):
    """Charge put on each node per unit of a differential probe."""
    if kind_of_probe == "plate":
        negative, positive = PLATES[node]
        return {positive: 0.5, negative: -0.5}
    if kind_of_probe in ("leave", "stay"):
        positive, negative = SUMMING[node]
        sign = -1.0 if kind_of_probe == "leave" else 1.0
        # the charge that leaves with the plates of the n side comes off sumn
        return {negative: 0.5 * sign, positive: -0.5 * sign}
    raise NoiseError(f"unknown probe kind {kind_of_probe}")


def impulse_response(model, phase, weights, periods=PERIODS):
    """Differential output read at each phi1 end after a charge put on the nodes at the end of one phase."""
    unit = transfer.unit_capacitance()
    kick = _plate_vector(model, weights) * unit
    plates = np.zeros(len(model.capacitance))
    read = np.zeros(periods)
    for n in range(periods):
        for step in (1, 2):
            topology = model.phases[step]
            plates, voltage = model._step(topology, plates, 0.0)
            if step == 1:
                root = topology["root"]
                read[n] = voltage[root["outp"]] - voltage[root["outn"]]
            if n == 0 and step == phase:
                plates = plates + kick
    return read


def frequency_response(read, freq):
    inverse_z = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) * transfer.PERIOD)
    return np.polyval(np.asarray(read)[::-1], inverse_z)


def responses(model, freq):
    """Output per unit-capacitor volt of each probe in each phase, and per leakage probe."""
    table = {}
    for phase, probes in PROBES.items():
        for name, (step, kind_of_probe, node) in probes.items():
            if kind_of_probe == "output":
                table[(phase, name)] = np.ones(len(freq), dtype=complex)
            else:
                read = impulse_response(model, step, injection(kind_of_probe, node))
                table[(phase, name)] = frequency_response(read, freq)
    for name, node in LEAKAGE_PROBES.items():
        read = impulse_response(model, 2, injection("stay", node))
        table[("leakage", name)] = frequency_response(read, freq)
    return table


def band_grid(points=2000):
    return np.linspace(BAND[0], BAND[1], points)


def weights(table, freq):
    """Band power per sampled variance: the integral of (2/fs) Re(Ha Hb*) over the band, for every pair."""
    result = {}
    for (phase, first), first_response in table.items():
        for (other_phase, second), second_response in table.items():
            if other_phase != phase:
                continue
            product = (first_response * second_response.conj()).real * 2 / transfer.FS
            result[(phase, first, second)] = float(np.trapezoid(product, freq))
    return result


# estimate

def leakage_density(variances):
    """Charge per period, as one-sided density in (unit-capacitor volts)^2/Hz, from a frozen phi1 listing
    of an isolated summing node, where a leakage current integrates as 1/f^2."""
    low, high = LEAKAGE_BAND
    scale = (2 * math.pi * transfer.PERIOD) ** 2 / (1 / low - 1 / high)
    return {name: value * scale for name, value in variances.items() if kind(name) == "shot"}


def gate_current(density):
    """Gate current into one side's summing node behind a differential leakage density, from 2qI."""
    unit = transfer.unit_capacitance()
    return sum(density.values()) * unit ** 2 / transfer.PERIOD ** 2 / (2 * ELECTRON) / 2


def estimate(phases, leakage, band_weights):
    """Output variance in the band by term and phase.

    phases maps a phase to its covariance table from covariances(), leakage maps a leakage probe
    to its density from leakage_density(), band_weights comes from weights().
    """
    result = {(name, phase): 0.0 for name in TERMS for phase in list(phases) + ["leakage"]}
    for phase, table in phases.items():
        for (first, second), values in table.items():
            factor = band_weights[(phase, first, second)] * (1 if first == second else 2)
            for generator, value in values.items():
                result[(term(generator), phase)] += factor * value
    for probe, density in leakage.items():
        factor = band_weights[("leakage", probe, probe)] * transfer.FS / 2
        for generator, value in density.items():
            result[(term(generator), "leakage")] += factor * value
    return result


def ideal_phases(capacitors, temperature_c):
    """Covariance tables of a circuit whose only noise is kT/C on every switched capacitor."""
    kt = transfer.BOLTZMANN * (temperature_c + 273.15)
    unit = transfer.unit_capacitance()
    groups = {"q1": ("in1", "damp1"), "q2": ("in2", "fb2"), "q3": ("cpl3", "damp3")}
    tables = {}
    for phase in ("phi1", "phi2"):
        table = {}
        for probe, names in groups.items():
            units = sum(capacitors[name] for name in names)
            table[(probe, probe)] = {f"xnet1.ideal.{probe}_thermal": 2 * kt * units / unit}
        tables[phase] = table
    return tables
