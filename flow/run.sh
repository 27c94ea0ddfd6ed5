#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root
export NUM_CORES=$(nproc)

# OpenMP threads that spin while waiting made global placement 25 times slower on a shared host
export OMP_WAIT_POLICY=PASSIVE

# Yosys's abc hangs under a long TMPDIR
TMPDIR=$(mktemp -d /tmp/ctl.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

python3 "$root/flow/figures.py" "$work"
