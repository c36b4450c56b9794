#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  RAMPF_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
