#!/usr/bin/env bash
# flow/dont_use.sh: prints the cells that the controller's synthesis and flow exclude: the
# ihp-sg13g2 platform's DONT_USE_CELLS, read from the flow's platform, without sg13g2_lgcp_1
# (rtl/addcfc_cg.sv instantiates the kit's integrated clock gate under synthesis; R18).
# Used by flow/run.sh and flow/logic_power.sh. Exits non-zero if the list cannot be read.
set -euo pipefail
cfg=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/config.mk
[[ -r "$cfg" ]] || { echo "flow/dont_use.sh: the flow has no platform ihp-sg13g2 ($cfg)" >&2; exit 1; }
list=$(sed -n '/^export DONT_USE_CELLS *+= *\\/,/^$/p' "$cfg" \
       | sed -e 's/^export DONT_USE_CELLS *+= *//' -e 's/\\//g' | xargs)
[[ " $list " == *" sg13g2_lgcp_1 "* ]] \
    || { echo "flow/dont_use.sh: $cfg no longer lists sg13g2_lgcp_1 in DONT_USE_CELLS as read here" >&2; exit 1; }
echo " $list " | sed 's/ sg13g2_lgcp_1 / /' | xargs
