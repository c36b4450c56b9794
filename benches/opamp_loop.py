"""Figures of opamp_loop from the raw files its deck leaves in the run folder."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from rampf import holds, loop  # noqa: E402

STATES = {"p1c1": "phi1_chop1", "p2c1": "phi2_chop1", "p1c2": "phi1_chop2", "p2c2": "phi2_chop2"}
# the deck runs the replica servo in these states only
SERVO_STATES = ("p1c1", "p2c1")
# sample instants, counted back from the end of the lead-in
BEFORE_END = {"p1c1": 0.75e-6, "p2c1": 0.5e-6, "p1c2": 0.25e-6, "p2c2": 0.0}
AMPLIFIERS = [holds.OpAmp(f"a{amp}", f"xa{amp}", (f"sump{amp}", f"sumn{amp}"), (f"ap{amp}", f"an{amp}"))
              for amp in (1, 2, 3)]


def main(folder):
    # a case whose hold or frozen state is wrong gives no figures for any of its op-amps
    faithful = []
    for tag, state in STATES.items():
        case = holds.Case(tag, BEFORE_END[tag])
        try:
            held, worst = holds.check(folder, case, AMPLIFIERS)
        except holds.HoldError as error:
            print(f"{state}: no figures, {error}")
            continue
        faithful.append(tag)
        print(f"{state}_hold_error_mv = {worst * 1e3:.4f}")
        for line in holds.record(folder, case, state, AMPLIFIERS, held, os.path.join(folder, "cells.spice")):
            print(line)

    cases = {}
    for amp in (1, 2, 3):
        for tag in faithful:
            name = f"a{amp}_{STATES[tag]}"
            try:
                cases[name] = loop.analyse_case(folder, amp, tag, servo=tag in SERVO_STATES)
            except loop.LoopError as error:
                print(f"{name}: no figures, {error}")
    for name, figures in cases.items():
        print(f"{name}_gate_v = {figures['gate_v']:.4f}")
        print(f"{name}_dc_gain_db = {figures['dc_gain_db']:.2f}")
        print(f"{name}_gbw_mhz = {figures['gbw_mhz']:.2f}")
        print(f"{name}_pm_deg = {figures['pm_deg']:.2f}")
        print(f"{name}_crossover_mhz = {figures['crossover_mhz']:.2f}")
        for loop_name in ("cmo", "cm1", "servo"):
            if f"{loop_name}_pm_deg" not in figures:
                continue
            if figures[f"{loop_name}_pm_deg"] is None:
                print(f"{name} {loop_name}: no margin, {figures[f'{loop_name}_error']}")
            else:
                print(f"{name}_{loop_name}_pm_deg = {figures[f'{loop_name}_pm_deg']:.2f}")

    # worst cases only when every case gave figures
    if len(cases) != 3 * len(STATES):
        print(f"worst cases not printed, {3 * len(STATES) - len(cases)} of {3 * len(STATES)} cases missing")
        return 0
    pick = {
        "dc_gain_db": {name: f["dc_gain_db"] for name, f in cases.items()},
        "phase_margin_deg": {name: f["pm_deg"] for name, f in cases.items()},
        "cm_phase_margin_deg": {f"{name} {loop_name}": f[f"{loop_name}_pm_deg"]
                                for name, f in cases.items() for loop_name in ("cmo", "cm1")},
        "gbw_mhz": {name: f["gbw_mhz"] for name, f in cases.items()},
        "servo_pm_deg": {name: f["servo_pm_deg"] for name, f in cases.items() if "servo_pm_deg" in f},
        "gate_level_v": {name: f["gate_v"] for name, f in cases.items()},
    }
    for figure, values in pick.items():
        if any(value is None for value in values.values()):
            print(f"{figure} not printed, a loop gave no margin")
            continue
        where, value = loop.worst(values)
        print(f"{figure} = {value:.3f}")
        print(f"worst {figure} at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
