#!/usr/bin/env bash
# a patch named BENCH-*.patch breaks that bench's measure, and its row must get no value
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

missed=0
for patch in tests/cases/known_answers/*.patch; do
  name=$(basename "$patch" .patch)
  bench=${name%%-*}
  copy=$work/$name
  mkdir -p "$copy"
  git ls-files -z | xargs -0 cp --parents -t "$copy"
  (cd "$copy" && patch -p1 -s < "$root/$patch")
  (cd "$copy" && make -s cosim layout) > "$work/$name.build.log" 2>&1

  # voided only by the deck's own failed check, which prints "error:" and no figure; a run
  # that stops for any other reason (a missing file, a crash) is a miss
  log=$work/$name.log
  out=$work/out-$name
  (cd "$copy" && signoff sim signoff/olapex.toml "$bench" --corner tt --samples 2 -j 1 --out "$out") > "$log" 2>&1 || true
  if grep -q "^row .*not measured" "$log" && ! grep -q "^row .*\(met\|missed\) on" "$log" \
     && grep -rqs --include=run.log "^error:" "$out"; then
    echo "voided  $name: $(grep -rhs --include=run.log -m1 "^error:" "$out" | head -1)"
  else
    echo "MISSED  $name: $(grep '^row ' "$log" | head -1)"
    missed=$((missed + 1))
  fi
done
exit $((missed > 0))
