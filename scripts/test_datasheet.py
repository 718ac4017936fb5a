#!/usr/bin/env python3
# ============================================================================
# test_datasheet.py           Known-answer and bad-input tests of datasheet.py
# ============================================================================
"""usage: python3 scripts/test_datasheet.py [--update]

Runs scripts/datasheet.py on the small runs in tests/cases/datasheet/. The
known and missing cases must write exactly their expected.rst; the others
must fail with the given message and leave the output file as it was. A
run with report.json is then checked against a commit of a scratch copy.
--update rewrites the expected files, which are then read before committing."""

import hashlib
import json
import shutil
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
    ("unchecked", "unchecked", "cannot be checked"),
]


def run(case, lane, out, root=CASES, commit="abcdef0"):
    command = [sys.executable, str(SCRIPT), "--root", str(root),
               "--lane", str(root / lane / "lane" / "spec"),
               "--strongarm", str(root / "known" / "strongarm" / "spec"),
               "--commit", commit,
               "--lane-command", f"signoff sim signoff/lane.toml ({case} case)",
               "--strongarm-command", "signoff run signoff/strongarm.toml",
               "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True)


def committed_runs(folder):
    """Problems of a run with report.json, checked against a commit of a scratch repository."""
    root = Path(folder) / "repository"
    shutil.copytree(CASES, root)
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    for words in (["init", "-q"], ["add", "signoff"], ["commit", "-q", "-m", "configuration"]):
        subprocess.run(git + words, check=True, capture_output=True)
    digest = hashlib.sha256((root / "signoff" / "lane.toml").read_bytes()).hexdigest()
    report = root / "unchecked" / "lane" / "report.json"
    problems = []
    for case, written, expected in (("committed", digest, "1 tracked input checked"), ("changed", "0" * 64, "differs from commit")):
        report.write_text(json.dumps({"name": "lane", "inputs": {"signoff/lane.toml": written}}))
        out = Path(folder) / f"{case}.rst"
        done = run(case, "unchecked", out, root, "HEAD")
        text = done.stdout + done.stderr + (out.read_text() if out.is_file() else "")
        if expected not in text or bool(done.returncode) != (case == "changed"):
            problems.append(f"{case}: exit {done.returncode}, {expected!r} not found")
    return problems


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

        problems = committed_runs(folder)
        failures += len(problems)
        print("datasheet cases committed, changed: " + ("FAIL, " + "; ".join(problems) if problems else "pass"))
    print(f"datasheet_failures = {failures}")
    return int(failures > 0)


if __name__ == "__main__":
    sys.exit(main())
