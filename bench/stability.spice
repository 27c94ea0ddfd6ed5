loop stability: loop gain by Tian's method at the divider input, loads 0 to 20 mA, ESR 10 and 100 mOhm, normal or FB or PG mode
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m iload=0 fbmode=0 pgmode=0

Vsupply supply 0 {vdd}
xin supply vin board_input
xref vref board_reference
xout vout board_output
xpad atest board_pad
xtester atest board_tester
Vdvdd dvdd 0 {dvdd}

* mode enables: FB or PG mode when asked, never both
Venfb enfb_source 0 {dvdd*fbmode}
Renfb enfb_source en_fb 1k
Venpg enpg_source 0 {dvdd*pgmode}
Renpg enpg_source en_pg 1k
Vlow low 0 0
Rensense low en_sense 1k
Rpassoff low pass_off 1k
.csparam pgmode_flag={pgmode}
xdut vin vout 0 vref dvdd en_fb en_pg en_sense pass_off atest vsense vout ldo_analog_core
* sink load, collapsing below 50 mV as an electronic load does, so no operating point has VOUT negative
Bload vout 0 i = {iload}*tanh(max(v(vout), 0)/50m)

* loop-gain probe: the divider side of the break is vsense, the driving side vout
Vlg vsense vout dc 0 ac 1
Ilg 0 vout dc 0 ac 0

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save vout vlg#branch

* PG mode is specified from 1 mA of load
set pgmode = "$&pgmode_flag"

foreach load 0 10u 100u 1m 5m 20m
  foreach esr 10m 100m
    let wanted = 1
    if $pgmode gt 0.5
      let wanted = $load ge 1m
    end
    if wanted
      alterparam esr = $esr
      alterparam iload = $load
      reset
      * Operating points come from a power-up transient: a plain one can fail to converge, or land
      * with the loop off among the limiter's timers and latches. At no load and 10 uA only the
      * divider and the load discharge the start-up overshoot, so those run 15 ms; the margins agree
      * with those after 30 ms within 0.5 degree at tt, ff_cold and ss_hot in FB mode.
      if $load < 100u
        optran 0 0 0 5u 15m 500u
      else
        optran 0 0 0 5u 5m 500u
      end
      set case = load_{$load}_esr_{$esr}
      alter vlg acmag=1
      alter ilg acmag=0
      ac dec 40 0.1 100meg
      set lg_vinj = $curplot
      alter vlg acmag=0
      alter ilg acmag=1
      ac dec 40 0.1 100meg
      let vinj_freq = real({$lg_vinj}.frequency)
      let vinj_v = {$lg_vinj}.v(vout)
      let vinj_i = {$lg_vinj}.i(vlg)
      let iinj_v = v(vout)
      let iinj_i = i(vlg)
      wrdata stb_{$case}.txt vinj_freq vinj_v vinj_i iinj_v iinj_i
    end
  end
end
.endc
.end
