error amplifier block bench: DC gain, zero, tail headroom
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_ota.spice
.include build/netlist/ldo_driver.spice
.param vdd=3.3

Vbias vinb 0 {vdd}
Vamp vina 0 {vdd}
Vload vinl 0 {vdd}
xbias vinb 0 pb nb ldo_bias

* follower for the DC point, AC into the inverting input
Vreference refsource 0 1.2
Rreference refsource inp 10k noisy=0
xota vina 0 inp inn out nb ldo_ota
Lservo out inn 1g
Cinject inn drive 1
Vdrive drive 0 dc 0 ac 1
Cinput inn 0 0.5p

* next stage: the driver with its pass gate held near its no-load level
xdrv vinl 0 out pg 0 pb nb off off inn inp ldo_driver
Vpg pg 0 {vdd-0.7}
Voff off 0 0

* tail replica with 1 V on its drain
xreplica replica nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
Vreplica replica 0 1

.control
set num_threads=1
op
let tail_v = v(xota.tail)
let tail_current_ratio = i(Vamp)/i(Vreplica)
let tail_ua = -i(Vamp)*1e6
print tail_v tail_ua tail_current_ratio v(out)
ac dec 20 0.1 100meg
let gain = db(v(out)/v(inn))
meas ac dc_gain_db find gain at=0.1
meas ac mid_gain_db find gain at=100k
meas ac unity_hz when gain=0 fall=1
let unity_mhz = unity_hz/1e6
print dc_gain_db mid_gain_db unity_mhz
.endc
.end
