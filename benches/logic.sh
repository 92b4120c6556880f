#!/usr/bin/env bash
# Offset search and reset test of the sequencer, in Icarus around the behavioural model
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/radsync_logic_tb.vvp" \
  rtl/radsync_logic.sv tests/logic/radsync_logic_tb.sv
vvp -n "$work/radsync_logic_tb.vvp" | tee "$work/logic.log"

# A run that stopped early leaves a figure out, so it counts as a failed simulation.
for figure in sign_cases_failed reset_unknowns; do
  grep -q "^$figure = [0-9]" "$work/logic.log" || {
    echo "logic: $figure missing from the Icarus run" >&2
    exit 1
  }
done
