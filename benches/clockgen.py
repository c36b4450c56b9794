"""Phase order of the clockgen run against the sequencer RTL."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampf import measure, sequence  # noqa: E402

# the deck's 2 MHz clock
PERIOD = 500e-9
MINIMUM_HALVES = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = measure.read_raw(os.path.join(folder, "clockgen.raw"), ["v(clk)", "v(rst_n)"]
                                   + [f"v({name})" for name in sequence.SIGNALS])

    releases = [t for t, level in sequence.edges(time, waves["v(rst_n)"], vdd) if level == 1]
    if not releases:
        raise sequence.SequenceError("rst_n is never released")
    halves = sequence.half_periods(sequence.edges(time, waves["v(clk)"], vdd), releases[0], PERIOD)
    if len(halves) < MINIMUM_HALVES:
        raise sequence.SequenceError(f"{len(halves)} half periods to compare, fewer than {MINIMUM_HALVES}")
    instants = np.array([(start + end) / 2 for start, end in halves])

    columns = [sequence.levels(time, waves[f"v({name})"], instants, vdd) for name in sequence.SIGNALS]
    transistor = ["".join(row) for row in zip(*columns)]
    stimulus = sequence.stimulus(time, waves["v(clk)"], waves["v(rst_n)"], instants, vdd)
    rtl = sequence.run_rtl(folder, stimulus, len(instants))

    for index in sequence.compare(transistor, rtl):
        print(f"order: half period at {instants[index] * 1e6:.3f} us, {' '.join(sequence.SIGNALS)}: "
              f"transistors {' '.join(transistor[index])}, RTL {' '.join(rtl[index])}")
    print(f"order_half_periods = {len(instants)}")
    print(f"order_mismatches = {len(sequence.compare(transistor, rtl))}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, sequence.SequenceError, KeyError, ValueError) as error:
        print(f"clockgen: {error}", file=sys.stderr)
        sys.exit(1)
