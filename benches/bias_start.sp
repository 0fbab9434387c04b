elvrc bias start-up from supply ramps and enable
.include ../circuits/elvrc_bias.spice
.include ../circuits/elvrc_threshold.spice
.include ../circuits/elvrc_gates.spice

* gear, because trapezoidal integration rings on the supply meters after the enable edge
.option method=gear
.param tstart=10u tramp=100u tied=1 ten=2m

* supply and enable
vsupply vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
venable enable 0 pwl(0 0 {tstart} 0 {tstart+tramp} {tied*vdd} {ten} {tied*vdd} {ten+5n} {vdd})
renable enable en 1k

* blocks, each on its own supply meter
vbias vdd vdd_bias 0
vthreshold vdd vdd_threshold 0
xbias vdd_bias 0 en pbias rdy pbias elvrc_bias
xthr vdd_threshold 0 pbias vth ich elvrc_threshold

* loads
xload rdy 0 0 vdd vdd rdy_n sky130_fd_sc_hd__inv_1
cl rdy_n 0 2f
xramp ich hold 0 sky130_fd_pr__res_high_po w=0.35 l=10
vhold hold 0 0.2

.control
set tramps = ( 100u 1m 10u )
set starts = ( 10u 10u 1u )
set tieds = ( 1 1 0 )
set enables = ( 2m 2m 50u )
set stops = ( 410u 1.31m 350u )
set settle = 0
set rdy_time = 0
set rdy_share = 1000
set idd = 0
set off = 0
save i(vbias) i(vthreshold) v(rdy) v(vdd)
foreach run 1 2 3
  alterparam tramp = $tramps[$run]
  alterparam tstart = $starts[$run]
  alterparam tied = $tieds[$run]
  alterparam ten = $enables[$run]
  reset

  * every node starts at 0 V with the supply, so the run skips the operating point
  tran 100n $stops[$run] 0 200n uic
  rusage time

  * reference: vdd at its final value, or the enable edge
  if $run = 3
    let reference = $enables[$run]
  else
    let reference = $starts[$run] + $tramps[$run]
  end
  let stop = $stops[$run]

  * final currents over the last 20 us
  let bias = i(vbias)
  let mirror = i(vthreshold)
  let window = time ge (stop - 20u)
  let bias_final = mean(bias*window)/mean(window)
  let mirror_final = mean(mirror*window)/mean(window)

  * supply current while disabled, before the enable edge
  if $run = 3
    let idle = (time ge 30u)*(time le 45u)
    let off_na = 1e9*(mean(bias*idle) + mean(mirror*idle))/mean(idle)
    set off = "$&off_na"
  end

  * last time outside 2% of the final value
  let outside = abs(mirror - mirror_final) gt 0.02*mirror_final
  let late = vecmax(time*outside) - reference
  if late < 0
    let late = 0
  end

  * rdy rises after its last low sample
  let low = v(rdy) lt 0.5*v(vdd)
  let rising = vecmax(time*low)
  let rdy_late = rising - reference
  if rdy_late < 0
    let rdy_late = 0
  end
  if rising ge (stop - 1u)
    let rdy_late = 1e-3
  end
  let after = (time gt rising)*(time le rising + 1u)
  let share = 100*(mean(mirror*after)/mean(after))/mirror_final

  let late_us = late*1e6
  let rdy_us = rdy_late*1e6
  let bias_na = bias_final*1e9
  let mirror_na = mirror_final*1e9
  echo run $run: settle $&late_us us, rdy $&rdy_us us at $&share % of the final current, bias $&bias_na nA, IR + IC $&mirror_na nA
  if late_us > $settle
    set settle = "$&late_us"
  end
  if rdy_us > $rdy_time
    set rdy_time = "$&rdy_us"
  end
  if share < $rdy_share
    set rdy_share = "$&share"
  end
  if bias_na > $idd
    set idd = "$&bias_na"
  end
end
echo settle_us = $settle
echo rdy_us = $rdy_time
echo rdy_current_pct = $rdy_share
echo idd_na = $idd
echo off_na = $off
.endc
