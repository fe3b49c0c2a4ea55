#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run.sh: register through the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------
# Usage: flow/run.sh [WORK [TARGET...]], with WORK build/flow and TARGET finish by default.
# Every file that the flow writes lands under WORK.

# The flow's own `make lvs` is never run: as installed, it stops on a pin count mismatch in
# the platform's CDL.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
shift $(( $# > 0 ? 1 : 0 ))
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 PDK}"

mkdir -p "$work"
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "${@:-finish}"
