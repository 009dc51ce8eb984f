#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
root=$PWD
work=build/flow
results=$work/results/asap7/mdll_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" NUM_CORES=2)

source benches/flow_figures.sh

rm -rf "$work"
mkdir -p "$work"

# synthesis to final report
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log" "$work/flow.log"
for file in 1_2_yosys.v 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done

# sign-off timing, one corner a session
cat > "$work/sta.tcl" <<'EOF'
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design mdll_ctrl
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2
puts "result setup [worst_slack -max] hold [worst_slack -min]"
EOF

declare -A setup hold
for corner in SLOW FAST; do
  name=${corner,,}
  log=$work/sta_$name.log
  libs=$("${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
  [ -n "$libs" ] || fail "no Liberty files for the $name corner"
  FLOW_LIBS=$libs FLOW_RESULTS=$results sta -no_init -no_splash -exit "$work/sta.tcl" > "$log" 2>&1 \
    || fail "OpenSTA stopped at the $name corner" "$log"

  # a check_setup warning means paths that the slack would not cover
  if grep -q '^Warning: There \(is\|are\) [0-9]' "$log"; then
    fail "unconstrained or unclocked logic at the $name corner" "$log"
  fi

  setup[$name]=$(result setup "$log")
  hold[$name]=$(result hold "$log")
  figure "setup slack" "${setup[$name]}" 1e6 "$log"
  figure "hold slack" "${hold[$name]}" 1e6 "$log"
done

# routing and antenna violations, and the area of the logic cells
drc_report=$work/reports/asap7/mdll_ctrl/base/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
drc=$(grep -c 'violation type' "$drc_report" || true)

cat > "$work/final.tcl" <<'EOF'
read_db $::env(FLOW_RESULTS)/6_final.odb
puts "result antenna [check_antennas]"

# taps, fillers and decaps are not logic
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![regexp {^(TAPCELL|FILLER|DECAP)} [$master getName]]} {
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
puts "result area $area"
EOF
FLOW_RESULTS=$results openroad -no_init -no_splash -exit "$work/final.tcl" > "$work/final.log" 2>&1 \
  || fail "the check of the routed design stopped" "$work/final.log"
antenna=$(result antenna "$work/final.log")
area=$(result area "$work/final.log")
[[ "$antenna" =~ ^[0-9]+$ ]] || fail "no antenna count in $work/final.log" "$work/final.log"
figure "logic area" "$area" 1e6 "$work/final.log"

# the logic test on the synthesised and routed netlists
declare -A failures
for stage in synthesised:1_2_yosys.v routed:6_final.v; do
  name=${stage%%:*}
  log=$work/test_$name.log
  bash tests/logic/run.sh "$results/${stage#*:}" > "$log" 2>&1 || true
  counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
  [ -n "$counts" ] || fail "the logic test on the $name netlist gave no result" "$log"
  failures[$name]=$(awk '{ print $3 }' <<< "$counts")
  grep '^case .*: fail$' "$log" | sed "s/^/$name netlist: /" >&2 || true
done

# Liberty time unit is ps
for name in slow fast; do
  awk -v name="$name" -v setup="${setup[$name]}" -v hold="${hold[$name]}" 'BEGIN {
    printf "setup_slack_%s_ns = %.4f\n", name, setup / 1000
    printf "hold_slack_%s_ns = %.4f\n", name, hold / 1000
  }'
done
awk -v slack="$(worst "${setup[slow]}" "${setup[fast]}")" 'BEGIN { printf "setup_slack_ns = %.4f\n", slack / 1000 }'
awk -v slack="$(worst "${hold[slow]}" "${hold[fast]}")" 'BEGIN { printf "hold_slack_ns = %.4f\n", slack / 1000 }'
echo "violations = $((drc + antenna))"
echo "synthesised_failures = ${failures[synthesised]}"
echo "routed_failures = ${failures[routed]}"
awk -v area="$area" 'BEGIN { printf "area_um2 = %.2f\n", area }'

# a netlist that fails the logic test is not a product, whatever its slack
if [ "${failures[synthesised]}" -ne 0 ] || [ "${failures[routed]}" -ne 0 ]; then
  fail "the logic test fails on the netlists"
fi
