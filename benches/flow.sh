#!/usr/bin/env bash
# Sequencer through the stock flow: slack at the slow and fast corners, and routing
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"

# The flow's own lines would read as figures, so they go to a log.
if ! bash flow/run.sh "$work" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

python3 benches/flow.py "$work"
