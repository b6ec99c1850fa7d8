#!/usr/bin/env bash
# euplo_cal through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-$(nproc)}"
work="$root/build/flow"

# check the tools
for tool in make yosys openroad sta tclsh; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd under $PDK_ROOT" >&2; exit 1; }

# start afresh
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base)

# run synthesis to the final report, then the platform's KLayout DRC
start=$SECONDS
for target in all drc; do
  echo "flow: make $target in $work (NUM_CORES=$NUM_CORES)"
  if ! "${orfs[@]}" "$target" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: make $target failed (log in $work/flow.log)" >&2
    exit 1
  fi
done
echo "flow: routed and checked in $((SECONDS - start)) s"

# read the reports and time each corner alone
echo "flow: reading the reports and timing each corner"
tclsh "$root/flow/report.tcl" "$work"
