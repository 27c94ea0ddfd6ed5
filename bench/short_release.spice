short circuit under a 20 mA sink, then released: the rail must come back, and how soon
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 pwl(0 0 200u {vdd})
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board

* sink load, collapsing below 50 mV as an electronic load does
Bload vout 0 i = 20m*tanh(max(v(vout), 0)/50m)

* short from 3 ms to 4 ms
Sshort vout 0 shorted 0 short_switch
Vshorted shorted 0 pwl(0 0 3m 0 3.001m 1 4m 1 4.001m 0)
.model short_switch sw vt=0.5 vh=0.1 ron=10m roff=1e12

.control
set num_threads=1
save v(vout)
tran 5u 16m
let before_v = -1e30
let after_v = -1e30
let recovered = -1e30
meas tran before_v avg v(vout) from=2.5m to=3m
meas tran after_v avg v(vout) from=15.5m to=16m
let band = abs(v(vout)/1.8 - 1)
meas tran recovered when band=0.02 cross=last
if before_v > -1e29 and after_v > -1e29 and recovered > 4m
  let recovered_error_pct = (after_v/1.8 - 1)*100
  let recovery_ms = (recovered - 4.001m)*1e3
  print before_v after_v recovered_error_pct recovery_ms
else
  echo "short release bench: the output did not leave or re-enter its 2 % band after the short"
end
.endc
.end
