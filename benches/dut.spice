* elvrcclock with its load, shared by the oscillator benches
* the load buffer has a supply of its own, so that vdd carries the block's current alone;
* each deck drives en_in, chop_dis_in and t5_in..t0_in, which reach the block through 1 kohm
.include ../circuits/elvrcclock.spice

vdd vdd 0 {vdd}
vload vddload 0 {vdd}
xdut vdd 0 en t5 t4 t3 t2 t1 t0 chop_dis clk elvrcclock

* inputs through the source resistance of the always-on domain's drivers
ren en_in en 1k
rchop chop_dis_in chop_dis 1k
rt5 t5_in t5 1k
rt4 t4_in t4 1k
rt3 t3_in t3 1k
rt2 t2_in t2 1k
rt1 t1_in t1 1k
rt0 t0_in t0 1k

* wire to the user and the user's buffer
cw_out clk 0 50f
xload clk 0 0 vddload vddload clkout sky130_fd_sc_hd__buf_2
cw_user clkout 0 20f
