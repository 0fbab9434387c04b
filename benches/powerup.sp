elvrcclock powerup: supply ramp with en tied to vdd, the always-on user's case (second review, case 1)
* vdd rises from 0 over 100 us with en on it; every node starts at 0 V, so the flip-flops power
* up wherever the ramp leaves them and the start gate must clear them; the figure is the number
* of whole clock periods from 200 us on, which stays 0 if the oscillator hangs
* a second, shorter run starts with the supply already up and the phase and chop storage at 1
* (phi and ch high), the state that the review's case names; the start gate must clear it; its
* figure counts the periods from 150 us on
* each record ends at the rising edge of the output that closes the periods its row asks for
* (4 and 3), so a figure reads at most that; a run whose clock does not give them goes on to
* 450 or 300 us
.include ../circuits/elvrcclock.spice

* the sparse solver in place of the configuration's KLU: under KLU the forced run at fast_hot
* hung, with the configuration's tolerances and with the former ones (design notes, simulator
* options)
.options sparse

.param forced = 0

vdd vdd 0 pwl(0 {forced * vdd} 10u {forced * vdd} 110u {vdd})
vload vddload vdd 0
xdut vdd 0 en t5 t4 t3 t2 t1 t0 chop_dis clk elvrcclock
ren vdd en 1k
rchop chop_dis 0 1k
rt5 vdd t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
cw_out clk 0 50f
xload clk 0 0 vddload vddload clkout sky130_fd_sc_hd__buf_2
cw_user clkout 0 20f

.control
set numdgt=17
set wr_singlescale
set wr_vecnames
set flips = ( v(xdut.phi) v(xdut.trip) v(xdut.xramp_a.q5) v(xdut.xramp_a.q4) v(xdut.xramp_a.q3) v(xdut.xramp_a.q2) v(xdut.xramp_a.q1) v(xdut.xramp_a.q0) v(xdut.xramp_b.q5) v(xdut.xramp_b.q4) v(xdut.xramp_b.q3) v(xdut.xramp_b.q2) v(xdut.xramp_b.q1) v(xdut.xramp_b.q0) )
save v(clkout) v(vdd) v(xdut.ch) $flips
* the record ends at the output's fifth rising edge after 200 us (checked at 1.2 V, above half
* of any supply, and after a fall below 0.6 V), or at 449 us
set rises = 5
set tmax = 449u
stop when time > 200u
tran 0.1u 450u 0 0.1u uic
let edge = 0
while edge < $rises
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) < 0.6
  resume
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) > 1.2
  resume
  let edge = edge + 1
end
delete all
rusage time
wrdata powerup.txt v(clkout) v(vdd) $flips
let supply = v(vdd)[length(v(vdd)) - 1]
set level = "$&supply"
destroy all

* phiq holds phi; x is the storage node of each chop latch, chq = x while go is high
alterparam forced = 1
reset
alter @c.xdut.xlatch.cw_phiq[ic] = $level
alter @c.xdut.xlatch.cw_phi[ic] = $level
alter @c.xdut.cw_phi[ic] = $level
alter @c.xdut.cw_ch[ic] = $level
alter @c.xdut.xlatch.xchopm.cw_x[ic] = $level
alter @c.xdut.xlatch.xchops.cw_x[ic] = $level
let phi_start = @c.xdut.xlatch.cw_phiq[ic]
let ch_start = @c.xdut.cw_ch[ic]
let chop_start = @c.xdut.xlatch.xchops.cw_x[ic]
print phi_start ch_start chop_start > powerup_forced_start.txt
* the record ends at the output's fourth rising edge after 150 us, or at 299 us
set rises = 4
set tmax = 299u
stop when time > 150u
tran 0.1u 300u 0 0.1u uic
let edge = 0
while edge < $rises
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) < 0.6
  resume
  if time[length(time) - 1] > $tmax
    break
  end
  delete all
  stop when v(clkout) > 1.2
  resume
  let edge = edge + 1
end
delete all
rusage time
wrdata powerup_forced.txt v(clkout) v(vdd) v(xdut.ch) $flips
.endc
.end
