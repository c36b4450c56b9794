"""Command bench of the model: op-amp figures and the transistor filter at this corner, then the Verilator model."""
import dataclasses
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from rampf import filterrun, loop, measure, model  # noqa: E402

ROOT = model.ROOT
OPAMP_DECK = ROOT / "benches/model_opamps.sp"
NETWORK_DECK = ROOT / "benches/model_networks.sp"
HOLD_DECK = ROOT / "benches/model_hold.sp"
TONE_DECK = ROOT / "benches/filter_tone.sp"

# The first 20 us of filter_tone hold its 100 kHz tone. One period from start-up plus 5 us
# ends inside them while start-up keeps to its 5 us budget, and the bench fails beyond that.
FILTER_STOP = "20u"
FILTER_END = 20e-6
SETTLE = 5e-6
TONE_HZ = 1e5
AMPLITUDE = 0.25
PERIOD = int(model.FS / TONE_HZ)
PHASES = ("v(xfilt.phi1)", "v(xfilt.phi2)")
READ_LEAD = 10e-9


class Clock:
    """CPU seconds of this process and its children, part by part."""

    def __init__(self):
        self.parts = {}
        self.last = 0.0

    @staticmethod
    def _now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self._now()
        self.parts[name] = now - self.last
        self.last = now


def phase_length(run, name, vdd):
    """Mean time that a phase stays above vdd/2 over the tone window."""
    wave = run.vectors[name]
    rises = measure.crossings(run.time, wave, vdd / 2, rising=True)
    falls = measure.crossings(run.time, wave, vdd / 2, rising=False)
    rises = rises[rises > run.startup]
    lengths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(lengths) < 4:
        raise model.ModelError(f"{name}: {len(lengths)} whole phases after start-up")
    return float(np.mean(lengths))


def sample_instants(run, window, vdd):
    """The fall of phi1 before each fall of phi1d in window.

    The next stage's top plate leaves A3's output as phi1 falls, which fixes its sample.
    Its own tgate opens at the fall of phi1d and puts a charge that follows the signal
    onto A3's output, which no stage samples (about 1% of the output, 0.09 dB).
    """
    ends = measure.crossings(run.time, run.vectors[PHASES[0]], vdd / 2, rising=False)
    instants = []
    for instant in window:
        before = ends[ends < instant]
        if not len(before) or instant - before[-1] > READ_LEAD:
            raise model.ModelError(f"phi1 does not fall within {READ_LEAD * 1e9:.0f} ns before phi1d at "
                                   f"{instant * 1e6:.3f} us")
        instants.append(before[-1])
    return np.array(instants)


def transistor_gain(folder, vdd):
    """Absolute gain at 100 kHz over one period from start-up + 5 us, and the phase lengths."""
    run = filterrun.read(folder / "filter.raw", vdd, PHASES, final_period=1 / TONE_HZ)
    if not run.settled:
        raise model.ModelError(f"the filter's common modes never settled in {FILTER_STOP}s")
    window = run.window(run.startup + SETTLE, PERIOD, end=FILTER_END)
    output = run.output(sample_instants(run, window, vdd))
    gain = measure.tone(output, model.FS, TONE_HZ)[0] / AMPLITUDE
    return gain, run.startup, [phase_length(run, name, vdd) for name in PHASES]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    clock = Clock()
    clock.lap("start")

    # op-amps, frozen in phi2 with chop1 high and with chop2 high, each from its own clocked phase
    deck = folder / "model_opamps.sp"
    deck.write_text(model.deck_text(OPAMP_DECK, header, netlist))
    model.run_ngspice(deck, folder / "model_opamps.log")
    amplifiers = model.read_amplifiers(folder)
    clock.lap("opamps")

    # networks in frozen switch states, for the effective capacitors
    deck = folder / "model_networks.sp"
    deck.write_text(model.deck_text(NETWORK_DECK, header, netlist))
    model.run_ngspice(deck, folder / "model_networks.log")
    capacitors = model.read_networks(folder)
    clock.lap("networks")

    # step through the sections, for each op-amp's change over a hold with its chopper turn
    deck = folder / "model_hold.sp"
    deck.write_text(model.deck_text(HOLD_DECK, header, netlist))
    log = model.run_ngspice(deck, folder / "model_hold.log")
    if "transient op" in log.lower():
        raise model.ModelError("the step run's reset point converged only as a transient, so the generator may start "
                               f"from an unknown state, see {folder / 'model_hold.log'}")
    holds = model.hold_gains(folder / "hold.raw", vdd)
    amplifiers = [dataclasses.replace(amplifier, hold=hold) for amplifier, hold in zip(amplifiers, holds)]
    clock.lap("hold")

    # transistor filter, 100 kHz tone
    deck = folder / "filter.sp"
    text = model.deck_text(TONE_DECK, header, netlist, tran_stop=FILTER_STOP)
    deck.write_text(text.replace("tone.raw", "filter.raw")
                    .replace("v(xfilt.phi1d)", "v(xfilt.phi1d) " + " ".join(PHASES)))
    model.run_ngspice(deck, folder / "filter.log")
    gain_transistor, startup, phases = transistor_gain(folder, vdd)
    clock.lap("filter")

    # model, built here since benches share no results
    binary = model.build(folder / "verilator")
    clock.lap("compile")

    ideal_path = folder / "ideal.params"
    measured_path = folder / "measured.params"
    unheld_path = folder / "unheld.params"
    model.write_parameters(ideal_path, model.parameters(capacitors, phase=min(phases)))
    measured = model.parameters(capacitors, amplifiers, phase=min(phases))
    measured["phase1"], measured["phase2"] = phases
    model.write_parameters(measured_path, measured)
    model.write_parameters(unheld_path, dict(measured, a1_hold=0.0, a2_hold=0.0, a3_hold=0.0))

    settle = 10 * PERIOD
    gain_ideal = abs(model.tone_gain(binary, ideal_path, folder, TONE_HZ, AMPLITUDE, PERIOD, settle)[0])
    gain_model = abs(model.tone_gain(binary, measured_path, folder, TONE_HZ, AMPLITUDE, PERIOD, settle)[0])
    gain_unheld = abs(model.tone_gain(binary, unheld_path, folder, TONE_HZ, AMPLITUDE, PERIOD, settle)[0])
    response = model.impulse_response(binary, measured_path, folder)
    clock.lap("model")

    for amp, amplifier in enumerate(amplifiers, start=1):
        print(f"a{amp}_a0_db = {20 * np.log10(amplifier.a0):.3f}")
        print(f"a{amp}_gbw_mhz = {amplifier.gbw / 1e6:.3f}")
        print(f"a{amp}_offset_mv = {(amplifier.offset1 + amplifier.offset2) / 2 * 1e3:.4g}")
        print(f"a{amp}_offset_chop1_mv = {amplifier.offset1 * 1e3:.4g}")
        print(f"a{amp}_offset_chop2_mv = {amplifier.offset2 * 1e3:.4g}")
        print(f"a{amp}_hold_pct = {amplifier.hold * 100:.4f}")
    for name in model.CAPACITORS:
        print(f"{name}_units = {capacitors[name]:.5f}")
    print(f"phase1_ns = {phases[0] * 1e9:.2f}")
    print(f"phase2_ns = {phases[1] * 1e9:.2f}")
    print(f"startup_us = {startup * 1e6:.3f}")
    print(f"gain100_ideal_db = {20 * np.log10(gain_ideal):.4f}")
    print(f"gain100_model_db = {20 * np.log10(gain_model):.4f}")
    print(f"gain100_model_no_hold_db = {20 * np.log10(gain_unheld):.4f}")
    print(f"gain100_transistor_db = {20 * np.log10(gain_transistor):.4f}")
    print(f"gain_error_db = {20 * np.log10(gain_model / gain_transistor):.4f}")
    print(f"gd_variation_us = {model.delay_variation_us(response):.4f}")
    print(f"atten_400k_db = {model.attenuation_db(response):.3f}")
    for part, seconds in clock.parts.items():
        print(f"cpu_{part}_s = {seconds:.2f}")
    print(f"cpu_total_s = {sum(clock.parts.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, loop.LoopError, measure.MeasureError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
