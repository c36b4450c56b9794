"""The clock generator's intervals, chopper overlaps and phase order against their budgets.

Run as ``python3 -m rampf.generator_check FOLDER`` on the clockgen bench folder of a
``signoff sim`` run (FOLDER/CORNER/run.log and post.log for tt, slow and fast).
"""
import math
import pathlib
import re
import sys

CORNERS = ("tt", "slow", "fast")

# figure, least, greatest; the deck prints the worst of seven sample periods
BUDGETS = (
    ("phi1_to_phi1d_ns", 1.0, None),
    ("phi2_to_phi2d_ns", 1.0, None),
    ("phi1d_to_phi2_ns", 2.0, None),
    ("phi2d_to_phi1_ns", 2.0, None),
    ("dead_12_ns", None, 25.0),
    ("dead_21_ns", None, 25.0),
    ("overlap_sc_min_ns", 0.3, None),
    ("overlap_sc_max_ns", None, 5.0),
    ("overlap_cs_min_ns", 0.3, None),
    ("overlap_cs_max_ns", None, 5.0),
    ("overlap_b_min_ns", 0.3, None),
    ("overlap_diff_ns", None, 0.2),
    ("chop_after_phi2d_ns", 0.0, None),
    ("chop_before_phi1_ns", 0.0, None),
    ("order_ok", 1, 1),
    ("reset_ok", 1, 1),
    ("order_half_periods", 8, None),
    ("order_mismatches", 0, 0),
)

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class GeneratorError(Exception):
    pass


def read_figures(folder):
    """The budgeted figures that the deck (run.log) and its post script (post.log) print."""
    folder = pathlib.Path(folder)
    wanted = {name for name, _, _ in BUDGETS}
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise GeneratorError(f"{path}: no such log")
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match or match.group(1) not in wanted:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise GeneratorError(f"{path}: {name} reads {text!r}, not a number") from None
            if not math.isfinite(value):
                raise GeneratorError(f"{path}: {name} is {text}")
            if name in found:
                raise GeneratorError(f"{path}: {name} is printed twice")
            found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise GeneratorError(f"{folder}: no figure for {', '.join(missing)}")
    return found


def judge(figures):
    """(figure, value, budget text, met) for every budget."""
    verdicts = []
    for name, least, greatest in BUDGETS:
        value = figures[name]
        met = (least is None or value >= least) and (greatest is None or value <= greatest)
        if least is not None and least == greatest:
            budget = f"= {least:g}"
        elif greatest is None:
            budget = f">= {least:g}"
        elif least is None:
            budget = f"<= {greatest:g}"
        else:
            budget = f"{least:g} to {greatest:g}"
        verdicts.append((name, value, budget, met))
    return verdicts


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m rampf.generator_check FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0])
    misses = 0
    for corner in CORNERS:
        try:
            verdicts = judge(read_figures(folder / corner))
        except GeneratorError as error:
            print(f"{corner}: {error}")
            misses += 1
            continue
        for name, value, budget, met in verdicts:
            print(f"{corner:5} {name:22} {value:10.4g}  {budget:12} {'met' if met else 'MISSED'}")
            misses += not met
    if misses:
        print(f"generator check failed: {misses} budgets missed or not read")
        return 1
    print(f"generator check passed: {len(BUDGETS)} budgets at {', '.join(CORNERS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
