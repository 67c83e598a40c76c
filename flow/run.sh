#!/bin/bash
# Self-test logic through the stock flow
# usage: flow/run.sh [WORK_FOLDER]   (default build/flow)
set -euo pipefail

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# run from Verilog to the routed GDS, one core, fixed seed
echo "flow: selftest into $work"
start=$(date +%s)
cd "$work"
TMPDIR=/tmp MOLVEX_ROOT="$root" NUM_CORES=1 \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: stock flow failed, log in $work/flow.log"
    exit 1
  }
echo "flow: done in $(( $(date +%s) - start )) s"
