#!/usr/bin/env bash
# ==============================================================================================
# run.sh  sequencer through the OpenROAD flow
# ==============================================================================================
# rbs_seq through the stock OpenROAD flow (sky130hd, corners slow and fast) into build/flow/,
# then prints the worst setup and hold slack over both corners and the router's violations.
# Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"

orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" clean_all > "$work/flow.log" 2>&1
"${orfs[@]}" finish >> "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

python3 "$root/flow/figures.py" "$work"
