#!/usr/bin/env python3
# ============================================================================
# test_check_netlists.py      Known-answer and bad-input tests of the check
# ============================================================================
"""usage: python3 scripts/test_check_netlists.py

Runs scripts/check_netlists.py on the netlists in tests/cases/netlists/. The
clean case must pass, the ideal case must list exactly ideal_expected.txt,
and the bad inputs must stop with exit 2, their message and no count."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"
SCRIPT = ROOT / "scripts" / "check_netlists.py"

# case, exit code, expected message on stderr
RUNS = [
    ("clean", 0, ""),
    ("ideal", 1, ""),
    ("missing", 2, "no such file"),
    ("garbled", 2, "cannot read this line: %% a 0 1f"),
    ("cycle_a", 2, "includes itself"),
    ("unset", 2, "a variable in the path is not set"),
    ("no_section", 2, "names no section"),
    ("absent", 2, "absent.sp: no such file"),
]


def main():
    env = {name: value for name, value in os.environ.items() if name != "SESCAN_UNSET_FOLDER"}
    failures = 0
    for case, code, message in RUNS:
        done = subprocess.run([sys.executable, str(SCRIPT), f"{case}.sp"], cwd=CASES, env=env,
                              capture_output=True, text=True)
        expected = CASES / f"{case}_expected.txt"
        if done.returncode != code:
            problem = f"exit {done.returncode}, not {code}: {done.stderr.strip()}"
        elif code == 2 and message not in done.stderr:
            problem = f"message {done.stderr.strip()!r} lacks {message!r}"
        elif code == 2 and "netlist_findings" in done.stdout:
            problem = "printed a count for a netlist it could not check"
        elif expected.is_file() and done.stdout != expected.read_text():
            problem = f"output differs from {expected.name}:\n{done.stdout}"
        elif code == 0 and "netlist_findings = 0" not in done.stdout:
            problem = "no count of zero findings"
        else:
            problem = ""
        failures += bool(problem)
        print(f"netlist check case {case}: " + (f"FAIL, {problem}" if problem else "pass"))
    print(f"netlist_check_failures = {failures}")
    return int(failures > 0)


if __name__ == "__main__":
    sys.exit(main())
