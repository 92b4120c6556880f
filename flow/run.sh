#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, into the given folder (default build/flow)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Stale results would pass for this run's, so each run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's ABC writes its scratch files under TMPDIR. The flow's lvs target fails
# as installed, so the run stops at finish.
cd "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  RADSYNC_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
