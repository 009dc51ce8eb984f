#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build"
work=$(mktemp -d "$root/build/logic.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -Wno-timescale -o "$work/mdll_ctrl_tb.vvp" \
  "$root/tests/logic/mdll_ctrl_tb.sv" "$root/rtl/mdll_ctrl.sv"

# -N turns the bench's $stop into an exit code of 1
cd "$work"
vvp -N mdll_ctrl_tb.vvp
