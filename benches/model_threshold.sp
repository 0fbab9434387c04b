elvrcclock model: bias and threshold
* vth, IC and the time from en to rdy at 0, 27 and 70 C, for the model bench
.include corner.spice

vdd vdd 0 {vdd}
ven en_in 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_in en 1k
xbias vdd 0 en pbias rdy pbias elvrc_bias
xthreshold vdd 0 pbias vth ich elvrc_threshold

* ich into the ramp's mid voltage (0.22 V) through the steering switch's resistance
vic ic_load 0 0.22
ric ich ic_load 10k

* the latch's start gate on rdy, the comparator's tail and the choppers on pbias and vth
xrdy rdy rdy_n vdd 0 elvrc_inv
cw_pbias pbias 0 30f
cw_vth vth 0 15f
cw_ich ich 0 15f
cw_rdy rdy 0 5f

.control
set num_threads=1
set numdgt=17
set wr_singlescale
set wr_vecnames
option temp=0
tran 0.2u 200u 0 0.2u
rusage time
wrdata threshold0.txt v(vth) i(vic) v(rdy) v(en)
destroy all
option temp=27
tran 0.2u 200u 0 0.2u
rusage time
wrdata threshold27.txt v(vth) i(vic) v(rdy) v(en)
destroy all
option temp=70
tran 0.2u 200u 0 0.2u
rusage time
wrdata threshold70.txt v(vth) i(vic) v(rdy) v(en)
destroy all
.endc
.end
