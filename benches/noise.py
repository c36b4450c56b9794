"""Figures of the noise bench from the .noise listings its deck leaves in the run folder."""
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rampf import holds, network, noise, transfer  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
CHECKS = {"chkp": "rppd", "chkh": "rhigh"}
CHECK_LIMITS = (0.95, 1.05)

# frozen states of the two phases, their sample instants counted back from the end of the lead-in
CASES = {"phi1": holds.Case("p1c1", 0.25e-6), "phi2": holds.Case("p2c1", 0.0)}
AMPLIFIERS = [holds.OpAmp("a1", "xa1", ("sump1", "sumn1"), ("v1p", "v1n")),
              holds.OpAmp("a2", "xa2", ("sump2", "sumn2"), ("v2p", "v2n")),
              holds.OpAmp("a3", "xa3", ("sump3", "sumn3"), ("outp", "outn"))]


def deck_weights(path=DECK):
    for line in path.read_text().splitlines():
        if line.startswith(".param in1="):
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    raise noise.NoiseError(f"{path}: no .param line with the probe weights")


def check_weights(weights, folder):
    for side in "pn":
        netted = network.read_capacitors(folder, side)
        for name, units in netted.items():
            if name not in weights or abs(weights[name] - units) > 1e-3 * units:
                raise noise.NoiseError(f"probe weight {name}={weights.get(name)} in {DECK.name} "
                                       f"differs from the network's {units:.4f} units")


def read_pair(path):
    """onoise_total and inoise_total of a small check run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise noise.NoiseError(f"{path}: no such check listing")
    found = dict(re.findall(r"^(onoise_total|inoise_total)\s*=\s*(\S+)\s*$", path.read_text(), re.M))
    if set(found) != {"onoise_total", "inoise_total"}:
        raise noise.NoiseError(f"{path}: no onoise_total and inoise_total")
    return float(found["onoise_total"]), float(found["inoise_total"])


def kit_check(folder, probe, temperature_c):
    """Density at 10 kHz against 4kT|Z|, integrated noise against kT/C, and C from |Z| at 10 GHz."""
    kt = transfer.BOLTZMANN * (temperature_c + 273.15)
    out_low, in_low = read_pair(folder / f"noise_check_{probe}_low.txt")
    out_total, _ = read_pair(folder / f"noise_check_{probe}_total.txt")
    out_high, in_high = read_pair(folder / f"noise_check_{probe}_high.txt")
    nyquist = out_low * in_low / (4 * kt * 0.1e3)
    capacitance = in_high / (2 * math.pi * 10.05e9 * out_high)
    return nyquist, out_total ** 2 * capacitance / kt, capacitance


def main(folder, temperature_c):
    folder = pathlib.Path(folder)
    check_weights(deck_weights(), ROOT / "spice")

    # held operating points first, since every listing below was taken in them
    record = []
    for phase, case in CASES.items():
        try:
            held, worst = holds.check(folder, case, AMPLIFIERS)
        except holds.HoldError as error:
            print(f"noise: no figures, {error}")
            return 1
        record.append(f"{phase}_chop1_hold_error_mv = {worst * 1e3:.4f}")
        record += holds.record(folder, case, f"{phase}_chop1", AMPLIFIERS, held, folder / "cells.spice")
    print("\n".join(record))

    # kit devices before the terms, since a silent resistor would make every term read low
    checks = {}
    for probe, device in CHECKS.items():
        nyquist, ktc, capacitance = kit_check(folder, probe, temperature_c)
        checks[device] = (nyquist, ktc)
        print(f"noise_check_{device}_nyquist = {nyquist:.4f}")
        print(f"noise_check_{device}_ktc = {ktc:.4f}")
        print(f"noise_check_{device}_cmim_ff = {capacitance * 1e15:.2f}")

    unit = transfer.unit_capacitance()
    phases = {}
    for phase, probes in noise.PROBES.items():
        variances = {}
        for probe in probes:
            band = noise.read_listing(folder / f"noise_{phase}_{probe}_band.txt")
            point = noise.read_listing(folder / f"noise_{phase}_{probe}_point.txt")
            variances[probe] = noise.sampled_variance(band, point)
            total = sum(variances[probe].values())
            if probe == "vo":
                print(f"noise_{phase}_out_uvrms = {math.sqrt(total) * 1e6:.2f}")
            else:
                print(f"noise_{phase}_sum{probe[1]}_charge_ac = {math.sqrt(total) * unit * 1e18:.2f}")
        pairs = {}
        names = list(probes)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                band = noise.read_listing(folder / f"noise_{phase}_{first}{second}_band.txt")
                point = noise.read_listing(folder / f"noise_{phase}_{first}{second}_point.txt")
                pairs[(first, second)] = noise.sampled_variance(band, point)
        phases[phase] = noise.covariances(variances, pairs)

        frozen = noise.read_listing(folder / f"noise_{phase}_frozen.txt")
        print(f"noise_{phase}_frozen_uvrms = {math.sqrt(sum(frozen.values())) * 1e6:.2f}")
        for what in ("shot", "flicker"):
            share = sum(value for name, value in frozen.items() if noise.kind(name) == what)
            print(f"noise_{phase}_frozen_{what}_uvrms = {math.sqrt(share) * 1e6:.2f}")

    leakage = {}
    for probe, node in noise.LEAKAGE_PROBES.items():
        density = noise.leakage_density(noise.read_listing(folder / f"noise_leakage_{probe}.txt"))
        leakage[probe] = density
        print(f"noise_{node}_gate_current_pa = {noise.gate_current(density) * 1e12:.2f}")

    model = noise.filter_model(ROOT / "spice")
    freq = noise.band_grid()
    band_weights = noise.weights(noise.responses(model, freq), freq)
    result = noise.estimate(phases, leakage, band_weights)

    for name in noise.TERMS:
        for phase in ("phi1", "phi2"):
            if name != "leakage":
                print(f"noise_{name}_{phase}_uvrms = {math.sqrt(result[(name, phase)]) * 1e6:.2f}")
        print(f"noise_{name}_uvrms = {math.sqrt(sum(v for (n, _), v in result.items() if n == name)) * 1e6:.2f}")

    ideal = noise.estimate(noise.ideal_phases(network.read_capacitors(ROOT / "spice"), temperature_c), {},
                           band_weights)
    print(f"noise_ktc_ideal_uvrms = {math.sqrt(sum(ideal.values())) * 1e6:.2f}")
    print(f"noise_ktc_transfer_uvrms = {transfer.ktc_noise(temperature_c=temperature_c) * 1e6:.2f}")

    for device, values in checks.items():
        if not all(CHECK_LIMITS[0] <= value <= CHECK_LIMITS[1] for value in values):
            print(f"noise_uvrms not printed, the kit's {device} makes {values[0]:.3f} of its thermal noise "
                  f"and {values[1]:.3f} of kT/C")
            return 1
    print(f"noise_uvrms = {math.sqrt(sum(result.values())) * 1e6:.2f}")
    print("noise_uvrms is an estimate from frozen-phase .noise: sampled charges and output, white over "
          "0 to 1 MHz and carried through the charge equations, chopped flicker taken at 1 MHz")
    return 0


if __name__ == "__main__":
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise: SIGNOFF_TEMP is not set to a temperature")
        sys.exit(1)
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), temperature))
    except (noise.NoiseError, holds.HoldError, ValueError) as error:
        print(f"noise: {error}")
        sys.exit(1)
