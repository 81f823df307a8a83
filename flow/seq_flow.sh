#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_flow.sh  rm_seq through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq_flow
cores=${SEQ_FLOW_CORES:-1}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# fresh work area
rm -rf "$work"
mkdir -p "$work/sta"
cd "$work"

# place and route
# Make runs from the work area, so that nothing the flow writes to its current
# folder lands in FLOW_HOME or the repository.
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="$cores" \
  finish > "$work/make.log" 2>&1 || { tail -n 40 "$work/make.log" >&2; exit 1; }

# sign-off timing and power
export SEQ_ROOT=$root
export SEQ_RESULTS=$work/results/ihp-sg13g2/rm_seq/base
export SEQ_STA=$work/sta
for step in sta power; do
  sta -no_init -no_splash -exit "$root/flow/seq_$step.tcl" > "$work/sta/$step.log" 2>&1 \
    || { tail -n 20 "$work/sta/$step.log" >&2; exit 1; }
done
