* logic cells of the IP, used inside the blocks in place of the kit's standard cells
* nfet 0.42/0.15 and pfet 0.84/0.15 unless noted; each drain and source is 0.29 um long, and
* every output carries 0.5 fF of local wire

.subckt elvrc_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y y vss 0.5f
.ends

* output driver stage, four times the minimum for the user's wire and buffer
.subckt elvrc_inv_drive a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
cw_y y vss 1f
.ends

* delay stage, long channels and a heavier wire for a few ns a stage with little crowbar current
.subckt elvrc_inv_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_y y vss 5f
.ends

.subckt elvrc_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y y vss 0.5f
.ends

.subckt elvrc_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.0630 pd=0.72 ps=0.72
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y y vss 0.5f
.ends

.subckt elvrc_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
cw_y y vss 0.5f
.ends

.subckt elvrc_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
cw_y y vss 0.5f
.ends

* static exclusive-or, y = a xor b, with its own input inverters
.subckt elvrc_xor2 a b y vdd vss
xan a an vdd vss elvrc_inv
xbn b bn vdd vss elvrc_inv
xn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xn2 mid1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xn3 y an mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xn4 mid2 bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 y an top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 y bn top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y y vss 0.5f
.ends

* static exclusive-nor, y = not (a xor b)
.subckt elvrc_xnor2 a b y vdd vss
xan a an vdd vss elvrc_inv
xbn b bn vdd vss elvrc_inv
xn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xn2 mid1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xn3 y an mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xn4 mid2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 top an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 y b top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 y bn top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_y y vss 0.5f
.ends

* d latch, transparent while g is high (gn its complement, from the block's clock inverter)
* the feedback inverter is clocked, so the input switch never fights it; x is the storage node
.subckt elvrc_dlat d g gn q qn vdd vss
xtn d g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp d gn x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfwd x qn vdd vss elvrc_inv
xfp1 fp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfp2 x g fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfn2 x gn fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfn1 fn qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xout qn q vdd vss elvrc_inv
cw_x x vss 0.5f
.ends

* d latch with an active-low clear: rn low forces q low, whether open or closed
.subckt elvrc_dlat_clear d g gn rn q qn vdd vss
xtn d g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp d gn x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfwd x rn qn vdd vss elvrc_nand2
xfp1 fp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfp2 x g fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfn2 x gn fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0630 pd=1.42 ps=0.72
xfn1 fn qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0630 as=0.1218 pd=0.72 ps=1.42
xout qn q vdd vss elvrc_inv
cw_x x vss 0.5f
.ends

.subckt elvrc_nor4 a b c d y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpc mid3 c mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1260 as=0.1260 pd=1.14 ps=1.14
xpd y d mid3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
cw_y y vss 0.5f
.ends
