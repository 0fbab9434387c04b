elvrc_threshold: IR over IC of the mirrors
* pbias from one 50 nA unit as the bias block's diode sets it, ich into the ramp's mid voltage
* (0.22 V) through the steering switch's resistance, and nothing on vth but the block itself
vdd vdd 0 {vdd}
xthreshold vdd 0 pbias vth ich elvrc_threshold

ibias pbias 0 50n
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

vic ic_load 0 0.22
ric ich ic_load 10k

* open while the mirrors run, then the source of RT's current with the mirrors off
iforce 0 vth dc 0

.control
set num_threads=1
set numdgt=12
op
let vth_mv = 1e3 * v(vth)
let ic = i(vic)
set vth = "$&v(vth)"
set ic = "$&ic"
echo "vth_mv = $&vth_mv"

* RT's current at the settled vth, found by scaling the forced current until vth returns to it.
* Plain variables carry the values, because each op starts a plot of its own.
alter ibias dc = 0
set force = "$ic"
repeat 4
  alter iforce dc = $force
  op
  let next = $force * $vth / v(vth)
  set force = "$&next"
end
let ir_over_ic = $force / $ic
echo "ir_over_ic = $&ir_over_ic"
rusage time
.endc
.end
