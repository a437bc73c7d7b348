#!/usr/bin/env bash
# Stock OpenROAD flow on the SAR logic
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
  echo "usage: flow/run_flow.sh WORK_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
cores=${NUM_CORES:-2}

# Start from an empty run folder
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"

# Run every stage to the final report
echo "run_flow: stock flow in $orfs on $cores cores, log in $work/flow.log"
started=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    LOGIC_ROOT="$root" PDK_ROOT="$pdk_root" NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
  echo "run_flow: the stock flow failed" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi
echo "run_flow: finished in $(( $(date +%s) - started )) s"

# Print the figures from the flow's reports
python3 "$root/flow/flow_figures.py" "$orfs"
