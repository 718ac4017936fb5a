#!/usr/bin/env python3
# ============================================================================
# test_datasheet.py           Known-answer and bad-input tests of datasheet.py
# ============================================================================
"""usage: python3 scripts/test_datasheet.py [--update]

Runs scripts/datasheet.py on the small runs in tests/cases/datasheet/. The
known and missing cases must write exactly their expected.rst; the others
must fail with the given message and leave the output file as it was.
--update rewrites the expected files, which are then read before committing."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "scripts" / "datasheet.py"
SENTINEL = "left by the test, never to be overwritten\n"

# case, lane run, expected message ("" for a case that must pass)
RUNS = [
    ("known", "known", ""),
    ("missing", "missing", ""),
    ("garbled", "garbled", "value '1.04l2' is not a number"),
    ("truncated", "truncated", "3 fields, not 5"),
    ("no_values", "no_values", "values.csv: no such file"),
]


def run(case, lane, out):
    command = [sys.executable, str(SCRIPT), "--root", str(CASES),
               "--lane", str(CASES / lane / "lane" / "spec"),
               "--strongarm", str(CASES / "known" / "strongarm" / "spec"),
               "--commit", "abcdef0",
               "--lane-command", f"signoff sim signoff/lane.toml ({case} case)",
               "--strongarm-command", "signoff run signoff/strongarm.toml",
               "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True)


def main():
    update = sys.argv[1:] == ["--update"]
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        for case, lane, message in RUNS:
            out = Path(folder) / f"{case}.rst"
            out.write_text(SENTINEL)
            done = run(case, lane, out)
            expected = CASES / case / "expected.rst"

            if not message:
                if done.returncode:
                    problem = f"exit {done.returncode}: {done.stderr.strip()}"
                elif update:
                    expected.write_text(out.read_text())
                    problem = ""
                elif not expected.is_file():
                    problem = f"{expected} is missing"
                else:
                    problem = "output differs from expected.rst" * (out.read_text() != expected.read_text())
            elif done.returncode == 0:
                problem = "passed on bad input"
            elif message not in done.stderr:
                problem = f"message {done.stderr.strip()!r} lacks {message!r}"
            elif out.read_text() != SENTINEL or list(Path(folder).glob("*.partial")):
                problem = "the output was touched"
            else:
                problem = ""

            failures += bool(problem)
            print(f"datasheet case {case}: " + (f"FAIL, {problem}" if problem else "pass"))
    print(f"datasheet_failures = {failures}")
    return int(failures > 0)


if __name__ == "__main__":
    sys.exit(main())
