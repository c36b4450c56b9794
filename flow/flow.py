"""Runs the sequencer through the stock flow and prints its routing and timing figures."""
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "rampf_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")
AGREEMENT_NS = 0.01

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def folders(work):
    tail = pathlib.Path(PLATFORM) / DESIGN / "base"
    return {name: pathlib.Path(work) / name / tail for name in ("reports", "logs", "results")}


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def sections(text):
    """Report sections by title, as report_metrics writes them."""
    found = {}
    lines = text.splitlines()
    for index in range(len(lines) - 2):
        if lines[index].startswith("=====") and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            for line in lines[index + 3:]:
                if line.startswith("====="):
                    break
                body.append(line)
            found[title] = body
    return found


def slacks(lines, where):
    values = []
    for line in lines:
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"{where}: unparsed slack line '{line.strip()}'")
            values.append(float(match.group(1)))
    return values


def timing(report_path, metrics_path):
    """Worst setup and hold slack over every corner in the final report, checked against the flow's metrics."""
    text = read(report_path)
    for corner in CORNERS:
        if f"Corner: {corner}" not in text:
            raise FlowError(f"{report_path}: no path or power at the {corner} corner")
    found = sections(text)

    setup, hold = [], []
    for title, body in found.items():
        if title.startswith("finish report_checks -path_delay max"):
            setup += slacks(body, report_path)
        elif title.startswith("finish report_checks -path_delay min"):
            hold += slacks(body, report_path)
        elif title == "finish report_worst_slack":
            worst = [WORST.match(line) for line in body if line.strip()]
            if len(worst) != 1 or worst[0] is None:
                raise FlowError(f"{report_path}: unparsed worst slack '{' '.join(body).strip()}'")
            setup.append(float(worst[0].group(1)))
    if not setup or not hold:
        raise FlowError(f"{report_path}: {len(setup)} setup and {len(hold)} hold slacks")

    metrics = json.loads(read(metrics_path))
    for name, value in (("finish__timing__setup__ws", min(setup)), ("finish__timing__hold__ws", min(hold))):
        if name not in metrics:
            raise FlowError(f"{metrics_path}: no {name}")
        if abs(float(metrics[name]) - value) > AGREEMENT_NS:
            raise FlowError(f"{name} is {metrics[name]} in {metrics_path} against {value} in {report_path}")
    return min(setup), min(hold)


def route_violations(drc_path, log_path):
    """Violations in the detailed router's report, checked against its own last count."""
    text = read(drc_path)
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and count == 0:
        raise FlowError(f"{drc_path}: holds text but no violation could be read")
    logged = ROUTE_COUNT.findall(read(log_path))
    if not logged:
        raise FlowError(f"{log_path}: no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"{drc_path} lists {count} violations, {log_path} counts {logged[-1]}")
    return count


def derated(sdc_path):
    text = read(sdc_path)
    for line in DERATES:
        if not re.search(re.escape(line) + r"0*\s*$", text, re.MULTILINE):
            raise FlowError(f"{sdc_path}: no '{line}'")


def run(work):
    work = pathlib.Path(work)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


def main(argv):
    if len(argv) > 2:
        raise FlowError("usage: flow.py [WORK_FOLDER]")
    work = pathlib.Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    run(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    paths = folders(work)
    derated(paths["results"] / "6_final.sdc")
    violations = route_violations(paths["reports"] / "5_route_drc.rpt", paths["logs"] / "5_2_route.log")
    setup, hold = timing(paths["reports"] / "6_finish.rpt", paths["logs"] / "6_report.json")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
