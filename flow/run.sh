#!/bin/bash
# Usage: flow/run.sh WORK_FOLDER [make targets]
set -euo pipefail

work=$(realpath -m "$1")
shift
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" \
    "${@:-finish}"
