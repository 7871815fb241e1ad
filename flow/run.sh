#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/ihp-sg13g2/blorx_seq/base
reports=$run/reports/ihp-sg13g2/blorx_seq/base
logs=$run/logs/ihp-sg13g2/blorx_seq/base
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

fail() {
    echo "flow: $*" >&2
    exit 1
}

# STOCK FLOW
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    > "$run/flow.log" 2>&1 || { tail -n 40 "$run/flow.log" >&2; fail "stock flow failed, see $run/flow.log"; }
echo "flow: stock flow took $((SECONDS - start)) s"

# ROUTING AND ANTENNA VIOLATIONS
# Both reports are empty when clean, so each count is checked against the flow's metrics too.
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
[[ -f $drc_report ]] || fail "no routing DRC report"
[[ -f $antenna_report ]] || fail "no antenna report"
drc=$(awk '/^violation type:/ { n++ } END { print n + 0 }' "$drc_report")
antenna=$(awk '/^Net: / { n++ } END { print n + 0 }' "$antenna_report")
python3 - "$logs/5_2_route.json" "$drc" "$antenna" <<'EOF' || fail "violation counts disagree with the route metrics"
import json, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
sys.exit(0 if (drc, antenna) == (int(sys.argv[2]), int(sys.argv[3])) else 1)
EOF

# POWER-DOWN RECORDING
iverilog -g2012 -o "$run/standby.vvp" "$root/flow/standby_tb.sv" "$results/6_final.v" \
    "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$run/standby_build.log" 2>&1 \
    || { cat "$run/standby_build.log" >&2; fail "gate-level build failed"; }
vvp -n "$run/standby.vvp" +vcd="$run/standby.vcd" > "$run/standby.log" 2>&1 \
    || { cat "$run/standby.log" >&2; fail "gate-level power-down run failed"; }
grep -q "^standby recorded" "$run/standby.log" || fail "gate-level power-down run did not finish"

# SIGN-OFF TIMING AND POWER, ONE CORNER AT A TIME
# The power figure is an estimate: OpenSTA's Liberty power with the activity of the recorded run.
for corner in slow:sg13g2_stdcell_slow_1p08V_125C:1.08 fast:sg13g2_stdcell_fast_1p32V_m40C:1.32; do
    IFS=: read -r name liberty vddd <<< "$corner"
    log=$run/sta_$name.log
    LIBERTY=$kit/lib/$liberty.lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
        SDC=$root/flow/blorx_seq.sdc VCD=$run/standby.vcd VDDD=$vddd \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "OpenSTA failed at the $name corner"; }
    grep -Eq '^unannotated +0$' "$log" || fail "power-down activity does not cover every pin at the $name corner"
    for figure in setup_slack_ns hold_slack_ns vddd_pd_ua; do
        grep -Eq "^$figure = -?[0-9.]+$" "$log" || fail "no $figure at the $name corner"
    done
    awk -v name="$name" '$2 == "=" { value[$1] = $3 }
        END { printf "flow: %s corner: setup slack %s ns, hold slack %s ns, VDDD in power-down %s uA\n",
              name, value["setup_slack_ns"], value["hold_slack_ns"], value["vddd_pd_ua"] }' "$log"
done

# POWER-DOWN CURRENT ON TRANSISTORS
# The kit has no Liberty at the fast process and 125 C, where leakage is largest, so the routed
# netlist is also simulated on the kit's cell transistors there (no wire parasitics).
python3 "$root/flow/standby.py" "$results/6_final.v" "$run/standby_spice" > "$run/standby_spice.out" 2>&1 \
    || { cat "$run/standby_spice.out" >&2; fail "transistor-level power-down run failed"; }
transistor_ua=$(sed -n 's/^vddd_pd_ua = \([0-9.e+-]*\)$/\1/p' "$run/standby_spice.out")
[[ -n $transistor_ua ]] || fail "no current from the transistor-level power-down run"

# FIGURES
echo "violations = $((drc + antenna))"
cat "$run"/sta_slow.log "$run"/sta_fast.log | awk '
    $1 == "setup_slack_ns" && (setup == "" || $3 < setup) { setup = $3 }
    $1 == "hold_slack_ns" && (hold == "" || $3 < hold) { hold = $3 }
    $1 == "vddd_pd_ua" && (current == "" || $3 > current) { current = $3 }
    END {
        print "setup_slack_ns = " setup
        print "hold_slack_ns = " hold
        print "vddd_pd_liberty_ua = " current
    }'
echo "vddd_pd_ua = $transistor_ua"
echo "flow: $((SECONDS - start)) s in all"
