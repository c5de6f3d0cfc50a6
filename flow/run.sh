#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/arrcyc_seq/base
reports=$work/reports/sky130hd/arrcyc_seq/base

# stock flow, synthesis to routed gds
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  NUM_CORES="$(nproc)" TMPDIR=/tmp > flow.log 2>&1 || { tail -40 flow.log; exit 1; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "seq_flow: $file is missing" >&2; exit 1; }
done

# slack at each corner, power and antennas at typical
export FLOW_RESULTS=$results
for corner in slow fast power; do
  FLOW_CORNER=$corner openroad -exit -no_init -no_splash "$root/flow/report.tcl" > "report_$corner.log" 2>&1 ||
    { cat "report_$corner.log"; exit 1; }
  grep -E '^[a-z_]+ = -?[0-9.]+$' "report_$corner.log"
done

# routing drc: the report lists one violation a block
echo "drc_violations = $(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)"
