elvrc bias alone: start-up of the drawn bias under the oscillator's pbias load
.include ../circuits/elvrc_bias.spice

.param tstart=10u tramp=100u ten=150u

* supply ramp with en low, then en raised once the supply has settled, so that the kick and the
* ready timer start the loop (a start with en tied to the supply follows the ramp and is judged
* by the oscillator's own start-up row)
vsupply vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
venable enable 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
renable enable en 1k

* mirror_gate joined to pbias beside the block, as every user does
xbias vdd 0 en pbias rdy pbias elvrc_bias

* pbias load: the threshold's IR and IC units and the comparator's tail units, each group into
* an nfet diode that keeps it saturated
xir ir pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 m=4
xic ic pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 m=4
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=20 m=4
vir ir ir_diode 0
xir_diode ir_diode ir_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xic_diode ic ic 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xtail_diode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* rdy into one inverter
xload rdy 0 0 vdd vdd rdy_n sky130_fd_sc_hd__inv_1
cl rdy_n 0 2f

.control
* every node starts at 0 V with the supply, so the run skips the operating point
save i(vir) v(vdd) v(rdy)
* the record runs 30 us past the limit, so that a current that never settles, or never starts,
* reads past it
tran 100n 380u 0 200n uic
rusage time

* one unit's current, final over the last 20 us
let unit = i(vir)/4
let window = time ge 360u
let unit_final = mean(unit*window)/mean(window)

* last time outside 2% of the final value, from the en edge
let outside = abs(unit - unit_final) gt 0.02*abs(unit_final)
let last = vecmax(time*outside)
let settle_us = (last - 150u)*1e6
let unit_na = unit_final*1e9
echo settle_us = $&settle_us
echo unit_na = $&unit_na
.endc
