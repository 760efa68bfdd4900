# ==============================================================================
# results_table.py : RST results table from a signoff run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>[\w ]+))?$")

# Notes that the benches print about what they simulated, first match wins
NOTES = (
    (re.compile(r"figures are from the [\w ]*model\b"), "model"),
    (re.compile(r"^Comparator netlist: extracted layout,", re.M), "extracted"),
    (re.compile(r"^Comparator netlist: schematic,", re.M), "schematic"),
    (re.compile(r"figures are from the schematic\b"), "schematic"),
    (re.compile(r"\(RTL\)$", re.M), "RTL"),
    (re.compile(r"\(layout\)$", re.M), "layout"),
)
ABOUT = (
    (re.compile(r"\bextracted\b"), "extracted"),
    (re.compile(r"\bschematic\b"), "schematic"),
    (re.compile(r"\bmodel\b"), "model"),
)
BENCH_LOGS = ("command.log", "post.log")
STATUS = {"pass": "met", "fail": "failed"}


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path, root):
    """(corner names, spec rows) of a signoff configuration and the files it
    includes, in signoff's order: included files first."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for include in includes:
        more_corners, more_rows = read_config(Path(root, include), root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: a [[spec]] row has no name or figure")
        if "min" not in row and "max" not in row:
            raise TableError(f"{path}: row {row['name']} has no limit")
    return corners, rows


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def read_values(path, corners, rows):
    """{row: {corner: [(sample or statistic, value, unit)]}} from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    names = {row["name"] for row in rows}
    found = {}
    seen = set()
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path} has no column {', '.join(missing)}")
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[column] is None for column in COLUMNS):
                raise TableError(f"{path}:{number}: wrong number of fields")
            name, where = record["row"], record["where"]
            if name not in names:
                raise TableError(f"{path}:{number}: row {name} is not in the configuration")
            match = WHERE.match(where)
            if not match or match.group("corner") not in corners:
                raise TableError(f"{path}:{number}: cannot read where '{where}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value '{record['value']}' "
                                 "is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            if (name, where) in seen:
                raise TableError(f"{path}:{number}: {name} at {where} appears twice")
            seen.add((name, where))
            tag = match.group("statistic") or (int(match.group("sample"))
                                               if match.group("sample") else None)
            found.setdefault(name, {}).setdefault(match.group("corner"), []).append(
                (tag, value, record["unit"]))
    return found


def worst(row, entries):
    """(value, tag, count) of the worst entry of one row at one corner: the
    largest against a lone max, the smallest against a lone min, and the one
    nearest a bound where the row has both."""
    tags = [tag for tag, _, _ in entries]
    statistics = [tag for tag in tags if isinstance(tag, str)]
    if statistics and len(entries) > 1:
        raise TableError(f"row {row['name']} mixes a statistic with other values at one corner")
    if "max" in row and "min" in row:
        def margin(entry):
            return min(row["max"] - entry[1], entry[1] - row["min"])
        chosen = min(entries, key=margin)
    elif "max" in row:
        chosen = max(entries, key=lambda entry: entry[1])
    else:
        chosen = min(entries, key=lambda entry: entry[1])
    samples = sum(1 for tag in tags if isinstance(tag, int))
    return chosen[1], chosen[0], samples


# ------------------------------------------------------------------------------
# Source and verdict
# ------------------------------------------------------------------------------

def bench_source(run_dir, row, corners_found):
    """Kinds of netlist that the row's bench logs name, over the corners and
    samples that gave it values."""
    bench = row["figure"].split(".")[0]
    kinds = []
    folders = []
    for corner, entries in corners_found.items():
        for tag, _, _ in entries:
            if isinstance(tag, int):
                folders.append(Path(run_dir, "spec", bench, f"{corner}_sample_{tag}"))
            elif isinstance(tag, str):
                folders += sorted(Path(run_dir, "spec", bench).glob(f"{corner}_sample_*"))
            else:
                folders.append(Path(run_dir, "spec", bench, corner))
    for path in folders:
        for log in BENCH_LOGS:
            if not (path / log).is_file():
                continue
            text = (path / log).read_text()
            for pattern, kind in NOTES:
                if pattern.search(text):
                    if kind not in kinds:
                        kinds.append(kind)
                    break
    return kinds


def about_source(row):
    for pattern, kind in ABOUT:
        if pattern.search(row.get("about", "")):
            return kind
    return None


def source(run_dir, row, corners_found):
    kinds = bench_source(run_dir, row, corners_found) if corners_found else []
    if kinds:
        return " and ".join(kinds)
    kind = about_source(row)
    if kind:
        return kind
    if corners_found:
        raise TableError(f"neither the bench logs nor the about text of row {row['name']} "
                         "name the netlist")
    return ""


def read_verdicts(path, rows):
    """{row: status} from report.json, or None where the run left none."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path} holds no spec items ({error})") from None
    verdicts = {}
    for item in items:
        if item.get("status") not in STATUS:
            raise TableError(f"{path}: row {item.get('name')} has status {item.get('status')}")
        verdicts[item["name"]] = "pending" if item.get("pending") else STATUS[item["status"]]
    for row in rows:
        if row["name"] not in verdicts:
            if not row.get("stretch"):
                raise TableError(f"{path} gives no verdict for row {row['name']}")
            verdicts[row["name"]] = "stretch, printed only"
    return verdicts


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    else:
        text = f"at least {number(row['min'])}"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure(row, entries):
    value, tag, samples = worst(row, entries)
    if isinstance(tag, str):
        return f"{number(value)} ({tag})"
    if samples:
        return f"{number(value)} (worst of {samples})"
    return number(value)


def unit(row, corners_found):
    units = {entry[2] for entries in corners_found.values() for entry in entries}
    if len(units) > 1:
        raise TableError(f"row {row['name']} is printed in more than one unit")
    printed = units.pop() if units else row.get("unit", "")
    if "unit" in row and printed != row["unit"]:
        raise TableError(f"row {row['name']} is printed in '{printed}', "
                         f"configured in '{row['unit']}'")
    return printed


def shown(path):
    """PATH from its build/ folder on, as the project names it."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return str(path)


def table(run_dir, config, run_name, root="."):
    corners, rows = read_config(config, root)
    values_path = Path(run_dir, "spec", "values.csv")
    report_path = Path(run_dir, "report.json")
    found = read_values(values_path, corners, rows)
    verdicts = read_verdicts(report_path, rows)

    header = ["Row", "Conditions", "Limit"] + corners + ["Unit", "Source"]
    widths = [14, 26, 10] + [9] * len(corners) + [6, 9]
    if verdicts is not None:
        header.append("Status")
        widths.append(8)
    body = []
    for row in rows:
        corners_found = found.get(row["name"], {})
        cells = [f"``{row['name']}``", row.get("about", ""), limit(row)]
        cells += [figure(row, corners_found[corner]) if corner in corners_found else ""
                  for corner in corners]
        cells += [unit(row, corners_found), source(run_dir, row, corners_found)]
        if verdicts is not None:
            cells.append(verdicts[row["name"]])
        body.append(cells)

    made_from = shown(values_path)
    if verdicts is not None:
        made_from += f" and {shown(report_path)}"
        verdict_line = "The status is the verdict of the run's report."
    else:
        verdict_line = "The run left no report, so no status is given."
    lines = [f".. Generated by tools/results_table.py from {made_from}",
             f"   ({run_name}). {verdict_line} Do not edit by hand.",
             "",
             f".. list-table:: Results of the {run_name}",
             "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}",
             ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run.")
    parser.add_argument("run_dir", help="the run's folder, e.g. build/signoff/alder")
    parser.add_argument("--config", required=True, help="the configuration that the run used")
    parser.add_argument("--run-name", required=True,
                        help="the run, e.g. 'clean-clone CI run of commit abc1234'")
    parser.add_argument("--root", default=".", help="project root for the configuration's includes")
    parser.add_argument("--out", required=True, help="RST file to write")
    args = parser.parse_args(argv)
    if not args.run_name.strip():
        print("results_table: the run needs a name", file=sys.stderr)
        return 1
    try:
        text = table(args.run_dir, args.config, args.run_name.strip(), args.root)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
