#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
reports=$work/reports/sky130hd/sequencer/base

# Yosys's abc can hang under a long TMPDIR when TERM is unset.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# the flow's make tracks neither the SDC nor the config, so every run starts clean
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

if ! "${orfs[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# make's run target pipes through tee, so a failed script shows as missing figures
"${orfs[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures > figures.log 2>&1
PYTHONPATH="$root" "${PYTHON:-python3}" -m shaper_measure.routed figures.log "$reports/5_route_drc.rpt"
