#!/usr/bin/env bash
# flow/logic_power.sh [DIR]: the controller's power at 10 MHz for the power bench (R17), from
# this run alone: Yosys synthesises rtl/ (read_slang, SYNTHESIS set: the clock gates are the
# kit's sg13g2_lgcp_1) onto the typical sg13g2_stdcell library with the flow's excluded cells;
# Icarus runs the synthesised netlist on the kit's cell models through flow/activity_tb.sv (a
# transfer at every decision slot, the most the controller makes); OpenSTA reads that
# activity and reports the power with the typical Liberty (1.2 V, 25 C). No clock tree and no
# wires: the routed figure of the flow bench (flow.power_mw) holds those and is higher.
# Prints 'logic_p_mw = X' and its parts; works in DIR (default build/logic_power, emptied
# first; under signoff, $SIGNOFF_DIR/logic_power). Exits non-zero if any step cannot run.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
die() { echo "flow/logic_power.sh: $*" >&2; exit 1; }
DIR=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/logic_power}}
DIR=${DIR:-build/logic_power}
LIB=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
MODELS=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$LIB" "$MODELS/sg13g2_stdcell.v" "$MODELS/sg13g2_udp.v"; do [[ -r "$f" ]] || die "missing $f"; done
for t in yosys iverilog vvp sta; do command -v $t > /dev/null || die "$t is not on PATH"; done
RTL=(rtl/addcfc_cg.sv rtl/addcfc_detff.sv rtl/addcfc_sync.sv rtl/addcfc_ctrl.sv)
rm -rf "$DIR"; mkdir -p "$DIR"; DIR=$(cd "$DIR" && pwd)

# Synthesis. The cells the flow's platform excludes stay excluded, but for the clock gate.
dont_use=$(bash flow/dont_use.sh) || die "the platform's DONT_USE_CELLS could not be read"
dont_use=$(for c in $dont_use; do printf -- '-dont_use %s ' "$c"; done)
cat > "$DIR/synth.ys" <<YS
read_liberty -lib $LIB
read_slang -D SYNTHESIS ${RTL[*]/#/$ROOT/} --top addcfc_ctrl
synth -top addcfc_ctrl -flatten
dfflibmap -liberty $LIB $dont_use
abc -liberty $LIB $dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
check -assert -mapped
stat -liberty $LIB
write_verilog -noattr $DIR/addcfc_ctrl_syn.v
YS
yosys -q -l "$DIR/synth.log" -s "$DIR/synth.ys" > /dev/null 2>&1 \
    || { tail -15 "$DIR/synth.log" >&2; die "Yosys could not synthesise addcfc_ctrl (log: $DIR/synth.log)"; }
icg=$(grep -c '^ *sg13g2_lgcp_1 ' "$DIR/addcfc_ctrl_syn.v" || true)
[[ "$icg" -gt 0 ]] || die "the synthesised netlist has no sg13g2_lgcp_1: rtl/addcfc_cg.sv was not read under SYNTHESIS"

# Activity: the synthesised netlist on the kit's models (zero delay).
iverilog -g2012 -o "$DIR/tb.vvp" -s activity_tb "$DIR/addcfc_ctrl_syn.v" "$MODELS/sg13g2_stdcell.v" \
    "$MODELS/sg13g2_udp.v" flow/activity_tb.sv > "$DIR/compile.log" 2>&1 \
    || { grep -v 'sorry: ifnone' "$DIR/compile.log" | tail -5 >&2; die "activity_tb did not compile on the synthesised netlist"; }
if grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$DIR/compile.log" | grep -q .; then
    grep -v 'sorry: ifnone' "$DIR/compile.log" | head -5 >&2
    die "activity_tb compiled with messages other than the models' ifnone paths"
fi
( cd "$DIR" && vvp -n tb.vvp > run.log 2>&1 ) || die "activity_tb did not run (log: $DIR/run.log)"
[[ $(sed -n 's/^activity_windows = //p' "$DIR/run.log") == 10 ]] \
    || die "activity_tb did not see its ten windows (log: $DIR/run.log)"

# Power: OpenSTA, typical Liberty, the flow's SDC (10 MHz), the run's activity.
cat > "$DIR/power.tcl" <<TCL
read_liberty $LIB
read_verilog $DIR/addcfc_ctrl_syn.v
link_design addcfc_ctrl
read_sdc $ROOT/flow/addcfc_ctrl.sdc
read_vcd -scope activity_tb/dut $DIR/activity.vcd
report_activity_annotation
report_power
TCL
sta -no_init -no_splash -exit "$DIR/power.tcl" > "$DIR/power.log" 2>&1 \
    || { tail -5 "$DIR/power.log" >&2; die "OpenSTA stopped (log: $DIR/power.log)"; }
grep -qE '^unannotated +0$' "$DIR/power.log" || die "the VCD left pins without activity (log: $DIR/power.log)"
read -r p_int p_sw p_leak p_tot < <(sed -nE 's/^Total +(\S+) +(\S+) +(\S+) +(\S+).*/\1 \2 \3 \4/p' "$DIR/power.log") \
    || die "OpenSTA's power report has no Total line (log: $DIR/power.log)"
[[ -n "${p_tot:-}" ]] || die "OpenSTA's power report has no Total line (log: $DIR/power.log)"
cells=$(awk '/cells$/ {n=$1} END {print n}' "$DIR/synth.log")
python3 -c '
import sys
t, i, s, l = (float(x) * 1e3 for x in sys.argv[1:5])
print(f"logic_p_mw = {t:.5f}")
print(f"logic_p_internal_mw = {i:.5f}")
print(f"logic_p_switching_mw = {s:.5f}")
print(f"logic_p_leakage_mw = {l:.6f}")' "$p_tot" "$p_int" "$p_sw" "$p_leak"
echo "logic_cells = ${cells:?no cell count in the synthesis log}"
