#!/usr/bin/env bash
# Block benches at the crossing corners
set -u
cd "$(dirname "$0")/../.."
CONFIG=benches/crossings/crossings.toml
OUT=${1:-build/crossings}
status=0
mkdir -p "$OUT"

# Run the sampling switch bench at each crossing
for corner in fast_low_supply fast_passives_high slow_passives_low; do
  echo "crossings: tgate at $corner"
  sh benches/blocks/tgate_tb.sh "$corner" | tee "$OUT/tgate_$corner.txt" || status=1
done

# Run the comparator with its delay generator, and the whole ADC's capture deck
for bench in energy capture; do
  for corner in fast_low_supply fast_passives_high slow_passives_low; do
    echo "crossings: $bench at $corner"
    signoff sim "$CONFIG" "$bench" --corner "$corner" -j 1 --out "$OUT/$bench-$corner" \
      | tee "$OUT/${bench}_$corner.txt" || status=1
  done
done
exit $status
