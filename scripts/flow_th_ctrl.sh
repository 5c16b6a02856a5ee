#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-2}

# --write takes the routed netlist into cells/th_ctrl.sp, where a run without it compares
write=0
case "${1:-}" in
  --write) write=1 ;;
  "") ;;
  *) echo "usage: $0 [--write]" >&2; exit 2 ;;
esac
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools
test -n "${FLOW_HOME:-}" || fail "FLOW_HOME is not set"
test -f "$FLOW_HOME/Makefile" || fail "no ORFS Makefile in $FLOW_HOME"
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done

rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# synthesis to the filled, routed and extracted block
orfs > flow.log 2>&1 || fail "ORFS failed, see $work/flow.log"

# the platform's KLayout deck on the final GDS
orfs drc > drc.log 2>&1 || fail "ORFS drc failed, see $work/drc.log"

# sign-off timing, one corner a session
results=$work/results/ihp-sg13g2/th_ctrl/base
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_SDC=$root/flow/th_ctrl.sdc \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $work/timing_$corner.log"
done

echo "flow wall time: $(( $(date +%s) - start )) s" >&2
python3 "$root/scripts/flow_report.py" "$work"

# the committed cells/th_ctrl.sp must be this layout's netlist
python3 "$root/scripts/write_th_ctrl_sp.py" --work "$work" --out "$work/th_ctrl.sp" >&2
if [ "$write" = 1 ]; then
  cp "$work/th_ctrl.sp" "$root/cells/th_ctrl.sp"
elif ! cmp -s "$work/th_ctrl.sp" "$root/cells/th_ctrl.sp"; then
  fail "cells/th_ctrl.sp differs from the routed netlist in $work/th_ctrl.sp; run make netlist"
fi
