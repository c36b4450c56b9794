"""Whole-filter runs: read instants and start-up from the common modes."""
from dataclasses import dataclass

import numpy as np

from rampf import measure

FS = 2e6
CM_BAND = 5e-3
RESET_END = 1e-6
OUTPUTS = (("v(xfilt.v1p)", "v(xfilt.v1n)"),
           ("v(xfilt.xsec2.v2p)", "v(xfilt.xsec2.v2n)"),
           ("v(outp)", "v(outn)"))
PHASE = "v(xfilt.phi1d)"
PROBES = [name for pair in OUTPUTS for name in pair] + [PHASE]


@dataclass
class FilterRun:
    time: np.ndarray
    vectors: dict
    instants: np.ndarray
    startup: float
    settled: bool

    def output(self, instants):
        """Differential output read at the given instants."""
        return measure.sample_at(self.time, self.vectors["v(outp)"] - self.vectors["v(outn)"], instants)

    def window(self, start, count, end=None):
        """count read instants from start, all before end (default: the end of the run)."""
        first = np.searchsorted(self.instants, start)
        window = self.instants[first:first + count]
        if len(window) < count or (end is not None and window[-1] >= end):
            raise measure.MeasureError(f"window of {count} samples from {start * 1e6:.2f} us runs past its end")
        return window

    def settled_window(self, band, count):
        """count read instants from the first whole chopper period after start-up from which
        every chopper-period mean stays within band of the mean of the run's last count samples."""
        if count % 2:
            raise measure.MeasureError(f"a window of {count} samples holds no whole chopper periods")
        instants = self.instants[self.instants > self.startup]
        instants = instants[len(instants) % 2:]
        if len(instants) < count:
            raise measure.MeasureError(f"{len(instants)} samples after start-up are fewer than the window's {count}")
        samples = self.output(instants)
        final = np.mean(samples[-count:])
        periods = samples.reshape(-1, 2).mean(axis=1)
        outside = np.nonzero(np.abs(periods - final) > band)[0]
        first = 0 if len(outside) == 0 else 2 * (outside[-1] + 1)
        window = instants[first:first + count]
        if len(window) < count:
            raise measure.MeasureError(f"the output settles to {band * 1e3:.2f} mV too late for a window of "
                                       f"{count} samples")
        return window


def read(path, vdd, extra=(), final_period=None):
    """Read a filter run at each fall of phi1d, which follows the next stage's sample at the fall of phi1.

    Each common mode's final value is its mean over final_period at the end of the run (one
    read instant unless given). A run that ends on a tone needs a whole period of the tone,
    because the common modes ripple with the signal.
    """
    time, vectors = measure.read_raw(path, PROBES + list(extra))
    instants = measure.crossings(time, vectors[PHASE], vdd / 2, rising=False)
    instants = instants[instants > RESET_END]
    if len(instants) < 2:
        raise measure.MeasureError(f"{path}: no phi1d edges after reset")

    common_modes = [measure.sample_at(time, (vectors[p] + vectors[n]) / 2, instants) for p, n in OUTPUTS]
    startup, settled = measure.startup_time(instants, common_modes, CM_BAND, final_period)
    return FilterRun(time, vectors, instants, startup, settled)
