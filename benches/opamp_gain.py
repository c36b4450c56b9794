"""DC gain of A3 in its hold phase from the raw files of opamp_gain.sp, once its held operating point is checked."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from rampf import holds, loop  # noqa: E402

# phi1 with chop1, sampled at the end of the lead-in
CASE = holds.Case("p1c1", 0.0)
STATE = "phi1_chop1"
AMPLIFIERS = [holds.OpAmp("a1", "xa1", ("sump1", "sumn1"), ("v1p", "v1n")),
              holds.OpAmp("a2", "xa2", ("sump2", "sumn2"), ("v2p", "v2n")),
              holds.OpAmp("a3", "xa3", ("sump3", "sumn3"), ("ap3", "an3"))]


def dc_gain_db(path):
    """Gain from A3's inputs to its outputs at the lowest frequency of the ac run."""
    names = ["v(ap3)", "v(an3)", "v(sump3)", "v(sumn3)"]
    _, ac = loop.read_ac(path, names)
    gain = (ac["v(ap3)"] - ac["v(an3)"]) / (ac["v(sump3)"] - ac["v(sumn3)"])
    return float(20 * np.log10(abs(gain[0])))


def main(folder):
    folder = pathlib.Path(folder)
    try:
        held, worst = holds.check(folder, CASE, AMPLIFIERS)
    except holds.HoldError as error:
        print(f"{STATE}: no figures, {error}")
        return 1
    print(f"{STATE}_hold_error_mv = {worst * 1e3:.4f}")
    print("\n".join(holds.record(folder, CASE, STATE, AMPLIFIERS, held, folder / "cells.spice")))
    print(f"dc_gain_db = {dc_gain_db(folder / 'a3_p1c1_ac.raw'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
    except loop.LoopError as error:
        print(f"opamp_gain: {error}")
        sys.exit(1)
