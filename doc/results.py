"""The datasheet's results table, rendered as reStructuredText from a sign-off run folder.

Every limit, figure and status is signoff's own (spec/table.md, spec/values.csv and
report.json); this script only arranges them by corner.
"""
import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ResultsError(Exception):
    pass


# the run folder

def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]}
        # stretch rows have a figure but no judged item
        rows = [{"name": key[len("spec."):], "value": float(figure), "text": items.get(key[len("spec."):])}
                for key, figure in report["figures"].items() if key.startswith("spec.")]
        report["verdict"], report["name"], report["version"], report["inputs"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ResultsError(f"{path}: unreadable report ({type(error).__name__}: {error})") from error
    if not rows:
        raise ResultsError(f"{path}: no row figures")
    return report, rows


def read_table(folder):
    """signoff's own table: each row's description, limit, worst figure and status."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_COLUMNS or not set("".join(cells[1])) <= set("-: "):
        raise ResultsError(f"{path}: not a table with the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_COLUMNS):
            raise ResultsError(f"{path}: line {number} has {len(row)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    if not rows:
        raise ResultsError(f"{path}: no rows")
    return rows


def read_values(folder):
    """Figures by row and corner, in the order of the file."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames != VALUE_COLUMNS:
            raise ResultsError(f"{path}: columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: line {reader.line_num}: no number in {line['value']!r}") from None
            if not math.isfinite(value) or None in line.values():
                raise ResultsError(f"{path}: line {reader.line_num} is incomplete or not finite")
            corner = line["where"].split(",")[0].strip()
            entry = values.setdefault(line["row"], {"unit": line["unit"], "netlist": set(), "corners": {}})
            entry["netlist"].add(line["netlist"])
            entry["corners"].setdefault(corner, []).append(value)
    if not values:
        raise ResultsError(f"{path}: no figures")
    return values


def same_figure(text, number):
    """True when a figure printed in text agrees with number to the table's rounding."""
    found = NUMBER.search(text or "")
    if not found or not NUMBER.fullmatch(number):
        return False
    a, b = float(found.group()), float(number)
    return math.isclose(a, b, rel_tol=1e-3, abs_tol=1e-9)


def join(report_rows, table_rows, values):
    """Rows of the report in its order, each with its table line and its figures."""
    if len(report_rows) != len(table_rows):
        raise ResultsError(f"the report holds {len(report_rows)} rows and spec/table.md {len(table_rows)}")
    joined = []
    for item, line in zip(report_rows, table_rows):
        printed = item["text"] if item["text"] is not None else repr(item["value"])
        if not same_figure(printed, line["Worst"]) or not same_figure(repr(item["value"]), line["Worst"]):
            raise ResultsError(f"row {item['name']}: the report reads {printed!r}, the table {line['Worst']}")
        joined.append({"name": item["name"], "line": line, "figures": values.get(item["name"])})
    unknown = set(values) - {row["name"] for row in joined}
    if unknown:
        raise ResultsError(f"spec/values.csv has rows that the report does not: {', '.join(sorted(unknown))}")
    return joined


# provenance

def commit_of(root, report):
    """The commit at root, checked against the hashes of the run's tracked inputs."""
    def git(*args):
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
        if result.returncode:
            raise ResultsError(f"git {' '.join(args)}: {result.stderr.decode().strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").decode().strip()
    tracked = set(git("ls-files").decode().splitlines())
    checked = 0
    for path, digest in report["inputs"].items():
        if path not in tracked:
            continue
        if hashlib.sha256(git("show", f"HEAD:{path}")).hexdigest() != digest:
            raise ResultsError(f"{path} at commit {commit} differs from the run's input, so the run is not of that commit")
        checked += 1
    if not checked:
        raise ResultsError("the report lists no input tracked at the commit, so the run cannot be placed")
    return commit, checked


# rendering

def number_text(value):
    return f"{value:.4g}"


def render(folder, report, joined, commit, checked):
    corners = []
    for row in joined:
        for corner in (row["figures"] or {"corners": {}})["corners"]:
            if corner not in corners:
                corners.append(corner)
    out = [f"Rendered by doc/results.py from {folder}, the signoff {report['version']} run of {report['name']}, "
           f"which ended in SIGNOFF {report['verdict']}, at commit {commit} ({checked} tracked inputs of the run "
           f"match that commit). Limits, figures and statuses are signoff's.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", *[f"     - {corner}" for corner in corners], "     - Netlist", "     - Status"]
    for row in joined:
        line, figures = row["line"], row["figures"]
        unit = figures["unit"] if figures else line["Unit"]
        cells = [f"{line['Row']} ({row['name']})", f"{line['Limit']} {unit}".strip()]
        for corner in corners:
            found = sorted((figures or {"corners": {}})["corners"].get(corner, []))
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{number_text(found[0])} {unit}".strip())
            else:
                cells.append(f"{number_text(found[0])} to {number_text(found[-1])} {unit}".strip())
        cells.append(", ".join(sorted(figures["netlist"])) if figures else "")
        cells.append(line["Status"])
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="a sign-off run folder, such as build/signoff/rampf")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="the project checkout of the run")
    args = parser.parse_args(argv)
    try:
        report, report_rows = read_report(args.folder)
        joined = join(report_rows, read_table(args.folder), read_values(args.folder))
        commit, checked = commit_of(args.root, report)
        sys.stdout.write(render(args.folder, report, joined, commit, checked))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
