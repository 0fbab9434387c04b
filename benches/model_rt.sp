elvrcclock model: RT alone
* the threshold block's resistor at 0, 27 and 70 C with the mirrors off, for the model bench
.include corner.spice

vdd vdd 0 {vdd}
xthreshold vdd 0 pbias vth ich elvrc_threshold

* mirrors off, vth driven near its working level through 10 kohm
rpbias pbias vdd 1k
vrt rt_src 0 0.45
rrt rt_src vth 10k
vic ic_load 0 0.22
ric ich ic_load 10k

.control
set num_threads=1
option temp=0
op
let rt_0 = v(vth) / -i(vrt)
echo "rt_0 = $&rt_0"
option temp=27
op
let rt_27 = v(vth) / -i(vrt)
echo "rt_27 = $&rt_27"
option temp=70
op
let rt_70 = v(vth) / -i(vrt)
echo "rt_70 = $&rt_70"
rusage time
.endc
.end
