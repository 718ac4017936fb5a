#!/usr/bin/env bash
# ============================================================================
# run.sh                         Build and run the logic's unit test
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v iverilog >/dev/null || { echo "run.sh: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null      || { echo "run.sh: vvp not found" >&2; exit 1; }

# Icarus reports every constant part-select in an always_comb as a "sorry"
# about its sensitivity list. Those lines are dropped and every other
# message is kept.
if ! iverilog -g2012 -o "$work/unit.vvp" -s sescan_unit_tb \
        "$root"/rtl/*.sv "$here/sescan_unit_tb.sv" 2>"$work/build.log"; then
    grep -v "sorry: constant selects in always_\* processes" "$work/build.log" >&2 || true
    echo "run.sh: the unit test did not build" >&2
    exit 1
fi
grep -v "sorry: constant selects in always_\* processes" "$work/build.log" >&2 || true

vvp -n "$work/unit.vvp" | grep -v "\$finish called" | tee "$work/run.log"
grep -q "^unit_failures = 0$" "$work/run.log" || { echo "run.sh: the unit test failed" >&2; exit 1; }
