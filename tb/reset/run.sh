#!/usr/bin/env bash
# ============================================================================
# run.sh                         Build and run the logic's reset test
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
if ! iverilog -g2012 -o "$work/reset.vvp" -s sescan_reset_tb \
        "$root"/rtl/*.sv "$here/sescan_reset_tb.sv" 2>"$work/build.log"; then
    grep -v "sorry: constant selects in always_\* processes" "$work/build.log" >&2 || true
    echo "run.sh: the reset test did not build" >&2
    exit 1
fi
grep -v "sorry: constant selects in always_\* processes" "$work/build.log" >&2 || true

vvp -n "$work/reset.vvp" >"$work/run.log" 2>&1 || {
    cat "$work/run.log" >&2
    echo "run.sh: the reset test did not run to its end" >&2
    exit 1
}

grep -v "^reset_unknown_outputs\|\$finish called" "$work/run.log" >&2 || true
grep "^reset_unknown_outputs = [0-9][0-9]*$" "$work/run.log" || {
    echo "run.sh: the reset test printed no count" >&2
    exit 1
}
