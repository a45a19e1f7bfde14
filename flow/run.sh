#!/usr/bin/env bash
# flow/run.sh [OUT]: the controller (rtl/, top addcfc_ctrl) through the kit's stock OpenROAD
# flow, platform ihp-sg13g2, from synthesis to the routed and filled layout (ORFS 'finish').
# OUT (default build/flow) is emptied first; ORFS writes its results, logs and reports there
# (OUT/results/ihp-sg13g2/addcfc_ctrl/base/6_final.odb and so on). Nothing is written in the
# flow's own tree. Two threads (NUM_CORES=2).
#
# The one change to the platform's defaults that the design needs: sg13g2_lgcp_1, the kit's
# integrated clock gate, leaves the platform's DONT_USE_CELLS, since rtl/addcfc_cg.sv
# instantiates it under synthesis (design review R18). The other cells stay excluded.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
OUT=${1:-build/flow}
die() { echo "flow/run.sh: $*" >&2; exit 1; }

[[ -n "${FLOW_HOME:-}" && -r "$FLOW_HOME/Makefile" ]] || die "FLOW_HOME must name the OpenROAD flow's folder (flow/Makefile not found)"
for t in yosys openroad make; do command -v $t > /dev/null || die "$t is not on PATH"; done

# DONT_USE_CELLS: the platform's list without sg13g2_lgcp_1 (flow/dont_use.sh), given on make's
# command line, which overrides the platform's '+='.
dont_use=$(bash flow/dont_use.sh) || die "the platform's DONT_USE_CELLS could not be read"

rm -rf "$OUT"; mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
echo "flow: DONT_USE_CELLS = $dont_use"
start=$SECONDS
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_DIR="$ROOT/flow" WORK_HOME="$OUT" \
    NUM_CORES=2 DONT_USE_CELLS="$dont_use" finish > "$OUT/flow.log" 2>&1 \
    || { tail -30 "$OUT/flow.log" >&2; die "the flow stopped (log: $OUT/flow.log)"; }
RES=$OUT/results/ihp-sg13g2/addcfc_ctrl/base
for f in 6_final.odb 6_final.v 1_2_yosys.v; do
    [[ -s "$RES/$f" ]] || die "the flow ended without $RES/$f"
done
echo "flow: finished in $((SECONDS - start)) s, results in $RES"
