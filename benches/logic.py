"""Icarus testbench of the sequencer RTL clocking the real-number model."""
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, os.getcwd())
from rampf import icarus, model, transfer  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rampf_sequencer.sv", ROOT / "model" / "rampf_model.sv", ROOT / "rtl" / "tb_rampf.sv"]
TIMEOUT_S = 300

LEVEL_V = 0.2

# A 1% error in the sample rate moves the gain at 100 kHz against 20 kHz by 0.054 dB
# (rampf.transfer on the netlist's capacitors), so 0.05 dB catches it and stays ten
# times inside the specification's window. The model with ideal op-amps follows the
# same transfer function to a few thousandths of a dB.
TOLERANCE_DB = 0.05

# Every op-amp gets an offset whose sign follows chop1. A stuck chopper leaves about
# 8 mV at the output, a chopper that toggles once a period leaves none.
OFFSET_V = 2e-3
OFFSET_LIMIT_V = 0.2e-3

FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)


class LogicError(Exception):
    pass


def expected(capacitors):
    def response(freq):
        return transfer.response(freq, capacitors)

    dc_db = 20 * math.log10(abs(response(0.0)))
    relative_db = float(transfer.relative_db(response, transfer.CORNER_HZ))
    return dc_db, relative_db


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    capacitors = model.netlist_capacitors()
    chopped = model.Amplifier(offset1=OFFSET_V, offset2=-OFFSET_V)
    parameter_path = folder / "logic_parameters.txt"
    model.write_parameters(parameter_path, model.parameters(capacitors, amplifiers=(chopped,) * 3))
    dc_db, relative_db = expected(capacitors)

    plusargs = [f"+rampf_params={parameter_path}", f"+dc_gain_db={dc_db!r}", f"+relative_db={relative_db!r}",
                f"+tolerance_db={TOLERANCE_DB!r}", f"+offset_limit={OFFSET_LIMIT_V!r}", f"+level={LEVEL_V!r}"]
    results = icarus.run(SOURCES, folder / "tb_rampf.vvp", plusargs, cwd=folder, timeout=TIMEOUT_S)
    for result in results:
        print(result.stdout, end="")
    done = results[-1]

    counts = FAILURES.findall(done.stdout)
    if len(counts) != 1 or "$finish called" not in done.stdout + done.stderr:
        raise LogicError("the testbench ended without exactly one failure count")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, icarus.IcarusError, model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
