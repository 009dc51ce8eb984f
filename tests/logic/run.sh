#!/usr/bin/env bash
# usage: run.sh [netlist.v]
# Without an argument the test runs on rtl/mdll_ctrl.sv. A netlist from the flow runs with the
# kit's cell models.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build"
work=$(mktemp -d "$root/build/logic.XXXXXX")
trap 'rm -rf "$work"' EXIT

if [ $# -eq 0 ]; then
  design=("$root/rtl/mdll_ctrl.sv")
else
  [ -s "$1" ] || { echo "logic test: no netlist at $1" >&2; exit 1; }
  : "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
  cells=$FLOW_HOME/platforms/asap7/verilog/stdcell
  # dff.v repeats the flip-flops of the SEQ library for Verilator, so it is left out
  design=("$(realpath "$1")" "$cells"/asap7sc7p5t_*.v "$cells/empty.v")
fi

# the cell models' specify blocks are not simulated, and Icarus says so once for each path
iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -Wno-portbind -Wno-sensitivity-entire-array \
  -o "$work/mdll_ctrl_tb.vvp" "$root/tests/logic/mdll_ctrl_tb.sv" "${design[@]}" \
  2> >(grep -v 'sorry: ifnone with an edge-sensitive path' >&2)

# -N turns the bench's $stop into an exit code of 1
cd "$work"
vvp -N mdll_ctrl_tb.vvp
