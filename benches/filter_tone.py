"""Gain, THD, power and start-up of the filter_tone run."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampf import filterrun, measure  # noqa: E402

FS = filterrun.FS
AMPLITUDE = 0.25
SUPPLY = "i(vsup)"

# the deck's tone plan: 100 kHz from t = 0, 20 kHz from SWITCH
SWITCH = 25e-6
SETTLE_HIGH = 5e-6
SETTLE_LOW = 10e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the common modes ripple by a few mV with the tone, so their final values are taken
    # over its last whole period
    run = filterrun.read(os.path.join(folder, "tone.raw"), vdd, [SUPPLY], final_period=1 / 2e4)
    if not run.settled:
        print("startup: a common mode never settled, so startup_us is the run length")
        print(f"startup_us = {run.time[-1] * 1e6:.3f}")
        raise measure.MeasureError("no tone window without a settled start-up")
    print(f"startup_us = {run.startup * 1e6:.3f}")

    # 100 kHz over one period before the switch
    high = run.output(run.window(run.startup + SETTLE_HIGH, int(FS / 1e5), end=SWITCH))
    gain_high = measure.tone(high, FS, 1e5)[0] / AMPLITUDE

    # 20 kHz over one period after 10 us of settling
    count = int(FS / 2e4)
    window = run.window(max(SWITCH, run.startup) + SETTLE_LOW, count)
    low = run.output(window)
    gain_low = measure.tone(low, FS, 2e4)[0] / AMPLITUDE
    power = -measure.window_mean(run.time, run.vectors[SUPPLY], window[0], 1 / FS, count) * vdd

    print(f"gain20_db = {20 * np.log10(gain_low):.4f}")
    print(f"gain100_db = {20 * np.log10(gain_high):.4f}")
    print(f"gain_rel_db = {20 * np.log10(gain_high / gain_low):.4f}")
    print(f"thd_db = {measure.thd_db(low, FS, 2e4):.2f}")
    print(f"chop_spur_db = {measure.spur_db(low, FS, 2e4, FS / 2):.2f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"filter_tone: {error}", file=sys.stderr)
        sys.exit(1)
