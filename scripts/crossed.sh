#!/usr/bin/env bash
# Runs the short benches of each block at the crossed corners, outside CI.
# usage: scripts/crossed.sh [bench ...]
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/crossed
mkdir -p "$out"
config=$out/crossed.toml
{
  cat corners/crossed.head.toml
  echo
  grep -v '^include = ' signoff/olapex.toml
} > "$config"

benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(stability biasloop startup bufstep bufiq pdleak supplystep compdelay frame)
corners=$(sed -n 's/^name = "\(.*\)"/\1/p' corners/crossed.head.toml)

status=0
for corner in $corners; do
  for bench in "${benches[@]}"; do
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench-$corner" > "$out/$bench-$corner.log" 2>&1 || status=1
    head -1 "$out/$bench-$corner.log"
    grep '^row ' "$out/$bench-$corner.log" || true
  done
done
exit $status
