#!/usr/bin/env bash
set -euo pipefail

cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

# gate netlist on the typical library, to test the cell models' handling of unknowns as well
netlist=$work/ldo_testctl_gates.v
yosys -q -l "$work/controller_reset_synth.log" -p "read_slang rtl/ldo_testctl.sv --top ldo_testctl; \
    synth -top ldo_testctl -flatten; dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
    write_verilog -noattr $netlist" > /dev/null
grep -q 'sky130_fd_sc_hd__df' "$netlist" || { echo "gate netlist has no flip-flops" >&2; exit 1; }

run_view() {
    local view=$1
    local plusargs=$2
    shift 2
    local log=$work/controller_reset_$view.log
    iverilog -g2012 -Wno-timescale -s controller_reset -o "$work/controller_reset_$view.vvp" tb/controller_reset.sv "$@"
    vvp -n "$work/controller_reset_$view.vvp" $plusargs > "$log" 2>&1 || { cat "$log" >&2; echo "$view reset test exited with an error" >&2; exit 1; }
    sed "s/^/$view: /" "$log" >&2
    local count
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
    [ "$(printf '%s\n' "$count" | grep -c .)" -eq 1 ] || { echo "$view reset test printed no single count" >&2; exit 1; }
    total=$((total + count))
}

total=0
run_view rtl "" rtl/ldo_testctl.sv
run_view gates +clocks_known -DFUNCTIONAL -DUNIT_DELAY=#1 "$netlist" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"
echo "unknown_outputs = $total"
