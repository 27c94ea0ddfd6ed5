short, overload and PASS_OFF removed at no load: output peak and settling
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 pwl(0 0 200u {vdd})
Vdvdd dvdd 0 {dvdd}
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board

* PASS_OFF from 2.5 ms to 3.5 ms, short from 5 ms to 6 ms, 27 ohm overload from 8 ms to 9 ms, no load otherwise
Sshort vout 0 shorted 0 load_switch
Vshorted shorted 0 pwl(0 0 5m 0 5.001m 1 6m 1 6.001m 0)
Soverload vout overload overloaded 0 load_switch
Roverload overload 0 27
Voverloaded overloaded 0 pwl(0 0 8m 0 8.001m 1 9m 1 9.001m 0)
.model load_switch sw vt=0.5 vh=0.1 ron=10m roff=1e12

* PASS_OFF from the controller, the other enables low
Venoff enoff_source 0 pwl(0 0 2.5m 0 2.502m {dvdd} 3.5m {dvdd} 3.502m 0)
Renoff enoff_source pass_off 1k
Vlow low 0 0
Renfb low en_fb 1k
Renpg low en_pg 1k
Rensense low en_sense 1k

.control
set num_threads=1
save v(vout)
tran 1u 10m
let short_peak = -1e30
let short_late = -1e30
let overload_peak = -1e30
let overload_late = -1e30
let off_peak = -1e30
let off_late = -1e30
meas tran short_peak max v(vout) from=6m to=7.9m
meas tran short_late find v(vout) at=6.501m
meas tran overload_peak max v(vout) from=9m to=10m
meas tran overload_late find v(vout) at=9.501m
meas tran off_peak max v(vout) from=3.5m to=4.9m
meas tran off_late find v(vout) at=4.001m
if short_peak > -1e29 and short_late > -1e29 and overload_peak > -1e29 and overload_late > -1e29 and off_peak > -1e29 and off_late > -1e29
  let short_peak_pct = (short_peak/1.8 - 1)*100
  let short_settled_pct = (short_late/1.8 - 1)*100
  let overload_peak_pct = (overload_peak/1.8 - 1)*100
  let overload_settled_pct = (overload_late/1.8 - 1)*100
  let pass_off_peak_pct = (off_peak/1.8 - 1)*100
  let pass_off_settled_pct = (off_late/1.8 - 1)*100
  print short_peak_pct short_settled_pct overload_peak_pct overload_settled_pct pass_off_peak_pct pass_off_settled_pct
else
  echo "overload release bench: a measurement failed"
end
.endc
.end
