#!/usr/bin/env bash
# ============================================================================
# run.sh                         Logic bench on the model, then reset test
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$root/build/logic

# A build folder copied from another checkout keeps that checkout's CMake
# cache, which CMake refuses, so it is built afresh here.
if [ -f "$build/CMakeCache.txt" ] && ! grep -qx "CMAKE_CACHEFILE_DIR:INTERNAL=$build" "$build/CMakeCache.txt"; then
    rm -rf "$build"
fi
mkdir -p "$build"

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
if ! cmake -S "$here" -B "$build" -DCMAKE_BUILD_TYPE=Release >"$build/configure.log" 2>&1; then
    cat "$build/configure.log" >&2
    fail "the logic bench did not configure"
fi
if ! make -C "$build" -j2 logic_bench >"$build/build.log" 2>&1; then
    tail -n 40 "$build/build.log" >&2
    fail "the logic bench did not build"
fi

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------
# Every check goes to stderr, the figures to stdout.
if ! "$build/logic_bench" "$root/tests/cases/logic/lane.param" >"$build/bench.log" 2>&1; then
    cat "$build/bench.log" >&2
    fail "the logic bench did not run to its end"
fi
grep -v "^failures = \|^cases = " "$build/bench.log" >&2 || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$build/bench.log")
cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$build/bench.log")
[ -n "$failures" ] && [ -n "$cases" ] || fail "the logic bench printed no figures"

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
[ -x "$root/tb/reset/run.sh" ] || fail "tb/reset/run.sh is missing"
if ! "$root/tb/reset/run.sh" >"$build/reset.log"; then
    cat "$build/reset.log" >&2
    fail "the reset test did not run to its end"
fi
unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$build/reset.log")
[ -n "$unknown" ] || fail "the reset test printed no count"

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknown_outputs = $unknown"
