#!/usr/bin/env bash
# ladder_ctrl through the stock OpenROAD flow: flow/run.sh [WORK [STAGE]], by default into build/flow up to finish
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work=$(realpath -m "${1:-build/flow}")
stage=${2:-finish}
mkdir -p "$work"

# The stages run one after another on one thread, also under a parallel make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# every stage up to the final reports, with the slack at each corner (flow/slack.tcl), or up to
# synth alone for the logic bench's netlist
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$PWD/flow/config.mk" FLOW_DIR="$PWD/flow" WORK_HOME="$work" \
  "$stage" > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: the flow failed, see $work/flow.log" >&2; exit 1; }

