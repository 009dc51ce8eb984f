#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
root=$PWD
work=build/flow
results=$work/results/asap7/mdll_ctrl/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" NUM_CORES=2)

fail() {
  echo "flow: $1" >&2
  if [ -n "${2:-}" ] && [ -f "$2" ]; then
    tail -n 30 "$2" >&2
  fi
  exit 1
}

rm -rf "$work"
mkdir -p "$work"

# synthesis to final report
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log" "$work/flow.log"
for file in 6_final.odb 6_final.v 6_final.spef; do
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

worst_setup=""
worst_hold=""
for corner in SLOW FAST; do
  log=$work/sta_${corner,,}.log
  libs=$("${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
  [ -n "$libs" ] || fail "no Liberty files for the ${corner,,} corner"
  FLOW_LIBS=$libs FLOW_RESULTS=$results sta -no_init -no_splash -exit "$work/sta.tcl" > "$log" 2>&1 \
    || fail "OpenSTA stopped at the ${corner,,} corner" "$log"

  # a check_setup warning means paths that the slack would not cover
  if grep -q '^Warning: There \(is\|are\) [0-9]' "$log"; then
    fail "unconstrained or unclocked logic at the ${corner,,} corner" "$log"
  fi

  setup=$(awk '$1 == "result" && $2 == "setup" { print $3 }' "$log")
  hold=$(awk '$1 == "result" && $4 == "hold" { print $5 }' "$log")
  number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
  [[ "$setup" =~ $number && "$hold" =~ $number ]] || fail "no slack in $log" "$log"
  worst_setup=$(awk -v a="$setup" -v b="$worst_setup" 'BEGIN { print (b == "" || a < b) ? a : b }')
  worst_hold=$(awk -v a="$hold" -v b="$worst_hold" 'BEGIN { print (b == "" || a < b) ? a : b }')
done

# routing and antenna violations
drc_report=$work/reports/asap7/mdll_ctrl/base/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
drc=$(grep -c 'violation type' "$drc_report" || true)

cat > "$work/antenna.tcl" <<'EOF'
read_db $::env(FLOW_RESULTS)/6_final.odb
puts "result antenna [check_antennas]"
EOF
FLOW_RESULTS=$results openroad -no_init -no_splash -exit "$work/antenna.tcl" > "$work/antenna.log" 2>&1 \
  || fail "check_antennas stopped" "$work/antenna.log"
antenna=$(awk '$1 == "result" && $2 == "antenna" { print $3 }' "$work/antenna.log")
[[ "$antenna" =~ ^[0-9]+$ ]] || fail "no antenna count in $work/antenna.log" "$work/antenna.log"

# liberty time unit is ps
awk -v setup="$worst_setup" -v hold="$worst_hold" 'BEGIN {
  printf "setup_slack_ns = %.4f\n", setup / 1000
  printf "hold_slack_ns = %.4f\n", hold / 1000
}'
echo "violations = $((drc + antenna))"
