#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figures come from something other than the netlists that values.csv names.
BENCH_SOURCES = {
    "model": "model fitted to the schematic's blocks",
    "logic": "RTL in Icarus around the model's blocks",
    "settle": "schematic with behavioural oscillator and dividers",
}
NETLIST_SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "configured": "as printed"}

# Analog top pins, grouped as the logic sees them: (direction, use).
TOP_PINS = {
    "ref_in": ("in", "reference clock, 125 MHz"),
    "ref": ("out", "buffered reference, the logic's clock and the TDC's first edge"),
    "div": ("out", "divider output, the TDC's second edge"),
    "q": ("out", "TDC decisions, q8 the sign compare (1 when div lags ref)"),
    "done": ("out", "last TDC compare resolved"),
    "b": ("in", "band thermometer code, unit k switched in when b[k] is high"),
    "d": ("in", "DAC code"),
    "m": ("in", "counter ratio, N = 16 + 2m"),
    "div_rst": ("in", "holds div2 and the counter"),
    "phase": ("out", "output phases, 45 degrees apart, to the four lanes"),
    "vdd": ("supply", "1.2 V CMOS supply"),
    "vcc": ("supply", "1.5 V supply of the HBT parts"),
    "vss": ("supply", "ground"),
}

DESCRIPTION = """\
pheasant-lanes is the clock source of a four-lane, 10 Gb/s quarter-rate serial receiver on
IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 125 MHz reference by N = 16,
18, 20 or 22 and delivers eight phases, 45 degrees apart, at 2.0 to 2.75 GHz to the samplers of
every lane. The oscillator is a four-stage HBT CML ring with a 15-unit band bank and an 8-bit
tail DAC. A CML divide-by-two and a counter dividing by 8 to 11 feed a binary-search TDC, and
the loop logic (sequencer, band and DAC search, two-gear PI filter, gain trim, lock detect and
registers) runs on the reference clock."""


class DatasheetError(Exception):
    pass


# INPUTS

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{path}: empty")
    return text


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_config(path, root):
    """Corners and spec rows of a configuration and the files it includes."""
    config = read_toml(path)
    included = config.get("include", [])
    parts = [read_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
    parts.append(config)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    if not rows:
        raise DatasheetError(f"{path}: no spec rows")
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise DatasheetError(f"{path}: a spec row without a name or a BENCH.FIGURE figure: {row}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
        unknown = set(row.get("corners", corners)) - set(corners)
        if unknown:
            raise DatasheetError(f"{path}: row {row['name']} names unknown corners {sorted(unknown)}")
    return corners, rows


def read_pending(path):
    """{key: reason}, in the file's order."""
    pending = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) < 2 or len(words[1].split()) < 3:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason: {line!r}")
        pending[words[0]] = words[1].strip()
    return pending


def shortfall(row, value):
    """How far a value lies beyond its row's bounds; larger is worse."""
    return max(value - row.get("max", math.inf), row.get("min", -math.inf) - value)


def read_values(path, rows, corners):
    """{(row, corner): (value, unit, netlist)}, the worst where a corner has several values."""
    rows = {row["name"]: row for row in rows}
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {records[0]}, not {VALUES_HEADER}")
    values = {}
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = record
        # mismatch samples are judged with their corner
        where = where.replace(" sample ", "_sample_").split("_sample_")[0]
        if name not in rows or where not in corners:
            raise DatasheetError(f"{path}:{number}: unknown row or corner: {name}, {where}")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value!r} is not finite")
        before = values.get((name, where))
        if before is None or shortfall(rows[name], number_value) > shortfall(rows[name], before[0]):
            values[(name, where)] = (number_value, unit, netlist)
    return values


def read_table(path):
    """Rows of the spec table as dictionaries keyed by its header."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table row: {line!r}")
        found = [cell.strip() for cell in line[1:-1].split("|")]
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(found)} cells, not {len(TABLE_HEADER)}")
        return found

    if cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {TABLE_HEADER}")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}:2: no separator under the header")
    return [dict(zip(TABLE_HEADER, cells(line, number))) for number, line in enumerate(lines[2:], 3)]


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path}: no verdict")
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks:
        raise DatasheetError(f"{path}: the run did not judge the spec rows")
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise DatasheetError(f"{path}: check {name} has an item without a name or status")
    return report


def read_top_pins(path):
    text = read_text(path)
    found = re.search(r"^\.subckt\s+pll_top\s+(.*?)^(?!\+)", text + "\n.", re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError(f"{path}: no .subckt pll_top")
    ports = found.group(1).replace("+", " ").split()
    groups = {}
    for port in ports:
        name, index = re.fullmatch(r"(.*?[a-z_])(\d*)", port).groups()
        if name not in TOP_PINS:
            name, index = port, ""
        if name not in TOP_PINS:
            raise DatasheetError(f"{path}: pin {port} of pll_top has no description")
        groups.setdefault(name, []).append(int(index) if index else None)
    return groups


def read_logic_ports(path):
    text = read_text(path)
    section = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise DatasheetError(f"{path}: no Ports section")
    lines = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")] != \
            ["port", "width", "direction", "use"]:
        raise DatasheetError(f"{path}: the Ports table is not port, width, direction, use")
    ports = []
    for line in lines[2:]:
        found = [cell.strip() for cell in line.strip("|").split("|")]
        if len(found) != 4:
            raise DatasheetError(f"{path}: a Ports row without four cells: {line!r}")
        ports.append(found)
    return ports


# ROWS

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def misses(row, value):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def match_table(rows, table, path):
    """The table line of each row, taken in order among lines of the same description."""
    if len(table) != len(rows):
        raise DatasheetError(f"{path}: {len(table)} rows, the configuration has {len(rows)}")
    lines = {}
    for line in table:
        lines.setdefault(line["Row"], []).append(line)
    matched = {}
    for row in rows:
        label = row.get("about", row["name"])
        if not lines.get(label):
            raise DatasheetError(f"{path}: no line for row {row['name']} ({label})")
        matched[row["name"]] = lines[label].pop(0)
    return matched


def row_status(row, items, table_line):
    if row.get("stretch"):
        return "stretch, " + table_line["Status"].replace(" (stretch)", "")
    item = items.get(row["name"])
    if item is None:
        raise DatasheetError(f"report.json: spec row {row['name']} was not judged")
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "pending"
    return "not met"


def source_text(row, values, corners):
    bench = row["figure"].split(".", 1)[0]
    kinds = {values[(row["name"], corner)][2] for corner in corners if (row["name"], corner) in values}
    if bench in BENCH_SOURCES:
        kind = BENCH_SOURCES[bench]
    elif kinds:
        kind = ", ".join(NETLIST_SOURCES.get(name, name) for name in sorted(kinds))
    else:
        return f"`{bench}`"
    return f"`{bench}`, {kind}"


def corner_cell(row, corner, values):
    if corner not in row.get("corners", [corner]):
        return ""
    if (row["name"], corner) not in values:
        return "not measured"
    value, unit, _ = values[(row["name"], corner)]
    text = f"{value:.4g}" + (f" {unit}" if unit else "")
    return text + (", not met" if misses(row, value) else "")


# DOCUMENT

def bus(name, indices):
    if indices == [None]:
        return name
    return f"{name}[{max(indices)}:{min(indices)}]"


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(pathlib.Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def head_commit(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        seconds = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=root, check=True,
                                 capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git commit for {root}: {error}") from None
    return commit, int(seconds), bool(changes)


def datasheet(root, run, config_path, pending_path, commit=None):
    root, run = pathlib.Path(root), pathlib.Path(run)
    if not (run / "report.json").is_file():
        raise DatasheetError(f"{run}: no sign-off run here, report.json is missing")
    report = read_report(run / "report.json")
    corners, rows = read_config(config_path, root)
    names = {row["name"] for row in rows}
    pending = read_pending(pending_path)
    values = read_values(run / "spec" / "values.csv", rows, corners)
    table = match_table(rows, read_table(run / "spec" / "table.md"), run / "spec" / "table.md")
    top_pins = read_top_pins(root / "spice" / "pll_top.sp")
    logic_ports = read_logic_ports(root / "rtl" / "README.md")

    # Without a commit given, the run must be younger than the tree's last commit, so that
    # the figures belong to it.
    if commit is None:
        commit, committed, changed = head_commit(root)
        if (run / "report.json").stat().st_mtime < committed:
            raise DatasheetError(f"{run}/report.json predates commit {commit}; name the commit that was run")
        if changed:
            commit += " with local changes"

    verdict = f"SIGNOFF {report['verdict']}"
    date = run_date(run / "report.json")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    statuses = {row["name"]: row_status(row, items, table[row["name"]]) for row in rows}
    spec_keys = {key for key in pending if key.split(":")[1:2] == ["spec"]}

    lines = [f"Generated by `make datasheet` from the sign-off run of commit {commit}: {verdict}.", "",
             "# pheasant-lanes clock IP", "", DESCRIPTION, ""]

    lines += ["## Pins", "",
              "The analog top (`spice/pll_top.sp`) holds every block but the loop logic.", "",
              "| pin | direction | use |", "|---|---|---|"]
    for name, indices in top_pins.items():
        direction, use = TOP_PINS[name]
        lines.append(f"| {bus(name, indices)} | {direction} | {use} |")
    lines += ["", "The loop logic (`rtl/pll_logic.sv`) runs on ref and drives the analog top's inputs.", "",
              "| port | width | direction | use |", "|---|---|---|---|"]
    lines += [f"| {' | '.join(port)} |" for port in logic_ports]

    counts = {status: sum(1 for value in statuses.values() if value == status)
              for status in ("met", "pending", "not met")}
    binding = sum(counts.values())
    shown = run.relative_to(root) if run.is_relative_to(root) else run
    lines += ["", "## Figures", "",
              f"Every figure comes from the sign-off run in `{shown}` of {date}, commit {commit}, whose "
              f"verdict is {verdict}. The binding rows stand at {counts['met']} met, {counts['pending']} "
              f"pending and {counts['not met']} not met of {binding}, and stretch rows gate nothing. A value "
              f"that misses its limit is marked at its corner, and a pending row's reason is in "
              f"`signoff/pending`.",
              "", "| row | figure | limit | " + " | ".join(corners) + " | status | source |",
              "|---" * (5 + len(corners)) + "|"]
    for row in rows:
        cells = [row["name"], row.get("about", ""), limit_text(row)]
        cells += [corner_cell(row, corner, values) for corner in corners]
        cells += [statuses[row["name"]], source_text(row, values, corners)]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Checks", "", "| check | status | items passed |", "|---|---|---|"]
    for name, check in report["checks"].items():
        passed = sum(1 for item in check["items"] if item["status"] == "pass")
        lines.append(f"| {name} | {check['status']} | {passed} of {len(check['items'])} |")
    if report.get("not_run"):
        lines += ["", "The run left out these checks: " + ", ".join(report["not_run"]) + "."]
    others = [key for key in pending if key not in spec_keys]
    if others:
        lines += ["", "Open items besides the rows, with their reasons in `signoff/pending`: "
                  + ", ".join(f"`{key}`" for key in others) + "."]
    lines += ["", f"Verdict: {verdict}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--run", default="build/signoff/pll")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--commit", help="the commit that was run, when the tree has moved on")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    try:
        text = datasheet(root, root / args.run, root / args.config, root / args.pending, args.commit or None)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = root / args.out
    out.write_text(text)
    print(f"datasheet: wrote {out}: {text.splitlines()[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
