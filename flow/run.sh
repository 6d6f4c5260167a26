#!/usr/bin/env bash
# Stage logic through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
design=ihp-sg13g2/ingaro_logic/base
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow scripts}"
cores=${NUM_CORES:-$(nproc)}

# Yosys's abc hangs under a long TMPDIR, so keep it short.
export TMPDIR=/tmp

# start from an empty run of the design
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}/"$design"
echo "running the flow on $cores cores, log in $work/flow.log"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$(pwd)/flow/config.mk" WORK_HOME="$(pwd)/$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "the flow failed"
  exit 1
fi

python3 -m ingaro.flow "$work" "$design"
