#!/usr/bin/env bash
# Offset search and reset test of the sequencer, in Icarus through cocotb around the behavioural model
set -euo pipefail
cd "$(dirname "$0")/.."

# one thread a process
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

python3 benches/logic/run.py "$work" | tee "$work/logic.log"

# A run that stopped early leaves a figure out, so it counts as a failed simulation.
for figure in sign_cases_failed reset_unknowns; do
  grep -q "^$figure = [0-9]" "$work/logic.log" || {
    echo "logic: $figure missing from the Icarus run" >&2
    exit 1
  }
done
