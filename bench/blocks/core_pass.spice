drawn loop core: pass current at the dropout point through the pins, with the core's own metal
.include build/netlist/ldo_core.spice
.param vdd=3.3

* dropout point at the pins: 0.3 V from VIN to VOUT and the pass gate 1.46 V below VIN, as at 2.06 V input
* with the gate pulled to 0.6 V; bias off, so the driver and limiter draw nothing
Vin vin 0 {vdd}
Vout vout 0 {vdd-0.3}
Vpg pg 0 {vdd-1.46}
Vref vref 0 1.2
Vfb fb 0 1.2
Voff off 0 0
Rdsrc dsrc 0 1meg
xcore vin 0 vref fb vout vin 0 off off pg dsrc ldo_core

.control
set num_threads=1
op
let drop_current_ma = i(Vout)*1e3
print drop_current_ma
.endc
.end
