"""Differential output offset of the filter_offset run."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from rampf import filterrun, measure  # noqa: E402

# the window opens once the output has settled to a tenth of the 2 mV offset limit
BAND = 0.2e-3
SAMPLES = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = filterrun.read(os.path.join(folder, "offset.raw"), vdd)
    if not run.settled:
        raise measure.MeasureError("a common mode never settled, so no offset window exists")

    window = run.settled_window(BAND, SAMPLES)
    print(f"offset_mv = {np.mean(run.output(window)) * 1e3:.4f}")
    print(f"offset_startup_us = {run.startup * 1e6:.3f}")
    print(f"offset_window_us = {window[0] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"filter_offset: {error}", file=sys.stderr)
        sys.exit(1)
