#!/usr/bin/env python3
# ============================================================================
# check_ibis.py               IBIS file against a fresh pad sweep
# ============================================================================
"""Parses an IBIS file with pyibis-ami and compares its C_comp and clamp
tables, every typ, min and max column, with those of a fresh sweep.

usage: check_ibis.py IBS RUNS         (RUNS as for make_ibis.py)
       check_ibis.py --self-test      (the cases in tests/cases/ibis)
       check_ibis.py --sweep IBS OUT  (own cases, a fresh sweep into OUT, check)

A value passes within 1 % of the sweep's, plus 1 nA for currents and
0.1 fF for C_comp. The file rounds to five digits, so this leaves room for
another ngspice build and still catches a termination leg or a capacitance
that moved by 1 %."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_ibis  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ibis"

RELATIVE      = 0.01
FLOOR_CURRENT = 1e-9
FLOOR_CAP     = 0.1e-15
COLUMNS       = ("typ", "min", "max")
CLAMPS        = ("gnd_clamp", "power_clamp")


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------
def parse(path):
    """The parsed model and component, or an error message."""
    try:
        from pyibisami.ibis.parser import parse_ibis_file
    except ImportError as error:
        return None, None, f"pyibis-ami is not installed ({error})"
    path = Path(path)
    if not path.is_file():
        return None, None, f"{path} is missing"
    try:
        message, content = parse_ibis_file(path.read_text())
    except Exception as error:  # the parser's own faults count as a failed parse
        return None, None, f"{path}: pyibis-ami failed: {error}"
    if message != "Success!":
        return None, None, f"{path}: {message}"
    models = content.get("models", {})
    components = content.get("components", {})
    if make_ibis.MODEL not in models:
        return None, None, f"{path}: no [Model] {make_ibis.MODEL}"
    if make_ibis.COMPONENT not in components:
        return None, None, f"{path}: no [Component] {make_ibis.COMPONENT}"
    return models[make_ibis.MODEL], components[make_ibis.COMPONENT], None


# ----------------------------------------------------------------------------
# Compare
# ----------------------------------------------------------------------------
def near(value, expected, floor):
    return abs(value - expected) <= RELATIVE * abs(expected) + floor


def compare(model, component, expected):
    """Every difference between a parsed model and the expected figures."""
    misses = []

    if str(model.mtype) != "Input":
        misses.append(f"Model_type is {model.mtype}, expected Input")

    if not model.is_ami or tuple(model.get_ami_files()) != ("sescan_rx.so", "sescan_rx.ami"):
        misses.append("[Algorithmic Model] does not name sescan_rx.so and sescan_rx.ami")

    pins = component.pins
    for pad in ("pad_p", "pad_n"):
        entry = pins.get(f"{pad}({pad})")
        if entry is None or entry[0] != make_ibis.MODEL:
            misses.append(f"[Pin] {pad} does not use {make_ibis.MODEL}")

    for key, label in (("vrange", "[Voltage Range]"), ("trange", "[Temperature Range]")):
        value = getattr(model, key)
        if value is None or len(value) != 3:
            misses.append(f"{label} does not hold typ, min and max")
            continue
        for column, got, want in zip(COLUMNS, value, expected[key]):
            if abs(got - want) > 1e-6:
                misses.append(f"{label} {column} is {got}, expected {want}")

    c_comp = model.ccomp
    if c_comp is None or len(c_comp) != 3:
        misses.append("C_comp does not hold typ, min and max")
    else:
        for column, got, want in zip(COLUMNS, c_comp, expected["c_comp"]):
            if not near(got, want, FLOOR_CAP):
                misses.append(f"C_comp {column} is {got * 1e15:.2f} fF, expected {want * 1e15:.2f} fF")

    curves = model.iv_data.curves if model.iv_data is not None else {}
    for clamp in CLAMPS:
        if clamp not in curves:
            misses.append(f"no {clamp} table")
            continue
        curve = curves[clamp]
        axis = np.asarray(expected[clamp]["axis"])
        if len(curve.v) != len(axis) or not np.allclose(curve.v, axis, atol=1e-6):
            misses.append(f"{clamp} has {len(curve.v)} rows at other voltages than the {len(axis)} expected")
            continue
        for index, column in enumerate(COLUMNS):
            got = curve.current(column)
            want = np.asarray(expected[clamp]["columns"][index])
            bad = [row for row in range(len(axis)) if not near(got[row], want[row], FLOOR_CURRENT)]
            if bad:
                row = bad[0]
                misses.append(f"{clamp} {column}: {len(bad)} rows off, first at {axis[row]:.3f} V: "
                              f"{got[row]:.4e} A, expected {want[row]:.4e} A")
    return misses


def expected_from_runs(runs):
    corners = [runs[corner] for corner in make_ibis.CORNERS]
    result = {
        "vrange": [run["conditions"]["vdd"] for run in corners],
        "trange": [run["conditions"]["temp"] for run in corners],
        "c_comp": [run["c_comp"] for run in corners],
    }
    for clamp in CLAMPS:
        result[clamp] = {"axis": list(corners[0]["axis"]), "columns": [list(run[clamp]) for run in corners]}
    return result


def check(ibs, expected):
    model, component, error = parse(ibs)
    if error:
        return [error]
    return compare(model, component, expected)


# ----------------------------------------------------------------------------
# Own cases
# ----------------------------------------------------------------------------
def self_test():
    """Known answer, near misses both ways, swapped columns, bad files."""
    expected = json.loads((CASES / "known_expected.json").read_text())
    known = CASES / "known.ibs"
    failures = []

    def expect(name, misses, should_pass):
        if should_pass and misses:
            failures.append(f"{name}: expected a pass, got {misses}")
        elif not should_pass and not misses:
            failures.append(f"{name}: expected a failure, got a pass")
        print(f"  {name}: {'pass' if not misses else 'fail'} ({'right' if bool(misses) != should_pass else 'wrong'})")

    expect("known answer", check(known, expected), True)

    def changed(edit):
        copy = json.loads(json.dumps(expected))
        edit(copy)
        return copy

    def scale_current(factor):
        def edit(copy):
            copy["gnd_clamp"]["columns"][1][2] *= factor
        return edit

    def scale_cap(factor):
        def edit(copy):
            copy["c_comp"][2] *= factor
        return edit

    def swap_columns(copy):
        columns = copy["power_clamp"]["columns"]
        columns[1], columns[2] = columns[2], columns[1]

    def halve_leg(copy):
        copy["gnd_clamp"]["columns"][0] = [2 * value for value in copy["gnd_clamp"]["columns"][0]]

    expect("one current 0.5 % high", check(known, changed(scale_current(1.005))), True)
    expect("one current 2 % high", check(known, changed(scale_current(1.02))), False)
    expect("one current 2 % low", check(known, changed(scale_current(0.98))), False)
    expect("C_comp max 2 % high", check(known, changed(scale_cap(1.02))), False)
    expect("C_comp max 2 % low", check(known, changed(scale_cap(0.98))), False)
    expect("min and max columns swapped", check(known, changed(swap_columns)), False)
    expect("typ current doubled", check(known, changed(halve_leg)), False)
    expect("garbled file", check(CASES / "garbled.ibs", expected), False)
    expect("short table", check(CASES / "short_table.ibs", expected), False)
    expect("missing file", check(CASES / "no_such_file.ibs", expected), False)
    return failures


def fail(message):
    print(f"check_ibis: {message}", file=sys.stderr)
    sys.exit(1)


def run_own_cases():
    print("check_ibis: own cases")
    failures = self_test()
    for failure in failures:
        print(f"check_ibis: {failure}", file=sys.stderr)
    if failures:
        fail("own cases failed")


def sweep(out):
    """The ibis bench at tt, ss and ff into OUT, on two cores."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "sweeps/ibis.toml", "ibis", "--corner", ",".join(make_ibis.CORNERS),
               "-j", "2", "--out", str(out)]
    log = out.parent / (out.name + ".log")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        fail(f"signoff did not run: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        fail(f"'{' '.join(command)}' exited with {result.returncode}")
    return out / "spec" / "ibis"


def main():
    arguments = sys.argv[1:]
    if arguments == ["--self-test"]:
        run_own_cases()
        return
    if len(arguments) == 3 and arguments[0] == "--sweep":
        run_own_cases()
        ibs, runs = arguments[1], sweep(arguments[2])
    elif len(arguments) == 2 and not arguments[0].startswith("-"):
        ibs, runs = arguments
    else:
        print("\n".join(__doc__.strip().splitlines()[3:6]), file=sys.stderr)
        sys.exit(2)

    try:
        expected = expected_from_runs(make_ibis.read_runs(runs))
    except make_ibis.RunError as error:
        fail(str(error))
    misses = check(ibs, expected)
    for miss in misses:
        print(f"check_ibis: {miss}", file=sys.stderr)
    if misses:
        fail(f"{ibs} does not match the sweep in {runs}")
    print(f"check_ibis: {ibs} matches the sweep in {runs} "
          f"(C_comp and both clamps, typ, min and max, within 1 %)")


if __name__ == "__main__":
    main()
