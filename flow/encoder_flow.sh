#!/usr/bin/env bash
# Encoder from RTL to a routed layout in the stock OpenROAD flow, in build/flow unless a folder is given.
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root="$(realpath "$(dirname "$0")/..")"
work="$(realpath -m "${1:-$root/build/flow}")"

case "$work/" in
    "$root/build/"*) ;;
    "$root/"*) echo "encoder_flow: $work is in the source tree" >&2; exit 1 ;;
esac

# Earlier results are removed first, so that no report outlives the run that wrote it
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# The flow leaves scratch files in its working folder, so it runs in $work. The stock lvs
# target is left out because it fails as installed.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    KUMLET_ROOT="$root" \
    WORK_HOME="$work" \
    finish
