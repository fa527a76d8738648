#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NEMWAKELNA_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=1 finish
