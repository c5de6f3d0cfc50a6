#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=build/crossings
mkdir -p "$out"
summary=$out/summary${CORNERS:+.${CORNERS// /_}}.txt
: > "$summary"

# each block's shortest bench at the crossings of the specification's ranges
benches=${BENCHES:-"ota_gain stability startup switch cmp_th phasegen_tb sleep x2gain"}
corners=${CORNERS:-"ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high"}
status=0
for bench in $benches; do
  for corner in $corners; do
    log=$out/$bench.$corner.log
    signoff sim crossings/crossings.toml "$bench" --corner "$corner" --out "$out/$bench.$corner" > "$log" 2>&1
    rows=$(grep -E '^row ' "$log")
    [ -n "$rows" ] || { rows="no row judged, see $log"; status=1; }
    echo "$rows" | grep -q -E 'missed|not measured|no row' && status=1
    echo "$rows" | sed "s/^/$bench $corner: /" | tee -a "$summary"
  done
done
exit $status
