#!/usr/bin/env bash
# usage: flow/run.sh OUT
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow/run.sh OUT}
mkdir -p "$out"
out=$(cd "$out" && pwd)
export OLAPEX_ROOT=$root
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
threads=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

work=$out/work
# the stock flow runs free of a calling make's flags
flow() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads "$@"
}

setting() {
  local line
  line=$(flow -s "print-$1") || fail "the flow can't read its configuration"
  [[ $line == "$1: "?* ]] || fail "the flow's configuration has no $1"
  echo "${line#"$1: "}"
}

# stock flow to the final report, from a clean work folder
rm -rf "$work"
flow finish >"$out/flow.log" 2>&1 || fail "the stock flow stopped, see $out/flow.log"

logs=$(setting LOG_DIR)
results=$(setting RESULTS_DIR)

# routed design at each corner, with the flow's own Liberty and SDC
export OLAPEX_SDC
OLAPEX_SDC=$(setting OLAPEX_SDC)
for corner in slow fast; do
  lib=$(setting "${corner^^}_LIB_FILES")
  RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$lib \
    openroad -exit -no_init -threads $threads "$root/flow/sta.tcl" >"$out/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner stopped, see $out/timing_$corner.log"
done

python3 "$root/flow/report.py" "$logs/5_2_route.log" "$out/timing_slow.log" "$out/timing_fast.log"
