#!/bin/sh
# Stock OpenROAD flow on alcub_cal in build/flow, then its violations and slacks
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
base=ihp-sg13g2/alcub_cal/base

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! nice make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# The kit's minimal rule deck on the final GDS. Its global density rules (Activ, GatPoly and
# Metal1-5 over the whole chip or 800 um tiles) are left out, because they are met by the
# chip's fill, not by a 140 um block.
if ! nice klayout -zz -rd in_gds="$work/results/$base/6_final.gds" \
    -rd report_file="$work/reports/$base/6_drc_no_density.lyrdb" -rd densityRules=false \
    -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > drc.log 2>&1; then
  tail -n 30 drc.log >&2
  echo "run.sh: the rule check failed, see $work/drc.log" >&2
  exit 1
fi

cd "$root"
exec python3 -m alcub.flow_report "$work"
