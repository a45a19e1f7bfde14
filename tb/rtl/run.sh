#!/usr/bin/env bash
# rtl-test: the controller's RTL bench (Icarus) on the product RTL, on a copy with a 5-bit
# COUNT (so that saturation and its OVF are exercised), and around the real-number model
# (model/addcfc_model.sv at its design values for tt, tests/cases/model_params_design.tcl); then
# the Yosys synthesis check and the d_cosim deck benches/blocks/ctrl_cosim.sp (after 'make rtl'),
# once as it stands and once with window lengths given through d_cosim.
# The planted bugs that the bench must catch are signoff's [[fault]] entries
# (tests/faults/*.patch), not run here.
# Prints the product's test lines, one line per copy, and at the end
# 'failures = N' and 'checks = M'. Exits non-zero if a bench, the synthesis or the deck
# cannot run to its end; a check that runs and fails is counted in 'failures'.
set -euo pipefail
cd "$(dirname "$0")/../.."
OUT=build/rtl/test
RTL=(rtl/addcfc_cg.sv rtl/addcfc_detff.sv rtl/addcfc_sync.sv rtl/addcfc_ctrl.sv)
TB=tb/rtl/addcfc_ctrl_tb.sv
rm -rf "$OUT"; mkdir -p "$OUT"

die() { echo "rtl-test: $*" >&2; exit 1; }

# run_bench DIR DEFINE SOURCES...: compile and run (with the plusargs in PLUSARGS); the log must
# end with its summary.
PLUSARGS=()
run_bench() {
    local dir=$1 def=$2; shift 2
    mkdir -p "$dir"
    iverilog -g2012 -Wno-timescale $def -o "$dir/tb.vvp" -s addcfc_ctrl_tb "$@" "$TB" > "$dir/compile.log" 2>&1 \
        || { cat "$dir/compile.log" >&2; return 1; }
    # the bench bounds itself in simulated time (every wait has a tick count); no clock limit
    vvp -n "$dir/tb.vvp" "${PLUSARGS[@]}" > "$dir/tb.log" 2>&1 || return 1
    grep -q '^failures = [0-9]\+$' "$dir/tb.log" && grep -q '^checks = [0-9]\+$' "$dir/tb.log" \
        && grep -q '\$finish called' "$dir/tb.log"
}
figure() { sed -n "s/^$1 = \([0-9]\+\)$/\1/p" "$2" | tail -1; }

# Icarus 13 or later: the bench is SystemVerilog that Icarus 12 does not take, and d_cosim
# runs Icarus 13's libvvp.
ivl=$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]\+\)\..*/\1/p' | head -1)
[[ -n "$ivl" && "$ivl" -ge 13 ]] || die "needs Icarus Verilog 13 or later on PATH (found: ${ivl:-none})"
command -v yosys > /dev/null || die "yosys is not on PATH"
command -v ngspice > /dev/null || die "ngspice is not on PATH"
command -v tclsh > /dev/null || die "tclsh is not on PATH"
echo "tools: $(iverilog -V 2>&1 | head -1); $(yosys -V); $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]\+' | head -1)"

fails=0; checks=0

# 1. The product.
run_bench "$OUT/product" "" "${RTL[@]}" || die "the bench did not compile or run to its end (see $OUT/product)"
grep -v -e '\$finish called' -e '^failures = ' -e '^checks = ' "$OUT/product/tb.log"
f=$(figure failures "$OUT/product/tb.log"); c=$(figure checks "$OUT/product/tb.log")
echo "bench product  checks $c, failures $f"
fails=$((fails + f)); checks=$((checks + c))

# 2. A 5-bit COUNT: windows saturate, and OVF must follow.
mkdir -p "$OUT/cw5"
sed 's/localparam int CW = 24;/localparam int CW = 5;/' rtl/addcfc_ctrl.sv > "$OUT/cw5/addcfc_ctrl.sv"
cmp -s rtl/addcfc_ctrl.sv "$OUT/cw5/addcfc_ctrl.sv" && die "the 5-bit COUNT patch did not apply"
run_bench "$OUT/cw5" "-DADDCFC_TB_CW=5" rtl/addcfc_cg.sv rtl/addcfc_detff.sv rtl/addcfc_sync.sv "$OUT/cw5/addcfc_ctrl.sv" \
    || die "the 5-bit COUNT bench did not compile or run to its end (see $OUT/cw5)"
f=$(figure failures "$OUT/cw5/tb.log"); c=$(figure checks "$OUT/cw5/tb.log")
echo "bench cw5      checks $c, failures $f; a 5-bit COUNT: $(figure windows_saturated "$OUT/cw5/tb.log") windows saturated"
grep '^    miss' "$OUT/cw5/tb.log" | sed 's/^/  cw5/' | head -10 || true
fails=$((fails + f)); checks=$((checks + c))

# 3. Around the model: the model's integrator, comparators and injector in place of the bench's
# integrator, the product RTL inside it. Its parameters: the design values at tt, checked as the
# model's runner checks them (cfcmodel::check_params); VINT starts half a step below VTH.
params=$(tclsh <<'EOF'
lappend auto_path tcl
package require cfcmodel
set p [cfcmodel::load_params tests/cases/model_params_design.tcl tt]
puts [join [cfcmodel::check_params $p] "\n"]
puts [format "+vint0=%.6g" [expr {[dict get $p vth] - 0.5}]]
EOF
) || die "the model's design values could not be read (tests/cases/model_params_design.tcl)"
mapfile -t PLUSARGS <<< "$params"
if run_bench "$OUT/model" "-DADDCFC_TB_MODEL" "${RTL[@]}" model/addcfc_model.sv; then
    grep '^test ' "$OUT/model/tb.log" | sed 's/^/  model /'
    f=$(figure failures "$OUT/model/tb.log"); c=$(figure checks "$OUT/model/tb.log")
    echo "bench model    checks $c, failures $f; $(figure model_transfers "$OUT/model/tb.log") transfers of the model, VINT $(sed -n 's/^model_vint_min_v = //p' "$OUT/model/tb.log") to $(sed -n 's/^model_vint_max_v = //p' "$OUT/model/tb.log") V"
elif grep -q 'model: phase order: ' "$OUT/model/tb.log"; then
    # the model's own check of the phases it is given stopped the run: one failed check
    grep '^test ' "$OUT/model/tb.log" | sed 's/^/  model /'
    echo "bench model    stopped by the model's phase-order check: $(grep -m1 -o 'model: phase order: .*' "$OUT/model/tb.log")"
    f=1; c=1
else
    die "the bench around the model did not compile or run to its end (see $OUT/model)"
fi
PLUSARGS=()
fails=$((fails + f)); checks=$((checks + c))

# 4. Synthesis: Yosys must map the controller to single-edge flops, latches and gates. read_slang
# defines SYNTHESIS, under which each clock gate is the kit's sg13g2_lgcp_1 (rtl/addcfc_cg.sv),
# read here as a black box from the kit's typical Liberty.
KITLIB=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
[[ -r "$KITLIB" ]] || die "the kit's sg13g2_stdcell Liberty is missing ($KITLIB): is PDK_ROOT set?"
yosys -p "read_liberty -lib $KITLIB; read_slang ${RTL[*]}; synth -top addcfc_ctrl; stat" > "$OUT/yosys.log" 2>&1 \
    || { tail -20 "$OUT/yosys.log" >&2; die "yosys could not synthesise addcfc_ctrl"; }
# the script's own 'stat' (a top-level pass, the last one that prints statistics)
stat=$(awk '/^[0-9]+\. Printing statistics/ {buf = ""; on = 1} on {buf = buf $0 "\n"} END {printf "%s", buf}' "$OUT/yosys.log")
cells=$(echo "$stat" | awk '$2 == "cells" {print $1; exit}')
flops=$(echo "$stat" | awk '$2 ~ /^\$_(S)?DFF/ {n += $1} END {print n + 0}')
latches=$(echo "$stat" | awk '$2 ~ /^\$_DLATCH/ {n += $1} END {print n + 0}')
icgs=$(echo "$stat" | awk '$2 == "sg13g2_lgcp_1" {n += $1} END {print n + 0}')
[[ -n "$cells" ]] || die "no cell count in the yosys log"
echo "synth_cells = $cells"
echo "synth_flops = $flops"
echo "synth_latches = $latches"
echo "synth_icgs = $icgs"
checks=$((checks + 1))

# 5. The compiled controller in ngspice through d_cosim: the vector order.
for f in build/rtl/addcfc_cosim.vvp build/rtl/addcfc_cosim.inc; do
    [[ -r "$f" ]] || die "$f is missing: run 'make rtl'"
done
ngspice -b benches/blocks/ctrl_cosim.sp > "$OUT/ctrl_cosim.log" 2>&1 \
    || { tail -20 "$OUT/ctrl_cosim.log" >&2; die "ngspice did not run benches/blocks/ctrl_cosim.sp to its end"; }
ok=$(sed -n 's/^cosim_ok = \([0-9]\+\)$/\1/p' "$OUT/ctrl_cosim.log")
[[ -n "$ok" ]] || die "benches/blocks/ctrl_cosim.sp printed no cosim_ok"
echo "ctrl_cosim: $(grep -E '^(phi2h_pulses_window2|count_win2|ticks_win2) = ' "$OUT/ctrl_cosim.log" | tr '\n' ';' | sed 's/;$//'); cosim_ok $ok"
[[ "$ok" == 1 ]] || fails=$((fails + 1))
checks=$((checks + 1))

# 6. The same deck with the window lengths given through d_cosim's sim_args (+tws=200:150:200,
# rtl/addcfc_tws.sv): the second window, opened by the first WIN, must last 150 clocks.
sed 's|sim_args=\["\([^"]*\)"\]|sim_args=["\1" "+tws=200:150:200"]|' build/rtl/addcfc_cosim.inc > "$OUT/cosim_tws.inc"
grep -q '+tws=200:150:200' "$OUT/cosim_tws.inc" || die "the model line of build/rtl/addcfc_cosim.inc took no +tws"
sed 's|^\.include ../../build/rtl/addcfc_cosim.inc$|.include cosim_tws.inc|' benches/blocks/ctrl_cosim.sp > "$OUT/ctrl_cosim_tws.sp"
grep -q '^\.include cosim_tws.inc$' "$OUT/ctrl_cosim_tws.sp" || die "benches/blocks/ctrl_cosim.sp has no include line to replace"
( cd "$OUT" && ngspice -b ctrl_cosim_tws.sp > ctrl_cosim_tws.log 2>&1 ) \
    || { tail -20 "$OUT/ctrl_cosim_tws.log" >&2; die "ngspice did not run the +tws copy of ctrl_cosim.sp to its end"; }
! grep -q '^FATAL' "$OUT/ctrl_cosim_tws.log" || die "the controller stopped in the +tws run: $(grep -m1 '^FATAL' "$OUT/ctrl_cosim_tws.log")"
ok=$(sed -n 's/^cosim_ok = \([0-9]\+\)$/\1/p' "$OUT/ctrl_cosim_tws.log")
sp=$(sed -n 's/^win_spacing_ticks = \([0-9.]\+\)$/\1/p' "$OUT/ctrl_cosim_tws.log")
[[ -n "$ok" && -n "$sp" ]] || die "the +tws copy of ctrl_cosim.sp printed no cosim_ok or win_spacing_ticks"
echo "ctrl_cosim +tws=200:150:200: second window $sp ticks (300 +- 6 expected); cosim_ok $ok"
awk -v s="$sp" -v ok="$ok" 'BEGIN {exit !(ok == 1 && s >= 293.95 && s <= 306.05)}' || fails=$((fails + 1))
checks=$((checks + 1))

echo "failures = $fails"
echo "runtime_s = $SECONDS"
echo "checks = $checks"
