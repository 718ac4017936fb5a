#!/usr/bin/env python3
# ============================================================================
# datasheet.py                Figures of the datasheet from a run
# ============================================================================
"""usage: python3 scripts/datasheet.py --lane SPEC --strongarm SPEC [options]

Writes the generated part of doc/datasheet.rst from the spec folders of a
lane run and a drawn-slicer run (build/signoff/lane/spec and
build/signoff/strongarm/spec after `signoff run`). A missing or garbled
values.csv stops it before anything is written."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
CELL_WORDS = {"strongarm": "slicer"}
KIT_PREFIX = "sky130_"
NOT_MEASURED = "not measured in this run"
PENDING_WORDS = 16

# figures printed by the lane and model benches that are not rows:
# label, bench, figure, unit, from the model
LOGGED = [
    ("Supply current, mission mode (scan_en low)", "lane", "supply_current_ma", "mA", False),
    ("Supply current, scan running", "lane", "scan_supply_current_ma", "mA", False),
    ("Energy per bit, scan running", "lane", "scan_energy_pj_per_bit", "pJ/bit", False),
    ("CDR code from the logic, mean over 1024 words after lock", "lane", "cdr_code_mean", "codes", True),
    ("CDR code's miss of the model's eye centre", "lane", "cdr_code_miss_ps", "ps", True),
    ("Peak CDR phase error in the jitter tolerance runs", "model", "jtol_peak_phase_error_ui", "UI", True),
]
TRIMS = ("d0", "d1", "e0", "e1", "s")

# rows gathered again in the table of power and reported figures: label, row
REPORTED = [
    ("Energy per bit, mission mode (scan_en low)", "energy_per_bit"),
    ("Differential return loss, 10 MHz to 800 MHz", "return_loss"),
    ("Untrimmed offset over the five slicers, over mismatch samples", "offset_untrimmed"),
]


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------------
def project_file(root, commit, path):
    """A file of the project as committed in the run's commit, or from the checkout where it lacks the commit."""
    if commit[1]:
        status, text = git(root, "show", f"{commit[0]}:./{path}")
        if status:
            raise DatasheetError(f"{path} is not in commit {commit[0]}")
        return text.decode()
    try:
        return (root / path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{root / path}: {error}") from None


def load_config(root, commit, path):
    """Rows and corners of a configuration, its included files first."""
    try:
        table = tomllib.loads(project_file(root, commit, path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    config = {"name": table.get("name", Path(path).stem), "rows": [], "corners": [], "benches": []}
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        inner = load_config(root, commit, other)
        for key in ("rows", "corners", "benches"):
            config[key] += inner[key]
    config["rows"] += table.get("spec", [])
    config["corners"] += [corner["name"] for corner in table.get("corner", [])]
    config["benches"] += [bench["name"] for bench in table.get("bench", [])]
    return config


def read_pending(text):
    """(key, reason) of every row of the pending list."""
    found = []
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found.append((key, reason.strip()))
    return found


def shorten(reason):
    """The pending reason up to its first aside, in at most PENDING_WORDS words."""
    text = re.split(r" \(|; |\. |, since |, so ", reason, maxsplit=1)[0].rstrip(". ")
    words = text.split()
    return " ".join(words[:PENDING_WORDS]) + " ..." * (len(words) > PENDING_WORDS)


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(config, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return shorten(reason)
    return ""


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def read_values(spec, config):
    """{row: {corner: [(value, where, netlist)]}} from spec/values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; `signoff run` or `signoff sim` writes it")
    units = {row["name"]: row.get("unit", "") for row in config["rows"]}
    found = {}
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not records or records[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    for line, record in enumerate(records[1:], 2):
        place = f"{path}:{line}"
        if len(record) != len(HEADER):
            raise DatasheetError(f"{place}: {len(record)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = record
        if name not in units:
            raise DatasheetError(f"{place}: row {name!r} is not in configuration {config['name']}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text!r} is not finite")
        if unit != units[name]:
            raise DatasheetError(f"{place}: unit {unit!r}, while row {name} is in {units[name]!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        corner = where.split(" ")[0]
        if corner not in config["corners"]:
            raise DatasheetError(f"{place}: {where!r} names no corner of configuration {config['name']}")
        found.setdefault(name, {}).setdefault(corner, []).append((value, where, netlist))
    return found


def read_log(spec, bench, corner):
    """{figure: value} printed by one run of a bench, or None where it did not run."""
    folder = spec / bench / corner
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        return None
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                figures[match[1]] = float(match[2])
    return figures


def netlist_cells(spec, bench):
    """(cells extracted, other cells) of a bench, from the netlists of its runs.

    The kit's standard cells that a bench uses as drivers or loads are left
    out, because they are no part of the lane."""
    extracted, plain = set(), set()
    for path in sorted((spec / bench).glob("*/cells.spice")):
        text = path.read_text(errors="replace")
        marked = {name.lower() for name in re.findall(r"(?m)^\* (\w+), extracted", text)}
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
        extracted |= {name for name in marked if not name.startswith(KIT_PREFIX)}
        plain |= {name for name in defined - marked if not name.startswith(KIT_PREFIX)}
    return extracted, plain


def transistor_words(spec, bench, measured):
    """Netlists of a bench's runs in words, or "" where it did not run."""
    extracted, plain = netlist_cells(spec, bench)
    if not extracted and not plain:
        if measured:
            raise DatasheetError(f"{spec / bench} holds no cells.spice, so the netlists of its figures are unknown")
        return ""
    names = ", ".join(f"extracted {CELL_WORDS.get(cell, cell)}" for cell in sorted(extracted))
    if not extracted:
        return "schematic"
    return f"schematic, {names}" if plain else names


def source(spec, config, row, figures):
    bench, _, quantity = row.get("figure", "").rpartition(".")
    if bench not in config["benches"]:
        return "no bench yet"
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic on the model, and in Icarus"
    if bench == "flow":
        return "logic, routed by the OpenROAD flow"
    words = transistor_words(spec, bench, bool(figures)) or "not run"
    netlists = {netlist for values in figures.values() for _, _, netlist in values}
    if netlists and "schematic" not in netlists and words.startswith("schematic"):
        raise DatasheetError(f"row {row['name']} is on netlists {', '.join(sorted(netlists))} in values.csv, "
                             f"and on {words} in the cells.spice of bench {bench}")
    if bench == "lane" and quantity.startswith("model_"):
        return "model against " + ("transistors, not run" if words == "not run" else words)
    if bench == "lane" and quantity.startswith("cdr_"):
        return "model"
    return words


# ----------------------------------------------------------------------------
# Run identity
# ----------------------------------------------------------------------------
def git(root, *words):
    done = subprocess.run(["git", "-C", str(root), *words], capture_output=True)
    return done.returncode, done.stdout


def resolve_commit(root, revision):
    """(short hash, whether the checkout holds it). A hash that it lacks is taken as given."""
    status, out = git(root, "rev-parse", "--short=7", "--verify", f"{revision}^{{commit}}")
    if not status:
        return out.decode().strip(), True
    if re.fullmatch(r"[0-9a-f]{7,40}", revision):
        return revision[:7], False
    raise DatasheetError(f"{revision} is no commit of {root}; give --commit")


def run_identity(root, spec, config, command, commit, known):
    """(command, sentence on the commit) of one run."""
    report = spec.parent / "report.json"
    if report.is_file() and not known:
        raise DatasheetError(f"commit {commit} is not in {root}, so the inputs of {report} cannot be checked")
    if not report.is_file():
        if not command:
            raise DatasheetError(f"{spec.parent} has no report.json, so it is no `signoff run`; "
                                 f"give the command that made it")
        return command, (f"commit {commit} (inputs not checked against it, because a run "
                         f"folder without report.json records none, and such a run is no sign-off)")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{report}: no inputs ({error})") from None
    checked = 0
    for path, digest in inputs.items():
        status, text = git(root, "show", f"{commit}:./{path}")
        if status:
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            raise DatasheetError(f"{report}: input {path} differs from commit {commit}; give the run's --commit")
        checked += 1
    command = command or f"signoff run signoff/{config['name']}.toml"
    inputs = f"{checked} tracked input" + "s" * (checked != 1)
    return command, f"commit {commit} (the run's {inputs} checked against it)"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def number(value):
    """Four significant digits at most, with no exponent and no trailing zeros."""
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    text = f"{value:.{max(0, 3 - math.floor(math.log10(abs(value))))}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0)


def limit(row, corners):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "reported"
    if row.get("corners") and set(row["corners"]) != set(corners):
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch") and text != "reported":
        text += " (stretch)"
    return text


def cell(row, values):
    """One corner of a row: the worst value as signoff takes it, or the range of a reported row."""
    numbers = [value for value, _, _ in values]
    count = len({where for _, where, _ in values})
    samples = f" in {count} samples" if count > 1 else ""
    if "min" in row or "max" in row:
        worst = min(numbers, key=lambda value: margin(row, value))
        return number(worst) + (f", worst{samples}" if samples else "")
    if len(set(numbers)) == 1:
        return number(numbers[0]) + samples
    return f"{number(min(numbers))} to {number(max(numbers))}{samples}"


def row_corners(row, corners):
    return row.get("corners") or corners


def corner_cell(row, figures, corner, corners):
    if corner in figures:
        return cell(row, figures[corner])
    return NOT_MEASURED if corner in row_corners(row, corners) else ""


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [header, *rows]:
        for index, text in enumerate(record):
            text = str(text).replace("*", r"\*").replace("|", r"\|") or r"\ "
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return lines + [""]


def rows_table(run, corners):
    config, figures, spec, pending = run["config"], run["values"], run["spec"], run["pending"]
    records = []
    for row in config["rows"]:
        measured = figures.get(row["name"], {})
        note = pending_reason(pending, config["name"], row["name"])
        records.append([
            f"``{row['name']}``",
            row.get("about", ""),
            limit(row, corners),
            row.get("unit", ""),
            *(corner_cell(row, measured, corner, corners) for corner in corners),
            source(spec, config, row, measured),
            f"pending: {note}" if note else "",
        ])
    header = ["Row", "Parameter", "Limit", "Unit", *corners, "Source", "Note"]
    return list_table(header, records, [14, 30, 10, 6, *[8] * len(corners), 12, 14])


def reported_table(lane, corners):
    config, figures, spec = lane["config"], lane["values"], lane["spec"]
    by_name = {row["name"]: row for row in config["rows"]}
    records = []
    for label, name in REPORTED:
        if name not in by_name:
            continue
        row, measured = by_name[name], figures.get(name, {})
        records.append([label, row.get("unit", ""),
                        *(corner_cell(row, measured, corner, corners) for corner in corners),
                        source(spec, config, row, measured)])
    logs = {(bench, corner): read_log(spec, bench, corner) for bench in ("lane", "model") for corner in corners}
    for label, bench, name, unit, model in LOGGED:
        found = [logs[bench, corner] for corner in corners]
        texts = [number(log[name]) if log and name in log and math.isfinite(log[name]) else NOT_MEASURED
                 for log in found]
        measured = any(text != NOT_MEASURED for text in texts)
        words = "model" if model else transistor_words(spec, bench, measured) or "not run"
        records.append([label, unit, *texts, words])
    texts = []
    for log in (logs["lane", corner] for corner in corners):
        codes = [log.get(f"trim_{name}") if log else None for name in TRIMS]
        texts.append(NOT_MEASURED if None in codes else ", ".join(number(code) for code in codes))
    records.append([f"Trim codes from the logic's calibration ({', '.join(TRIMS)})", "codes", *texts, "model"])
    return list_table(["Figure", "Unit", *corners, "Source"], records, [34, 8, *[12] * len(corners), 16])


def render(lane, strongarm, generator):
    corners = lane["config"]["corners"]
    lines = [
        "..  " + "=" * 74,
        "..  datasheet_figures.rst       Generated figures of the datasheet",
        "..  " + "=" * 74,
        f"..  Generated by {generator}; do not edit by hand.",
        "",
    ]
    for run in (lane, strongarm):
        lines += [
            f"The figures of the {run['config']['name']} configuration were made by ``{run['command']}`` "
            f"on {run['commit']}, and are read from ``{run['shown']}/values.csv`` and the bench logs "
            f"beside it.",
            "",
        ]
    lines += [
        "Every row of the lane configuration and of the specification's limits that it "
        "includes is listed in the next table, at each of its corners. The worst value "
        "of a row is the one nearest its limit, over the mismatch samples where the row "
        "has them, and a reported row gives its range. A row marked pending stands on "
        "the project's pending list, and its note shortens the reason given there. The "
        "figures in such a note are the pending list's, not this run's.",
        "",
        *rows_table(lane, corners),
        "The rows of the drawn slicer's own configuration are listed in the next table.",
        "",
        *rows_table(strongarm, strongarm["config"]["corners"]),
        "The supply and the reported figures of the lane are gathered in the next table. "
        "The rows among them are repeated from the first table, and the others are "
        "printed by the lane and model benches of the same run.",
        "",
        *reported_table(lane, corners),
    ]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def load_run(root, spec, config_path, command, commit, pending):
    config = load_config(root, commit, config_path)
    spec = Path(spec)
    values = read_values(spec, config)
    command, commit_words = run_identity(root, spec, config, command, *commit)
    return {"config": config, "spec": spec, "values": values, "command": command,
            "commit": commit_words, "pending": pending, "shown": shown(spec, root)}


def shown(path, root):
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Generated figures of the datasheet.")
    parser.add_argument("--lane", required=True, help="spec folder of the lane run")
    parser.add_argument("--strongarm", required=True, help="spec folder of the drawn slicer's run")
    parser.add_argument("--lane-command", default="", help="command of the lane run, if it has no report.json")
    parser.add_argument("--strongarm-command", default="", help="command of the slicer run, if it has no report.json")
    parser.add_argument("--commit", default="HEAD", help="commit of both runs, checked against each report.json")
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent), help="folder holding signoff/")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    args = parser.parse_args(argv)
    root = Path(args.root)

    try:
        commit = resolve_commit(root, args.commit)
        pending = read_pending(project_file(root, commit, "signoff/pending"))
        lane = load_run(root, args.lane, "signoff/lane.toml", args.lane_command, commit, pending)
        strongarm = load_run(root, args.strongarm, "signoff/strongarm.toml", args.strongarm_command, commit, pending)
        text = render(lane, strongarm, f"scripts/datasheet.py from {lane['shown']} and {strongarm['shown']}")
    except DatasheetError as error:
        print(f"datasheet.py: {error}; nothing written", file=sys.stderr)
        return 1

    # written whole or not at all
    out = Path(args.out)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    print(f"datasheet.py: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
