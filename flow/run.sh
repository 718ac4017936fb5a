#!/usr/bin/env bash
# ============================================================================
# run.sh                       Stock ORFS flow of the logic, six figures
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run=$SIGNOFF_DIR/flow
else
    run=${FLOW_RUN:-$root/build/flow}
fi
# signoff runs each bench with one thread, which nproc reports, so the
# machine's own count is read.
all_cores=$(nproc --all)
cores=${FLOW_CORES:-$(( all_cores < 4 ? all_cores : 4 ))}

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the flow's folder"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
[ -x /usr/bin/time ] || fail "/usr/bin/time is missing"

# ----------------------------------------------------------------------------
# Run folder and platform copy
# ----------------------------------------------------------------------------
# The platform is linked entry by entry, with the derate as its derate.tcl.
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "${run:?}"/*
platform=$run/platform/sky130hd
mkdir -p "$platform"
for entry in "$FLOW_HOME/platforms/sky130hd"/*; do
    ln -s "$(readlink -f "$entry")" "$platform/$(basename "$entry")"
done
[ ! -e "$platform/derate.tcl" ] || fail "the stock platform has its own derate.tcl"
cp "$here/derate.tcl" "$platform/derate.tcl"

# ----------------------------------------------------------------------------
# Flow, up to the final report
# ----------------------------------------------------------------------------
# Idle OpenMP workers sleep instead of spinning, which otherwise bills the
# serial stretches of global routing on every core.
export OMP_WAIT_POLICY=PASSIVE

logs=$run/logs/sky130hd/sescan_logic/base
echo "run.sh: flow in $run on $cores cores" >&2
if ! (cd "$run" && /usr/bin/time -f "wall_s = %e\ncpu_s = %U %S" -o "$run/time.txt" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
        PLATFORM_DIR="$platform" NUM_CORES="$cores" "$logs/6_report.log") >"$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "a flow step failed (log in $run/flow.log)"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$here/figures.py" "$run"
