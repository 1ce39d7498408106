#!/usr/bin/env bash
# usage: scripts/logic_bench.sh BUILD_FOLDER MODEL_PARAMS
# both figures are printed only when both runs end normally
set -uo pipefail

build=${1:?usage: logic_bench.sh BUILD_FOLDER MODEL_PARAMS}
params=${2:?usage: logic_bench.sh BUILD_FOLDER MODEL_PARAMS}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
flags=(-g2012 -Wall -Wno-timescale)

if [ ! -f "$params" ]; then
  echo "logic_bench: no model parameter file $params" >&2
  exit 1
fi
mkdir -p "$build" || exit 1

"$iverilog" "${flags[@]}" -I benches/model -s logic_bench -o "$build/logic_bench.vvp" \
  model/*.sv rtl/conv_ctrl.sv benches/logic/logic_bench.sv || exit 1
"$iverilog" "${flags[@]}" -s reset_test -o "$build/reset_test.vvp" \
  rtl/conv_ctrl.sv benches/logic/reset_test.sv || exit 1

run() {
  local name=$1 figure=$2
  shift 2
  if ! "$vvp" -n "$build/$name.vvp" "$@" > "$build/$name.log" 2>&1; then
    cat "$build/$name.log" >&2
    echo "logic_bench: $name did not run to its end" >&2
    return 1
  fi
  if ! grep -q "^$figure = [0-9]*$" "$build/$name.log"; then
    cat "$build/$name.log" >&2
    echo "logic_bench: $name printed no $figure" >&2
    return 1
  fi
}

run logic_bench failures +model="$params" || exit 1
run reset_test reset_unknowns || exit 1
cat "$build/logic_bench.log" "$build/reset_test.log"
