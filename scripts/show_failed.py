#!/usr/bin/env python3
# ============================================================================
# show_failed.py               Items a signoff run failed outside the pending list
# ============================================================================
"""Prints, from a signoff report, the items that failed and are not on the
pending list, so that the tail of a long CI log names them.

usage: show_failed.py build/signoff/NAME/report.json

It only repeats what signoff wrote; it judges nothing. A report that is
missing or cannot be read is said so, with exit code 2."""

import json
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: show_failed.py REPORT_JSON")
    path = Path(sys.argv[1])
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"show_failed: cannot read {path}: {error}")
        sys.exit(2)
    shown = 0
    for check, body in checks.items():
        if not isinstance(body, dict):
            continue
        before = shown
        for item in body.get("items", []):
            if item.get("status") in ("pass", "n/a") or item.get("pending"):
                continue
            print(f"  {check}: {item.get('status')} {item.get('name')}: {item.get('text', '')}")
            shown += 1
        if body.get("status") == "fail" and shown == before:
            print(f"  {check}: fail, with no failed item of its own (see the log above)")
            shown += 1
    if not shown:
        print(f"  {path} lists no failed item outside the pending list")


if __name__ == "__main__":
    main()
