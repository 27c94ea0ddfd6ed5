#!/usr/bin/env bash
# LDO_MODEL names another model file with the interface of model/ldo_model.sv
set -euo pipefail

model=${LDO_MODEL:-model/ldo_model.sv}
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

[ -f "$model" ] || { echo "no regulator model at $model"; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -s controller_bench -o "$work/controller_bench.vvp" \
    tb/controller_bench.sv rtl/ldo_testctl.sv "$model"

status=0
vvp -n "$work/controller_bench.vvp" > "$work/controller_bench.log" 2>&1 || status=$?
grep -v '^failures = ' "$work/controller_bench.log" >&2 || true
if [ "$status" -ne 0 ]; then
    echo "controller bench simulation exited with $status" >&2
    exit 1
fi

result=$(grep -E '^failures = [0-9]+$' "$work/controller_bench.log" || true)
[ "$(printf '%s\n' "$result" | grep -c .)" -eq 1 ] || { echo "controller bench printed no single failure count" >&2; exit 1; }
echo "$result"
