#!/usr/bin/env bash
# flow/bench.sh: the flow bench (signoff bench 'flow'). Runs the controller through the stock
# flow afresh (flow/run.sh) into its own folder, then judges the routed layout in that run:
#   violations         DRC violations left after detailed routing (the router's own count)
#   slack_slow_ns      worst setup or hold slack, slow library (1.08 V, 125 C), RC x 1.11
#   slack_fast_ns      worst setup or hold slack, fast library (1.32 V, -40 C), RC x 0.89
#   setup_*_ns, hold_*_ns, slack_typ_ns    the same split, and at typical (1.2 V, 25 C)
#   power_mw           routed, typical library, 10 MHz, with the activity of the routed netlist's
#                      own run (flow/activity_tb.sv: a transfer at every slot, the most there is)
#   power_vectorless_mw  the same with OpenSTA's default activities, for comparison
#   cells, area_um2    instances but fillers and taps, and their area
#   icg_count          sg13g2_lgcp_1 cells with their CLK pin on the clock network (R18: 4)
#   clock_latches      latches with a pin on a clock net (R18: 0)
#   clock_logic_gates  logic gates (AND and any other but buffers, inverters, ICGs) with an
#                      input on a clock net, and flops with a clock on a data pin (R18: 0)
#   latches            latch cells in the netlist (COUNT's 24), each with a Liberty view and a
#                      Verilog model (the reset test compiles them)
#   reset_x_outputs    output bits unknown after reset in Icarus on the flow's netlist (R17)
#   reset_rtl_mismatches  samples at which the routed netlist's outputs differ from the RTL's in
#                      the same run (two windows after reset, zero delay)
# Each STA session loads one corner (flow/sta.tcl). Any step that cannot run stops the bench
# with a message naming it, and nothing further is printed.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
die() { echo "flow/bench.sh: $*" >&2; exit 1; }
OUT=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
OUT=${OUT:-build/flow-bench}
PLAT=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
MODELS=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$PLAT/rcx_patterns.rules" "$MODELS/sg13g2_stdcell.v" "$MODELS/sg13g2_udp.v" \
         "$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
         "$PLAT/lib/sg13g2_stdcell_typ_1p20V_25C.lib"; do
    [[ -r "$f" ]] || die "missing $f"
done
for t in openroad iverilog vvp; do command -v $t > /dev/null || die "$t is not on PATH"; done

bash flow/run.sh "$OUT" || die "the flow did not finish"
OUT=$(cd "$OUT" && pwd)
RES=$OUT/results/ihp-sg13g2/addcfc_ctrl/base
LOGS=$OUT/logs/ihp-sg13g2/addcfc_ctrl/base

# DRC after detailed routing: the router's count in its metrics, and its report agrees.
drc=$(python3 -c '
import json, sys
d = json.load(open(sys.argv[1]))
v = d.get("detailedroute__route__drc_errors")
if v is None: sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(int(v))' "$LOGS/5_2_route.json") || die "the router's DRC count could not be read"
rpt=$OUT/reports/ihp-sg13g2/addcfc_ctrl/base/5_route_drc.rpt
[[ -e "$rpt" ]] || die "the router wrote no DRC report ($rpt)"
nrpt=$(grep -c '^violation type: ' "$rpt" || true)
[[ "$nrpt" == "$drc" ]] || die "the router's DRC report lists $nrpt violations, its metrics $drc"

# Gate-level runs of the routed netlist in Icarus with the kit's cell models (zero delay):
# the reset test (R17) and the activity run for the power figure.
# gatesim TB DIR NETLIST [MORE...]: compile flow/TB.sv with NETLIST (and MORE) into DIR, run it there.
gatesim() {
    local tb=$1 dir=$2 netlist=$3; shift 3
    iverilog -g2012 -o "$dir/tb.vvp" -s "$tb" "$netlist" "$MODELS/sg13g2_stdcell.v" \
        "$MODELS/sg13g2_udp.v" "$@" "flow/$tb.sv" > "$dir/compile.log" 2>&1 \
        || { grep -v 'sorry: ifnone with an edge-sensitive path' "$dir/compile.log" | tail -5 >&2
             die "$tb did not compile on the flow's netlist"; }
    # Icarus's only complaints may be the models' 'ifnone' specify paths, which it skips.
    if grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$dir/compile.log" | grep -q .; then
        grep -v 'sorry: ifnone' "$dir/compile.log" | head -5 >&2
        die "$tb compiled with messages other than the models' ifnone paths"
    fi
    ( cd "$dir" && vvp -n tb.vvp > run.log 2>&1 ) || die "$tb did not run (log: $dir/run.log)"
    grep -q '\$finish called' "$dir/run.log" || die "$tb did not reach its end (log: $dir/run.log)"
}
# The reset test runs the routed netlist (renamed addcfc_ctrl_routed) beside the RTL.
mkdir -p "$OUT/reset" "$OUT/activity"
sed '1,/^module /s/^module addcfc_ctrl (/module addcfc_ctrl_routed (/' "$RES/6_final.v" > "$OUT/reset/routed.v"
grep -q '^module addcfc_ctrl_routed (' "$OUT/reset/routed.v" || die "the flow's netlist has no module addcfc_ctrl to rename"
gatesim reset_tb "$OUT/reset" "$OUT/reset/routed.v" rtl/addcfc_cg.sv rtl/addcfc_detff.sv rtl/addcfc_sync.sv rtl/addcfc_ctrl.sv
for k in reset_x_outputs reset_x_in_reset reset_windows reset_phi2_pulses reset_rtl_mismatches; do
    grep -qE "^$k = [0-9]+$" "$OUT/reset/run.log" || die "the reset test printed no $k"
done
[[ $(sed -n 's/^reset_windows = //p' "$OUT/reset/run.log") -gt 0 ]] \
    || die "the routed controller never ended a window after reset: the reset test saw no WIN"
gatesim activity_tb "$OUT/activity" "$RES/6_final.v"
[[ $(sed -n 's/^activity_windows = //p' "$OUT/activity/run.log") == 10 ]] \
    || die "the activity run did not see its ten windows (log: $OUT/activity/run.log)"
[[ -s "$OUT/activity/activity.vcd" ]] || die "the activity run wrote no VCD"

# Timing at each corner, one session each; then power and the clock network at typical.
mkdir -p "$OUT/sta"
figs=$OUT/sta/figures.txt; : > "$figs"
for c in "slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11" \
         "fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89" \
         "typ sg13g2_stdcell_typ_1p20V_25C.lib 1.0"; do
    set -- $c
    ( cd "$OUT/sta" && STA_ODB=$RES/6_final.odb STA_LIB=$PLAT/lib/$2 STA_SDC=$ROOT/flow/addcfc_ctrl.sdc \
        STA_RCX=$PLAT/rcx_patterns.rules STA_CORNER=$1 STA_RC=$3 \
        STA_VCD=$OUT/activity/activity.vcd STA_VCD_SCOPE=activity_tb/dut \
        openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta.tcl" > "$1.log" 2>&1 ) \
        || { tail -5 "$OUT/sta/$1.log" >&2; die "OpenSTA at the $1 corner stopped (log: $OUT/sta/$1.log)"; }
    grep -E '^[a-z0-9_]+ = -?[0-9.]+(e[-+]?[0-9]+)?$' "$OUT/sta/$1.log" >> "$figs" || true
    grep -qE "^slack_$1_ns = " "$OUT/sta/$1.log" || die "OpenSTA at the $1 corner printed no slack"
done
for k in power_mw power_vectorless_mw cells area_um2 latches icg_count clock_latches clock_logic_gates; do
    grep -q "^$k = " "$figs" || die "the typical session printed no $k"
done

echo "violations = $drc"
cat "$figs"
grep -E '^reset_[a-z0-9_]+ = [0-9]+$|^    unknown:|^    mismatch' "$OUT/reset/run.log"
echo "runtime_s = $SECONDS"
