#!/usr/bin/env bash
# Trim search through the stock OpenROAD flow: flow/run.sh [WORK_HOME], default build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# scratch of the tools, kept out of the user's folders
mkdir -p "$work/tmp" "$work/xdg/runtime" "$work/xdg/state"
chmod 700 "$work/xdg/runtime"
export TMPDIR="$work/tmp"
export XDG_RUNTIME_DIR="$work/xdg/runtime"
export XDG_STATE_HOME="$work/xdg/state"
export WORK_HOME="$work"
export NUM_CORES=2

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
