#!/bin/sh
# ==========================================================================
# run.sh  calibration engine through the stock ORFS flow
# ==========================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
if [ $# -gt 0 ]; then shift; fi

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# fresh build
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 "$@" \
  finish > "$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log" >&2
  echo "run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
}
