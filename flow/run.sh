#!/bin/sh
# Usage: flow/run.sh [WORK_FOLDER]   (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs where TMPDIR is long or TERM is unset or dumb.
export TMPDIR=/tmp TERM=xterm
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}" PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" DLL_ROOT="$root" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
