#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
test -f "$root/rtl/kumsid_trim.sv" || { echo "$root/rtl/kumsid_trim.sv is missing" >&2; exit 1; }
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Every result, log and report goes under the work folder.
cd "$work"
started=$(date +%s)
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/trim/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME"
echo "flow wall time: $(( $(date +%s) - started )) s"
