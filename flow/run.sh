#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sasqlo_seq/base
reports=$work/reports/ihp-sg13g2/sasqlo_seq/base
logs=$work/logs/ihp-sg13g2/sasqlo_seq/base

# ORFS does not track its configuration, so every run starts clean.
rm -rf "$work"
mkdir -p "$work"

# NUM_CORES caps every OpenROAD step at two threads.
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  test -s "$results/$file" || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# KLAYOUT DRC
# The platform's deck without its global density rules, because the fill that meets them is
# drawn over the whole chip and not inside this block.
rm -f "$reports/6_drc.lyrdb"
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$logs/6_drc.log" 2>&1 ||
    ! test -s "$reports/6_drc.lyrdb"; then
  tail -n 20 "$logs/6_drc.log" >&2
  echo "flow: KLayout DRC failed" >&2
  exit 1
fi

cp "$results/6_final.v" "$work/sasqlo_seq.v"
awk '/^Log  *Elapsed/ { table = "" } { table = table $0 "\n" } /^Total/ { last = table } END { printf "%s", last }' "$work/flow.log"
