#!/usr/bin/env bash
# euplo_cal reset test
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
work="$root/build/reset"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# check the tools and the cell models
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "reset: $tool is not on PATH" >&2; exit 1; }
done
for file in "$liberty" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "reset: missing $file" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# simulate one netlist and keep its count
run() {
  local tag=$1; shift
  echo "reset: compiling the testbench on the $tag netlist"
  if ! iverilog -g2012 -o "$work/$tag.vvp" "$@" > "$work/$tag.compile.log" 2>&1; then
    cat "$work/$tag.compile.log" >&2
    echo "reset: compile failed ($tag)" >&2
    exit 1
  fi
  echo "reset: simulating ($tag)"
  if ! vvp -n "$work/$tag.vvp" "+tag=$tag" > "$work/$tag.log" 2>&1; then
    cat "$work/$tag.log" >&2
    echo "reset: simulation failed ($tag)" >&2
    exit 1
  fi
  grep '^reset tb' "$work/$tag.log" || true
  local count
  count=$(sed -n "s/^unknown_outputs_$tag = \([0-9][0-9]*\)\$/\1/p" "$work/$tag.log")
  if [ -z "$count" ] || ! grep -q '^reset tb.*edges checked' "$work/$tag.log"; then
    echo "reset: the $tag run printed no count" >&2
    exit 1
  fi
  grep -E "^(unknown_outputs|value_errors|edges)_$tag = " "$work/$tag.log"
  eval "count_$tag=$count"
}

# run the RTL
run rtl tb/euplo_cal_reset_tb.sv rtl/euplo_cal.sv

# synthesise to sky130_fd_sc_hd cells
echo "reset: synthesising euplo_cal to sky130_fd_sc_hd cells in Yosys"
if ! yosys -q -l "$work/synth.log" -p "
    read_slang $root/rtl/euplo_cal.sv --top euplo_cal
    synth -top euplo_cal -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
    opt_clean
    write_verilog -noattr $work/euplo_cal_gates.v" > /dev/null 2>&1; then
  tail -n 20 "$work/synth.log" >&2
  echo "reset: synthesis failed" >&2
  exit 1
fi
grep -q 'sky130_fd_sc_hd__df' "$work/euplo_cal_gates.v" || { echo "reset: the netlist has no registers" >&2; exit 1; }

# run the gates with the kit's functional models
run gates -DFUNCTIONAL -DUNIT_DELAY=#1 tb/euplo_cal_reset_tb.sv "$work/euplo_cal_gates.v" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"

echo "unknown_outputs = $((count_rtl + count_gates))"
