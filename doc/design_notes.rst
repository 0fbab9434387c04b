Design notes
============

Each design failure met while building elvrcclock, with its cause and its fix, and the sizing
figures that the trim depends on. A figure names the run that made it: ``signoff sim BENCH
--corner C`` is the project's configuration ``signoff/elvrcclock.toml`` simulated with the
drawn core's extraction (the schematic before commit 9821017, or where ``--schematic`` is
named), "CI" is the sign-off run of ``.ci/run`` recorded in the README, and "the sign-off run of
commit 23e95fe" is ``make test`` on a clean clone of that commit.

Timing capacitance and trim codes
---------------------------------

The MIM model of the kit is C = ca·(W + dw)·(L + dw), with ca = 2.00, 2.23 and 1.78 fF/um² and
dw = 0.150, 0.245 and 0.055 um at cap typical, high and low. C0 is four 24.65 um plates a ramp,
drawn A B B A over B A A B. The bank plates are 5.21, 7.44, 10.56, 15.00, 21.28 and 30.14 um,
binary at the typical edge term. At cap high the unit is 66 fF, about 1.14% of the ramp node at
code 0 (5.53 pF of C0 and about 0.27 pF of extracted wiring). Before the core was drawn, C0 was
four 25 um plates and the bank 5.28 to 30.57 um, with the unit at 1.186% of the node.

RT is 30 segments of res_high_po 2.5 by 572.2 um, 42,915 um² of resistor body, so that the poly CD
term moves it by 0.44% with the MOS corner. A 1 pF filter sits on vth (see below).

A fit P = A·(C_MIM + X) to the trim search's codes reproduces the neighbour codes to 0.04%; its
non-RC part X is 213 to 223 fF, about 4% of C0. Against tt, ss with passives low runs at 0.757 of
the period at code 0 (0.755 at code 63) and slow_cold at 1.271. Before the ff crossings
oscillated, the ff with passives high figure (1.283) was derived from slow_cold and the model's RT
ratio, and the pairings were taken to span 1.694 (ff with passives high over ss with passives low)
and 1.665 (slow_cold over fast_hot), against a bank range of 1.699 at cap low and 1.708 at cap high,
about 0.7% at each end. The clock deck at code 32 (``make crossings`` and ``signoff sim clock``,
commit 7588bb5) gives 24.262 us for ss with passives low, 40.804 us for ff with passives high,
40.406 us at slow_cold and 24.757 us at fast_hot: spans of 1.682 and 1.632, so the crossings leave
more margin than the derived figure said. More margin is not possible with the unit at 1.19% and
the 4% non-RC share.

Landing codes and trim error from the trim bench (two probe codes, 16 and 48, then the landing
code and the next codes towards the target until two adjacent codes bracket it; before commit
7588bb5 the landing code and both its neighbours), 27 C and 1.8 V at each corner's process and
passives:

==================  ============  ==========  ============================================
corner              best code     error       run
==================  ============  ==========  ============================================
tt                  25            0.032%      CI run of commit 8f64ede (extracted)
slow_cold           0             0.441%      same
fast_hot            63            0.283%      same
ss, passives low    63            0.380%      trim bench at the crossing, commit 8f64ede (extracted)
ff, passives high   0             0.141%      same
tt                  26            0.068%      CI run of commit 8507658 (schematic)
slow_cold           1             0.487%      same
fast_hot            63            0.525%      same
ss, passives low    63            0.349%      ``make crossings``, commit 7588bb5 (schematic)
ff, passives high   2             0.359%      same
==================  ============  ==========  ============================================

On the extracted core (commit 8f64ede), codes 0 and 1 bracket the target at slow_cold (32.913
and 32.553 kHz), codes 25 and 26 at tt (32.779 and 32.502 kHz) and codes 62 and 63 at fast_hot
(32.878 and 32.675 kHz). At ss with passives low
code 63 runs at 32.892 kHz and at ff with passives high code 0 at 32.722 kHz, so there the target
lies just beyond the range, 0.22% and 0.46% inside the window. The step is 0.91 to 0.92%. The
crossings' clock decks at code 32 (commit d75d340, 0.75% less capacitance) ran at 24.967 us, duty
50.29%, for ff at 1.62 V and 70 C; 24.282 us, 50.12%, for ss with passives low; 40.860 us, 50.30%,
for ff with passives high; 40.126 us, 50.15%, at slow_cold; bias_start settled within 2% in 18.4
to 22.1 us at the four.

The rest of this section holds the schematic's figures, before the core was drawn. At slow_cold codes 1 and 2 bracket the target (32.928 and 32.559 kHz), at tt codes 26 and 27
(32.790 and 32.509 kHz); at fast_hot code 63 runs at 32.940 kHz, so the target lies just beyond
the range there. An earlier search on the circuits of commits b31cb0c and fa59eab had code 25
at 0.395% at tt, code 1 at 0.085% at slow_cold and code 63 at 0.509% at fast_hot. At ss with
passives low the target lies beyond the range as well: code 63 runs at 32.882 kHz, 0.349% fast,
inside the 0.6% window. With a step of 0.95% a bracketed target is met within about half a step
(0.48%); the fast end of the range leaves the least margin, 0.075% at fast_hot. At ff with passives high codes 1 and 2 bracket it (33.021 and 32.650 kHz).
An earlier run of the crossings (commit b31cb0c) had code 63 at 0.055% at ss with passives low and
no ff corner oscillating, the fault of the comparator's input swap below.

The crossings target on commit 7588bb5 also ran bias_start (settled within 2% in 18.4 to 22.1 us
at the four crossing corners) and the clock deck at code 32: slow_cold 40.406 us, duty 50.29%; ff
at 1.62 V and 70 C 24.703 us, 49.91%; ss with passives low 24.262 us, 50.24%; ff with passives
high 40.804 us, 50.33%. Its runs took 2,011 CPU s in all (trim 737 s at ff with passives high and
632 s at ss with passives low), made as four streams side by side, one a corner.

Latch block
-----------

Every gate of the IP is the project's own (``circuits/elvrc_gates.spice``), with junction areas
and perimeters and a wire load on each output. The phase latch is a NOR set-reset latch whose set
and reset are armed by a transparent latch that follows phi while trip is low. The set and reset
gates fire only while both the Schmitt trigger's output and its copy two slow inverters later are
high, and the arming latch is open only while both are low, so the two never overlap by about
3 ns in either direction whatever the slope of trip. The Schmitt trigger switches at 1.190 V
rising and 0.707 V falling at tt (482 mV of hysteresis, a slow-ramp probe of the latch block).

The chop flip-flop samples the inverted chop_dis on the falling edge of phi, and both of its
latches clear while the start gate go = en AND rdy is low, so the first phase after a start is
unchopped. The trim register takes a rising sample of t5..t0, a falling sample held through the
next high phase, and loads its output latches in a window after the rising edge when the two
agree. A code loads at most 1.5 periods after its last bit is written, and the first half-period
at the new code starts within 2 periods (latch deck: 1.21 periods for every write; sequence decks
at tt: 1.50 and 1.61 periods).

Duty cycle under mismatch
-------------------------

The comparator's input pair is six 0.55/2 um lvt units a side and its first-stage loads 0.42/1.5
um (0.42/8 before the core was drawn, see the failures below), so that its offset moves the edge
inside the period by little (input capacitance 17.7 to 18.2 fF at the trip point over 30 seeds,
comparator deck). Over the 30 mismatch seeds at tt on the extracted core (CI run of commit
8f64ede) the duty cycle has a mean of 49.86% and a sigma of 1.44% (47.6 to 53.6%), so its 3-sigma
spans 45.6 to 54.2%, inside 45 to 55% with the systematic part included; the period's sigma over
its mean is 0.78%. With the 0.42/8 loads on the schematic (CI run of commit 8507658) the duty
cycle had a mean of 50.23% and a sigma of 0.72%, and the period 0.79%.
With the threshold and bias drawn the same seeds give other figures (open points).

Drawn core
----------

``layout/elvrc_core.py`` draws elvrc_core as klayout.db shapes on the kit's layers (``make
layout`` writes ``build/layout/elvrc_core.gds``; ``make doc/elvrc_core_layout.png`` plots it with
``layout/plot.py``). The threshold and the bias are drawn too (drawn threshold and bias); the trim
banks and the latch block stay schematic.

The devices stand in row pairs: an n-row at the bottom, a channel of horizontal met1 tracks, and a
p-row in its n-well above, each device a single finger with a vertical gate, its gate contacted at
the channel's end and its source and drain stacked up to met2 wires that drop into the channel.
Each net has one track in its row pair's channel. A net that leaves its row pair also has a
vertical met3 spine at the core's left edge, where the ports are labelled (vth_n and vth_p on
spines of their own). From the bottom the row pairs hold the input chopper, its switches next to
the spines; the comparator's input pair with its mirror loads under it; the tail, the second
stage and the output stage; and the output chopper with the blanking windows, whose 7 by 7 um
MIM capacitors lie right of its rows. The comparator's channels have a 1 um track pitch and vdd
or vss tracks between their signals.

The input pair is A B B A A B B A A B B A between two dummies, in an n-well of its own on tail
under lvtn, so both halves share one centroid. The two mirror loads sit between two dummies
under the pair, and every device of the core has the same orientation. C0A and C0B lie below
the rows on one met3 bottom plate (vss), as 24.65 um plates in A B B A over B A A B. The corner
plates join their met4 buses straight (ramp_a below the array, ramp_b above it); the B plates of
the lower row run up the two outer gaps and the A plates of the upper row down two lines in the
middle gap, so that each capacitor has two direct joints and two gap lines of equal length.

The core takes 17,265 um² (signoff's area figure in the CI run of commit 8f64ede).
Magic's C-only extraction (``signoff extract`` on commit 8f64ede) gives 1,047 fF of
wiring capacitance in all, of which the timing nodes take most: ramp_a 267 fF and ramp_b 268 fF
(253 and 251 fF of it to vss), with 13 fF between the two ramps. The comparator's nodes carry inp 20.0 fF,
inn 20.4 fF, first 15.3 fF, load 11.4 fF, second 6.0 fF and tail 43 fF; pbias carries 52 fF, phi
47 fF and ch 50 fF. Magic puts about 63 fF on the top of each plate, because the MIM
layer takes the place of metal3 in its planes, so the plate's area, edge and sidewall to the
surrounding bottom plate count as wiring on the top plate's net. That part follows no cap
corner, and it narrows the RC spread between the corners a little.

What the extraction moves, at tt on the same circuit:

======================================  ===========  ===========  ==========================================
figure                                  schematic    extracted    runs
======================================  ===========  ===========  ==========================================
period at code 32                       30.337 us    32.103 us    clock deck, ``signoff sim --schematic``;
                                                                  sign-off run of commit 23e95fe
duty cycle at code 32                   50.08%       50.22%       same
decision, ch low and ch high            0.17, 0.14   0.37, 0.44   core bench, ``signoff sim``
                                        us           us
======================================  ===========  ===========  ==========================================

The period grows by 5.8%, mostly from the ramps' wiring; C0 and the bank were sized on the
extraction (failures below). The core's own row holds the decision within 0.46 us, 3% of a
half-period: 0.436 us at tt, 0.418 us at slow_cold and 0.399 us at fast_hot (``signoff/
elvrc_core.toml``, CI run of commit 8f64ede), where the core bench drives the core's pins
from a 50 nA pbias diode, vth through 5 kohm and the ramps through 10 kohm, and loads trip with a
copy of the latch block's Schmitt trigger. LVS matches the layout to the core's schematic, the
KLayout deck and Magic find no DRC error, and the planted fault ``pair_pattern_slip`` (one letter
of the pair's pattern slipped, so seven devices sit on inn) fails LVS.

Drawn threshold and bias
------------------------

``layout/elvrc_threshold.py`` and ``layout/elvrc_bias.py`` draw the threshold and the bias in the
same way as the core (``make layout``; ``make doc/elvrc_threshold_layout.png`` and ``make
doc/elvrc_bias_layout.png`` plot them). The kit's layers and the shapes that every block draws
(boxes, labels, via stacks, taps, single-finger MOS devices and MIM plates) are in
``layout/kit.py``, which the core's script uses too; each block's placement and wiring stay in its
own script. The trim banks and the latch block stay schematic.

The threshold's eight mirror units (1.25/20 um) stand in one row of vertical channels in the
order a b b a b a a b (a for IR, b for IC) between two dummies, in one n-well with an n-tap
at each end. The eight active units share one gate poly on pbias, contacted in every gap. Their
drains face RT, whose 30 segments are 30 parallel strips of 2.5 by 572.2 um joined by met1 at
alternate ends, with a dummy strip at each side on vss and a met1 vss ring with a p-tap around
them. No other metal crosses the strips. The 1 pF filter capacitor lies at the top left beside
the vth pin, and the pins are met3 columns along the top edge. The strips set the block's shape
(about 100 by 610 um).

The bias's M1 and its four M2 units stand as M2 M2 M1 M2 M2 between two dummies on vss, with
the detector's two units outside them in the same row. M3 and M4 are one pair in a p-row with
M5 and a dummy at each end. The small devices and the gates (written out transistor by
transistor in ``circuits/elvrc_bias.spice``) form a row pair of their own. The twelve resistor
segments (0.35 by 160 um) are one serpentine between dummy strips, with the source resistor's
six strips next to each other and the detector's six after them. The detector only has to tell
half the current from the whole, and the grouping lets each strip join only its neighbour. The
timer and sense capacitors lie beside the rows on one vss bottom plate. The ports are met3
spines at the top left, mirror_gate beside pbias. mirror_gate is the gate of M4, a port of its
own so that the loop-gain bench can open the loop there, and every user joins it to pbias
beside the block.

RT's and the bias resistor's body capacitance (cap_p2ps in the kit's res_high_po model, about
4.6 pF for RT) stays with the kit model in the schematic and in the extraction alike, since
Magic extracts no resistor parasitics. It is not added as a wire load or in the scripts, and
signal metal is kept off the strips. Both schematics lost their wire loads (cw_vth and cw_ich in
the threshold, cw_pbias, cw_n1, cw_sense and cw_timer in the bias), which LVS would refuse. The
extraction gives that capacitance now, and a run with ``--schematic`` has none on those nodes.

=========================================  ===========  ===========
figure (CI run of commit 570fab4)           threshold    bias
=========================================  ===========  ===========
area                                       60,946 um²   7,390 um²
wiring capacitance                         234.3 fF     365.5 fF
=========================================  ===========  ===========

Of the threshold's wiring (``signoff extract`` of the same layout), vdd to vss takes 85 fF, vth to vss 54 fF (mostly around the filter
capacitor's plate, where Magic counts the plate's edge as wiring, as it does in the core), RT's
inner nodes 40 fF, pbias to vdd 33 fF and ich 3.6 fF. In the bias, timer carries 90 fF (77 fF to
vss, again the MIM plate), pbias 51 fF and mirror_gate 21 fF. A first track order in the bias
put n1 next to sense along the whole matched row, 10.8 fF between the loop's inner node and the
detector's output. sense now lies next to vdd at the top of that channel and n1 next to vss.

What the extraction of the two blocks moves at tt (the core extracted in both columns; the
schematic column is the CI run of commit c229c9b unless named, the extracted one the CI run of
commit 570fab4):

======================================  ==========  ==========  ======================================
figure                                  schematic   extracted   other runs
======================================  ==========  ==========  ======================================
period at code 32 (clock deck)          32.306 us   32.306 us   32.3058 against 32.3061 us
IR over IC, threshold alone             0.99886     0.99886     ``signoff sim`` threshold at tt, with
                                                                and without ``--schematic``
IR over IC, model (model bench)         0.99887     0.99887
supply current                          1.270 uA    1.270 uA    1.27027 against 1.27016 uA
bias start-up from en (bias_start)      20.1 us     35.5 us
bias start-up from en, bias alone       32.2 us     31.0 us     ``signoff sim`` bias_alone at tt, with
                                                                and without ``--schematic``
least headroom of the bias and the      (not read)  385 mV,     headroom bench at slow_cold
threshold mirrors                                   1083 mV
period jitter estimate                  23.07 ns    22.85 ns    ``signoff sim noise`` at tt, commits
                                                                ce89d45 (blocks on their schematics)
                                                                and 8f9bc8b
======================================  ==========  ==========  ======================================

The period and IR over IC hardly move: the threshold's DC does not see its wiring, and the
filter capacitor and RT's body capacitance outweigh the extra fF on vth. The start-up row of the
whole bias bench reads its figure at the threshold's supply, and the drawn bias lengthens it. When
rdy rises, rdy, timer and timer_mid step by up to 1.8 V next to pbias (0.82, 1.27 and 0.34 fF in
the extraction) and pbias moves up by about 1.8 mV for a microsecond (a scratch rerun of the
bias_start deck's third run at tt on the netlists of commit 8f9bc8b). The mirrors' gate
capacitance to vdd then draws a displacement current from the threshold's supply, which dips to
94% of its final value for some 10 ns and stays 1 to 2% low for about a microsecond. The
schematic shows no such step (100.006% at least). The bench therefore reads the settling at rdy,
35 us after en, where the current itself had settled at 20 us. The bias-alone bench, which reads
a mirror unit's drain current, gives 31.0 us. With the couplings of pbias, mirror_gate, n1 and
the source node to every switching net taken out of the extracted netlist by hand (a scratch
run), the supply's dip was still 2.7%; where the rest comes from has not been found. It starts the oscillator's first period, which no figure reads, and is well inside the
limit of 200 us.

Each block has a configuration of kind analog with one row on the block alone. The threshold's
(``signoff/elvrc_threshold.toml``) reads IR over IC from a bench that biases it from a 50 nA
unit and holds ich at the ramp's mid voltage: 0.99886, 0.99848 and 0.99921 at tt, slow_cold and
fast_hot. The bias's (``signoff/elvrc_bias.toml``) starts it from en with the supply settled, under the oscillator's pbias load made of kit
devices, and reads a unit's current within 2% at 31.0, 34.1 and 28.5 us against 200 us. Both
have no DRC error in KLayout or Magic and match LVS (CI run of commit 570fab4). The planted fault
``threshold_unit_on_vth`` draws the row's last IC unit with its drain on vth, five units on RT
against three on the ramp, and fails the threshold's LVS. The fault ``ir_unit_drain_open`` leaves
out the via of the first IR unit's drain, so that three units feed RT: it fails the model's
IR over IC on the oscillator's configuration (0.7495 to 0.7496 at the three corners, CI run of
commit 570fab4), and the threshold's LVS (``signoff extract`` on a patched copy). The schematic
slip ``ir_unit_missing``, which moved the model before the threshold was drawn, now
fails the threshold's LVS, since the layout still holds four IR units.

Real-number model
-----------------

``model/elvrc_osc.sv`` is a real-number SystemVerilog model of the oscillator with the IP's ports
(en, trim, chop_dis, clk). Each half-period is the running ramp's charge time to the comparator's
trip level, the comparator's delay and the latch's delay to the other ramp's start:

    t_half = C(code)·(RT(T)·(IR/IC)(T)·IC(T) + vos)/IC(T) + d(T) + d_charge·(t_charge(code) - t_charge(32)) + l(T)

C(code) is each ramp's code-0 capacitance plus one capacitance a bank bit, and ramp B has a
second value while chopped, when it sits on the comparator's negative input. vos and d are the
trip level less vth and the delay of three chopper states (ramp A on the positive input, ramp B on
the positive input with chopping off, ramp B on the negative input with chopping on), so the
offset enters both halves alike with chopping off and with opposite signs with it on. Every
temperature-dependent figure is fitted as X27·(1 + tc1·(T - 27) + tc2·(T - 27)²) exactly
through its values at 0, 27 and 70 C. The trim register takes a code at a rising edge when the
rising and falling samples agree, each ramp takes the loaded code as its half begins, and the chop
mode is sampled at the falling edge, as in the latch block; the first phase after enable starts
when the bias reports ready.

The command bench ``model`` (``elvrc/model.py``) simulates the blocks at the corner's process and
supply, one deck at a time, and writes the parameters to ``model_parameters.json`` in its run
folder:

=============  ==============================================================  ==========================
deck           circuit and drive                                               gives
=============  ==============================================================  ==========================
threshold      bias and threshold, ich into 0.22 V through 10 kohm, 200 us     vth, IC, enable to ready
               at 0, 27 and 70 C
rt             threshold with pbias at vdd, vth driven through 10 kohm         RT at 0, 27 and 70 C
ramp           bias, threshold, both ramps and the extracted core, phi, ch     C of each ramp at code 0,
               and the runs from the latch block's gates driven from the       each bank bit, ramp B
               bench, 16 halves after 80 us, the first four left out           chopped, d_charge
core_dc        extracted core, pbias from a quarter of IC into the bias's      trip level of each
               diode, vth through 5 kohm, one ramp swept through 10 kohm       chopper state
core           the same with ramps at the slope of code 32, at 0, 27 and 70 C  delay of each state
latch          latch block with trip pulses from a gate, both ramps as load    trip to run, both edges
=============  ==============================================================  ==========================

Icarus then runs the model at code 32 with chopping on at the corner's temperature, and one run
of the whole top (the clock deck's circuit, 220 us, the last period read) gives the transistors'
period. 220 us rather than the clock deck's 140 us, because the start kicks vth up by about 8%
(ramp deck at tt: 0.478 V against 0.445 V, back within 0.2% some 40 us later) and the bias is
still settling in the first periods.

Results of ``make sweeps`` on commit f6f041f (the model bench at each corner, then the model's
sweeps from the parameters it wrote; the trim sweep at 27 C, the corner's supply):

===========  ==========  ==========  ===========  =========  ===========  ============  =============
corner       model       transistor  error        IR/IC      offset, on   offset, off   tc
===========  ==========  ==========  ===========  =========  ===========  ============  =============
tt           32.278 us   32.306 us   0.088%       0.99887    0.0002 mV    0.175 mV      -480 ppm/K
slow_cold    40.352 us   40.387 us   0.086%       0.99888    0.0001 mV    0.125 mV      -468 ppm/K
fast_hot     25.127 us   25.149 us   0.087%       0.99886    0.0003 mV    0.225 mV      -515 ppm/K
===========  ==========  ==========  ===========  =========  ===========  ============  =============

===========  ====================  ==========  ===============  ==========  ============  =================
corner       range                 mean step   largest step     smallest    monotonic     best code, error
===========  ====================  ==========  ===============  ==========  ============  =================
tt           24.820 to 41.634 kHz  0.824%      1.119%           0.621%      yes           25, +0.146%
slow_cold    19.584 to 32.983 kHz  0.831%      1.121%           0.561%      yes           1, -0.453%
fast_hot     32.714 to 54.682 kHz  0.819%      1.121%           0.616%      yes           63, -0.166%
===========  ====================  ==========  ===============  ==========  ============  =================

The sweep from 63 back to 0 gives the same period at every code as the sweep up. The step falls
from about 1.1% at the lowest codes (largest from 1 to 2, 1.12% at tt) to about 0.62% at the
highest (smallest from 59 to 60), since a unit is a smaller share of a larger ramp node. Against the trim bench (CI
run of commit c5de900, 27 C and 1.8 V) the model picks the same code at tt (25) and at fast_hot
(63), and code 1 instead of code 0 at slow_cold, where the two codes lie 0.44% either side of the
target at 1.8 V.

Temperature sweep of the model at each corner's best code, 0 to 70 C in 5 C steps: the
frequency falls steadily with temperature at every corner, from 33.202 to 32.105 kHz at tt
(largest change from 27 C 2.17%), 32.976 to 31.944 kHz at slow_cold (2.07%) and 33.134 to 31.953
kHz at fast_hot (2.33%). At code 32 the model's 0 to 70 C drift is 2.18%, 2.14% and 2.32%,
against 2.19%, 2.20% and 2.17% from the temperature bench on transistors (CI run of commit
c5de900). The model holds the ramps' capacitance at the corner's temperature; where the 0.15%
at fast_hot comes from has not been traced.

The block decks give, at tt: vth 0.4451 V, IC 199.5 nA, RT 2.234 Mohm (+507 ppm/K), C at code 0
5.196 and 5.199 pF (ramps A and B), bank bits 58, 118, 230, 463, 919 and 1840 fF, ramp B chopped
39 fF more (its vth is about 1 mV lower there), trip level 0.175 mV above vth (ramp on the
positive input) and 0.175 mV below (on the negative), delays 0.363, 0.363 and 0.441 us, and 7.4
ns from trip to run. The sum of the bits reproduces codes 32 and 63 within 0.11%. The model's
period is about 0.09% short of the transistors' at every corner (22 to 35 ns; the same in the CI
run of commit b0d1c23); its source has not been traced. A first cut that scaled each half's C by the ramp deck's vth at its crossing
came out 0.024% long at tt (``signoff sim model --corner tt`` before commit f6f041f), but it
took the chopped half's lower vth for a smaller capacitance.

The planted fault ``ir_unit_missing`` leaves out one of the four IR units. In the CI run of
commit b0d1c23 the model's IR/IC falls to 0.750 at all three corners and fails
model_mirror_ratio, while model_agreement still holds (0.077%, 0.103% and 0.066%), since the
model takes its parameters from the same patched circuit. Since the threshold is drawn and
simulated from its extraction, the same slip is planted in its layout as ``ir_unit_drain_open``
(drawn threshold and bias), and ``ir_unit_missing`` fails the threshold's LVS.

The bench takes about 8 CPU minutes a corner: the whole top's 220 us 194 to 295 s, the latch deck
about 45 s a temperature (some 1,100 time points at each trip pulse), the ramp deck 64 s, the
others under 15 s.

Test counter
------------

The counter's self-checking bench (``rtl/elvrc_counter_tb.sv``, run by the command bench
``logic``) holds five counters, each with its own tclk, test_en and tester. Three count the
real-number model, with the parameters that the model bench wrote at tt (kept as the test case
``tests/cases/elvrc_osc_params_tt.svh``), at 0, 27 and 70 C and codes 32, 0 and 63, one takes the
test_en and tclk cases at 27 C, and one counts a clock of the bench's own at 3 and 4.2 kHz in
place of the model. The tester reads sout on each falling edge of tclk. Every frame must lie
within one count of the 16 model periods that ended on the last clk edge before its start bit,
times 1 MHz, or read exactly 4095 beyond full scale; it must start 1 to 5 tclk periods after that
edge, come from a window that opened after the last change of test_en or tclk, and close 17 edges
after the frame before. A window without a frame fails, and so does a change after which no frame
comes within 38 periods. The cases that aim at an instant (test_en low inside a window, tclk
stopped inside one) also check the counter's window register, so that the case really fell inside
an open window. The reset test (``rtl/elvrc_counter_reset_tb.sv``) starts with every register
unknown, takes test_en from X to 0, and checks sout for X or Z after the assertion, with the
clocks stopped, over 100 tclk cycles with them running, and over 1,000 cycles after the release,
which hold the first frame. It runs on the RTL and on a netlist that Yosys maps to
sky130_fd_sc_hd cells (169 cells, 61 of them ``dfrtp_1``), simulated with the kit's functional
models.

``signoff sim logic`` on commit cfa17ff: 67 checks on 60 frames with no failure, no unknown
output in either reset test, in about 4 s. Frames at 27 C read 516 to 517 at code 32, 384 to 385
at code 0 and 644 at code 63; at 0 C 510 to 511, 380 and 637; at 70 C 527 to 528, 392 to 393 and
659 to 660. A tclk started late, or paused for 6 periods inside a window, gives no short frame, and
the first frame comes 19 to 24 periods after the change; en low for 20 ms sends no frame; 3 kHz
reads 4095 and 4.2 kHz 3809 to 3810 (3809.5 expected). The planted fault
``window_fifteen_periods`` (the window closes after 15 periods) fails 59 of the checks.

A pause of tclk that spans two or more oscillator edges voids the window: the ping that crosses
both domains at every clk edge comes back late, and bit 2 of the window code flips. A pause that
spans one clk edge or none leaves no trace in either domain, so the window is counted short by
the pause (489 counts against 516.4 for a 27 us pause at tt, a probe of the logic bench outside
CI). The datasheet asks the tester to keep tclk running through a frame.

The counter is held in reset while en is low as well as while test_en is low, so that no window
spans a stop and restart of the oscillator: before, a window open when en dropped closed after
the restart with about 1,600 counts, a valid-looking frame (design review, R39). A change of en
now counts as an event for the bench, like a change of test_en or tclk. Two cases were added.
In ``en_cut``, en drops inside an open window and stays low for 1,100 tclk cycles: no frame came
during the stop, and the first frame after the restart read 517 against 516.44, from a window
that opened after the restart. Against the former counter the same case read 1,637 counts from
the cut window, and the bench failed it as opened before the rise of en. In ``code_in_window``,
code 63 is written inside an open window at code 32: that window read 592 counts, between the
two codes' 516 and 645, and the tester's protocol then gave 516 against 516 expected (design
review, R35). The reset test also asserts and releases the counter through en. ``signoff sim
logic flow`` on the counter with en (commit 30ff0a8): 81 checks on 69 frames with no failure, no
unknown output on the RTL or on the Yosys netlist (171 cells, 61 ``dfrtp_1``), and the planted
``window_fifteen_periods`` fails 68 of the 81 checks. The constraints bound en's release into
the reset pipes as they bound test_en's.

The counter's layout comes from the kit's stock OpenROAD flow on sky130hd (``flow/config.mk``,
``flow/elvrc_counter.sdc``), run by the command bench ``flow``. The flow repairs timing at two
corners, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, which bound the IP's 1.62 to 1.98 V
and 0 to 70 C except that the kit has no view above 1.95 V; the ff views at 1.76 and 1.95 V put
the missing 30 mV at about 3% of a register's delay and 5% of a clock buffer's, inside the early
derate. The bench then times the routed counter in OpenSTA, one corner at a time, on the flow's
SPEF (OpenRCX, nominal rules) with a 5% derate (early 0.95, late 1.05). clk_osc is constrained
at 20 us and tclk at 1 us. Each path into a first synchroniser stage is bounded to half a tclk
period without clock latency, and the release of test_en into the reset pipes likewise, so that
every step of the one-bit-per-step codes arrives within one tclk period. A pin pattern in the
constraints that matches nothing stops the flow, so a renamed register cannot lose its bound.
``violations`` adds the router's DRC count, the antenna check's and the KLayout deck's items.
The flow's KLayout deck has its front-end rules off, so the bench runs a copy of it, made in the
run folder, with the front-end rules on and the back-end and grid rules off (the flow's own run
counts those), and adds its items too. The copy runs flat: in deep mode rule vpp.5 merges all of
poly, li, m1 and m2 into one polygon, even with no vpp drawn, and took 86 s against 8 s; on a test
layout both modes gave the same items. The counter has three conb_1 tie cells, a known npc.2
hazard beside some cells, but the front-end run finds nothing, and with every sky130_fd_sc_hd cell
placed beside or above a conb_1 in a scratch layout npc.2 found nothing either (two conb_1 0.1 um
apart do break it), so the flow sets no padding for them.

``signoff sim flow`` on commit cbca917: no violation (no front-end item either), setup slack 299.6 ns (the test_en bound,
500 ns less its 200 ns input delay), hold slack 0.156 ns (a removal check from the tclk reset
pipe at the fast corner; the flow's own figure with both corners in one session is 0.145 ns),
251 cells with 59 flip-flops and 2,661 um² of cells on a 4,646 um² die, in 127 and 142 s on
two cores in two runs, of which the front-end DRC took 10 s. Synthesis drops bit 1 of the echo synchroniser, since the echo check at a closed state
accepts either value of it. HOLD_SLACK_MARGIN is 0.1 ns, because the flow times both corners in
one session while the figures come from one corner at a time.

Production trim
---------------

The procedure (``elvrc/production_trim.py``) takes the period as linear in the code between the
counts at codes 0 and 63 and returns the code whose predicted frequency is nearest 32.768 kHz.
Its tests hold known answers worked out from chosen periods (23.7 and 39.9 us at 1 MHz give
379 and 638 counts and code 27), the counts in either order, a swapped pair (refused on its ratio
of 0.594; with the range loosened it would pick code 36, 7.35% slow), a factor of 2 in tclk or
the window, the clamp at both ends, every refused input, and all four pairs of tclk phases on
straight lines through the model's sweeps at the three corners.

The trim bench now probes codes 0 and 63 instead of 16 and 48, so that its probes are the
procedure's reads. Its search then runs the landing code and its neighbour towards the target,
which at slow_cold, fast_hot and the two crossings is an end code already probed: three runs at
slow_cold and fast_hot and two at each crossing, against four and three before, with the same
best codes and errors (``signoff sim trim`` on commit ec2de5d, 688 CPU s for the three corners
beside two other simulations). Each probe's period is quantised to the two counts that the
counter can send (one for each tclk phase), the procedure picks from every pair, and every pick
is simulated and judged against the best code. At fast_hot two of the four pairs pick code 62,
a neighbour of the best code 63, at +0.336% against a bound of 1.09%; everywhere else every pair
picks the best code. The datasheet's production trim gives the table.

On the model, the model bench runs the counter's RTL on the model's clock under the tester's
protocol (``model/elvrc_production_trim_tb.sv``): en high, code 0 written with test_en low, a
wait of twice the slower end code's period from the model's sweep, test_en raised and the first
frame read, then the same at code 63. The pick is judged against the sweep's own code nearest
32.768 kHz, since at the range's ends the model's error against 32.768 kHz is its own and not the
procedure's (design review, R37). The testbench and the judging add about 0.03 s to a corner.
The planted fault ``trim_window_frame_spacing`` takes the counter's window as 17 periods, its
frame spacing, instead of 16: in the CI run of commit 6327633 it picked code 33 against the best
code 25 at tt (6.20% off, a margin of -5.24%), 5 codes off at slow_cold and 4 at fast_hot, so
both rows failed at every corner.

The whole chain through the counter on transistors is the command bench ``trim_chain`` (``make
trim_chain``, outside CI). Its deck runs the oscillator with the counter's RTL through d_cosim
under the count deck's tolerances, raises test_en at 130 us, stops 15 us after the first frame's
start bit, then lowers test_en, writes code 63 1 us later and raises test_en 120 us after that,
two periods of code 63 at the slowest corner, and stops after the second frame; the writes are
set by altered sources, as in the sequence deck. A second run measures the clock at the pick.
On commit f94c5f4 the first frames' start bits came at 670, 548 and 817 us (tt, ss with passives low, ff
with passives high). The counts took about 18 CPU minutes a corner beside two other runs, and the clock at the pick about 1:

==========================  ==============  ======  =========================  =========
Corner                      Counts          Pick    Clock at the pick          Bound
==========================  ==============  ======  =========================  =========
tt                          385 and 645     25      32.779 kHz, +0.034%        0.44%
ss, passives low            292 and 486     63      32.893 kHz, +0.381%        0.88%
ff, passives high           489 and 822     0       32.723 kHz, -0.139%        0.55%
==========================  ==============  ======  =========================  =========

Every pick is the trim bench's best code, and every error lies within the procedure's bound.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the clock's
jitter is an estimate from ``.noise``. The deck ``benches/noise.sp`` holds the bias, the
threshold, both ramps at code 32 and the extracted core as they stand at a decision, in each
chopper state (ramp A with phi and ch low, ramp B with both high). A DC sweep and eight halvings
find the trip level to 23 uV; the gain from the ramp to trip is near 1e8 at DC there, so a source
cannot hold the core in its linear range, and a DC-only servo from trip to vth (1 Gohm, 1 F and
1e15 H, attenuated by more than 1e-20 above 10 Hz) holds it for the noise run. Four independent
terms are referred to the comparator's input:

- the core's own input noise, each frequency's output noise over the gain at that frequency,
  from the oscillation frequency to the upper 3 dB frequency of the gain from the ramp to trip
  in the worse chopper state;
- the noise on vth from RT and the IR mirror, over the whole sweep (10 Hz to 100 MHz);
- the ramp's noise, the IC mirror's current noise S_i at the oscillation frequency integrated on
  the ramp capacitance over one half-period, var(V) = S_i·t_half / (2·C²);
- the bias block's noise, taken through vth's response less the ramp's, since the slow part
  cancels as IR/IC does.

Flicker noise slower than one period is left out, since chopping cancels the comparator's share
over each period and the rest is frequency wander; faster flicker noise is counted in full. The
rms sum over the ramp's slope is one decision's timing error, and two independent decisions a
period give the period jitter. The gain is not taken at one low frequency, because on the
extracted core pbias follows the ramp by 0.2 V/V at 10 Hz and the gain falls from 1.8e7 at 10 Hz
to 1.2e5 at 1 MHz (1.1e8 and 2.9e7 on the schematic core); output noise over the 10 Hz gain
would count too little. The post script fails unless the device groups add up to ngspice's total
within 1%, the code latches read 32, RT's noise at 10 Hz lies within 0.95 to 1.02 of 4kTR (it
reads 0.995, so the kit's res_high_po does make noise in ``.noise``), and the gain has a 3 dB
edge.

``signoff sim noise`` at each corner on commit d1a08f5 (extracted core):

==========================  ===========  ===========  ===========
figure                      tt           slow_cold    fast_hot
==========================  ===========  ===========  ===========
comparator input, rms       417 uV       399 uV       451 uV
comparator band             31.4 kHz to  25.1 kHz to  40.2 kHz to
                            2.32 MHz     2.07 MHz     2.69 MHz
vth                         108 uV       97 uV        123 uV
ramp                        73 uV        66 uV        81 uV
bias                        129 uV       127 uV       135 uV
ramp slope                  27.9 mV/us   20.5 mV/us   40.3 mV/us
one decision, rms           16.3 ns      21.2 ns      12.2 ns
period jitter, rms          23.1 ns      30.0 ns      17.3 ns
period jitter               724 ppm      751 ppm      696 ppm
CPU                         18 s         17 s         9 s
==========================  ===========  ===========  ===========

The comparator's own noise dominates, most of it from the first-stage mirror loads (0.42/1.5 um,
about 160 nV/√Hz each near 1 MHz), and its band is wide because the extraction slows the
decision. On the schematic core the 3 dB edge lies at 0.35 MHz, and a draft of the deck run with
``--schematic`` at tt gave 186 uV, 12.6 ns and 414 ppm. Taking 1/(2·0.44 us), about 1.1 MHz, as
the band edge would cut the comparator's term by about 0.7. The bench has no row, so
``signoff run`` does not run it.

Failures met while building the deck: ``.noise`` wrote nothing while its input source had no AC
value (the sources now carry ``ac 0``); the DC sweep ran gmin stepping at every point until the
bias loop was given ``itl1=500 itl2=500``; halving the trip level to nanovolts ended in gmin and
source stepping, which moved the bias and left code latches at 1.55 V, hence the servo; ramp A's
code latches came up at 63 at slow_cold and fast_hot with only bit 5 given a nodeset (all six
now have one, and the post checks the code); ``setplot noise1`` after a second ``.noise`` showed
the first run's plot (each run now ends with ``destroy all``).

Settling of the period
----------------------

The period still moved by about 0.07% between the second and third periods after enable
(design review R30). The settle deck's records of the CI run of commit 6c9f455 (code 32,
chopping on, 300 us) give each period's departure from the last one:

=========  ==========  ==========  ==========
corner     period 1    period 2    period 3
=========  ==========  ==========  ==========
tt         -0.300%     +0.0768%    +0.0018%
slow_cold  -0.0011%    +0.0565%    -0.0007%
fast_hot   -0.570%     +0.0680%    +0.0053%
=========  ==========  ==========  ==========

A 330 us clock run at tt with vth, pbias, the ramps and rdy saved (commit 6c9f455 with
``method=gear reltol=1e-4 chgtol=1e-16 klu``) shows the cause. The bias's start-up kick lifts vth
to 1.09 V at 6 us against its final 444 mV, and RT, with its own poly capacitance of about
4.6 pF and the 1 pF filter, brings it back with a time constant near 11 us. The ready timer
releases the oscillator at 29.6 us, when vth is still 527 mV. The oscillator's start then steps
ich from vdd down to the ramp, and the IC mirror's gate-drain capacitance pulls pbias down
by 12 mV, which the bias loop recovers over some 50 us (pbias 664 mV at 31 us, 683 mV at 80 us,
681.7 mV from 120 us). The first period runs with vth high and the second with vth 0.5% low;
from the third on, the period holds within 0.0015% of its final value (32.3053 us).

The figures now read the third period: the clock, current, mismatch, temperature, supply and
chopping decks leave two periods out and stop at the output's fourth rising edge, the trim
search and the model's transistor run read the same period, and the settle deck reads its own
last five. This costs one period a record. A longer ready timer alone does not save it: with the timer
capacitor at 50 by 50 um instead of 27 by 27 um (same probe deck and options), rdy rose at
133 us with vth settled at 445.1 mV, but the oscillator's start kicked vth to 479 mV and pbias
down to 675 mV again, the first period was 0.27% short and the next seven moved within 0.015%
of the last. The start of the oscillator, rather than the bias's kick, sets the settling. Holding
ich near its working level before the start, so that the mirror's drain does not step, is
the candidate fix; it is not built (open points).

Simulator options
-----------------

Every trial below ran the clock deck (code 32, chopping on, 140 us, one period skipped and one
read) with ``signoff sim``, and its record was checked for flips (a phi edge with no armed trip,
a running ramp's code changing within a half-period). CPU is ngspice's total analysis time. The
first cut's options are ``method=gear reltol=1e-5 trtol=1 cshunt=1e-15``.

=====================================  ==========================================================
options                                result
=====================================  ==========================================================
first cut's options, kit cells         tt 197 s (commit f0867cd)
first cut's options, own gates         tt 84 s, period 32.612 us
gear alone                             tt 19 s, flip at every phi edge
gear, ``trtol=1``                      tt flip at 45.749, 78.067 and 110.547 us
gear, ``reltol=1e-4``                  tt flip at 62.342, 78.304 and 110.774 us
gear, ``reltol=3e-4 trtol=1``          tt flip, 74 s
gear, ``reltol=1e-4 trtol=1``          tt 55 s and slow_cold 48 s clean; flips at 1.62 V and at
                                       fast_hot; with a 200 ns maximum step a flip at tt too
gear, ``reltol=3e-5``                  flip at 1.62 V (44.791, 47.091, 79.465 us)
gear, ``reltol=1e-5``                  tt 72 s, slow_cold 62 s and 1.62 V 68 s clean; the
                                       power-up deck at tt flipped at 133.771 us
gear, ``reltol=1e-5``, 200 ns step     1.62 V clean, 89 s (no gain)
gear, ``reltol=1e-5 trtol=1``          tt 103 s, 1.62 V 109 s clean; power-up clean
gear, ``reltol=1e-4 trtol=1``, later   flips at every corner on commit 0695b83: tt short
                                       phases from 46.771 us (the phase latch took its other
                                       state in one step of 0.53 ns after steps of 11 to 18 ns,
                                       with set, reset, stop and cmp low), slow_cold at
                                       93.285 us, fast_hot phi edges with no armed trip, tt at
                                       1.62 V nine short phases; 107 to 223 CPU s, no saving,
                                       since the flips add edges
=====================================  ==========================================================

A flip looks the same in every failing run: the phase latch's two nodes change state in one time
step of 0.3 to 0.5 ns while its set, reset and stop inputs are all low and the comparator has
not decided (a probe of the power-up deck at tt with ``reltol=1e-5`` showed phiq going from 0 to
1.12 V and phib from 1.8 to 0.12 V in one 0.3 ns step at 133.771 us). Nothing in the circuit
drives the latch there, so it is taken as a numerical flip. The configuration keeps
``method=gear reltol=1e-5 trtol=1`` with cshunt dropped and a 100 ns maximum step. Without cshunt
the period at tt is 0.2% shorter (32.544 against 32.612 us). At these options the clock deck takes
about 100 CPU s at tt (14 s a simulated period), against 197 s for the first cut; the
looser ``reltol=1e-4`` would halve that again, but flipped at 1.62 V and at fast_hot.

Where the time goes: in the clock deck at fast_hot (15,418 time points in 140 us, commit 0695b83)
a quiet 5 us holds 50 points at the 100 ns maximum step, and a 5 us span with a phase edge 1,200
to 1,700. A probe of the same deck with every node saved puts about 1,650 points on each phase
edge, spent in the comparator's decision, the Schmitt trigger, the two slow inverters of the
arming clocks, the phase latch, the chopper's switch drive, the trim register's window and the
load buffer, with steps of 5 to 20 ps while gates switch. About 90% of the points lie within a
microsecond of an edge, so the deck costs about 15 CPU s a phase edge, and the CI budget is
counted in edges. CPU seconds also depend on the machine's load: the clock deck at slow_cold took
110 s in one run and 164 s in another made with five other simulations beside it, for 9,390 and
9,517 time points.

Each record reads the periods its figure needs after start-up. A 400 us clock run at tt with
``reltol=1e-4 trtol=1`` gave periods of 32.412, 32.542, 32.505 and 32.502 us, so the first period
is 0.28% short and the third within 0.01% of the final value; the trim search reads the third
period, the clock, current and mismatch decks the second (now the third, settling of the period).

Options deck by deck
~~~~~~~~~~~~~~~~~~~~

The configuration's tolerances held storage nodes only because reltol was tight: chgtol's default
of 1e-14 C is more than the whole charge of a minimum gate's output node, so the time-step control
did not see such a node jump. With ``chgtol=1e-16`` reltol can rise to 1e-4. The configuration
now sets ``method=gear reltol=1e-4 chgtol=1e-16 klu``, and a deck that does not hold under it
keeps the former options on its own ``.options`` line, which follows the configuration's.
A deck took the new options only if its records at tt, slow_cold, fast_hot and at tt with
1.62 V had no flip (each record's own test), its operating point came without a fall-back to a
transient one, and its figures agreed with the former options' within a tenth of their margin.

The trial was a sign-off spec run of every row with the new options and the records ending at
the third period (25 Dec 2026, four runs at a time beside other simulations), and ``signoff
sim`` runs at tt with 1.62 V. Against the CI run of commit 6c9f455 (former options, records
read the second period), and for the clock against that run's settle records at the third
period:

==================  ==============================================  ================================
deck                figures, former options against new             decision
==================  ==============================================  ================================
clock               third period 32.3065 against 32.3058 us at      new; 86 to 90 CPU s a corner
                    tt, 40.3865 against 40.3865 at slow_cold,       against 142 to 250
                    25.1501 against 25.1491 at fast_hot; duty
                    50.12 to 50.27%; 1.62 V clean
current             1.268 against 1.270 uA; 1.072 uA at 1.62 V      new
settle              0.0507 against 0.0507 ms at slow_cold           new
temperature         drift 2.202 against 2.208% (slow_cold)          new; 1.62 V clean (2.178%)
supply              drift 0.049 against 0.052% (slow_cold)          new
mismatch            sigma 0.7751 against 0.7755%, 30 seeds          new; 2,550 against 4,566 CPU s
                    clean; duty mean 49.84%, sigma 1.43%
chopping            shift ratio at most 0.0080 against 0.0047,      new; 1.62 V clean
                    offset error at most 2.77 against 2.51%
headroom            143.4 against 142.9 mV                          new
trim                0.441 against 0.442% at slow_cold, codes        new; 384 to 396 CPU s a corner
                    25, 0 and 63 unchanged                          against 697 to 767
model               period error 0.088 against 0.090% at tt         new
latch               errors 0 against 1 at tt: a flip at 24.377 us   own former tolerances with KLU;
                    (below)                                         0 errors under them (123 CPU s
                                                                    sparse, 64 to 69 s KLU)
powerup             tt and slow_cold 6 and 5 periods; the           sparse solver with the new
                    forced run at fast_hot had not ended after      tolerances (below)
                    30 minutes (signoff's time-out)
sequence            S1 below; aimed by stops instead of bridges     new, once the bridges were gone;
                    (deck S2 below): no glitch, latency 1.502       278 against 964 CPU s; 1.62 V
                    against 1.50 periods                            clean
sequence_steps      no glitch, latency 1.676 against 1.676 periods  new; 249 against 747 CPU s;
                                                                    1.62 V clean
count               under KLU the operating point came through      own former tolerances with KLU:
                    dynamic gmin stepping; 1,003 CPU s and          371 CPU s, count 517 (error
                    108,347 points against 886 s and 77,835,        0.105); 1.62 V 0.045 counts,
                    count 517 in both                               370 s
==================  ==============================================  ================================

The power-up deck's forced run at fast_hot hangs under KLU: with the former tolerances and KLU
it had not ended after 9 CPU minutes, against about 4 for the former options with the sparse
solver. With the new tolerances and the sparse solver (``.options sparse`` on the deck) both
runs hold at every corner and at 1.62 V, with the same figures as the CI run of commit 6c9f455:

=============  ==================  ==================  ===================================
corner         periods, en high    periods, forced     CPU s, new (former, CI run)
=============  ==================  ==================  ===================================
tt             6                   3                   409 (805)
slow_cold      5                   3                   353 (661)
fast_hot       9                   5                   530 (852; 702 under them in this trial)
tt, 1.62 V     7                   3                   394
=============  ==================  ==================  ===================================

The sequence deck's steps multiply at the new tolerances without KLU (1.4 times the points in
the trials for this review). Its 1 ps bridge delays are not the cause: S1, the deck with
``.options sparse reltol=1e-4 chgtol=1e-16`` and every 1 ps delay at 100 ps, took 1,052 CPU s and
107,679 points against 964 s and 74,972 under its former options, with the same figures (no
glitch, latency 1.50 periods). The cause is any XSPICE instance together with ``chgtol=1e-16``.
Runs of the clock deck at tt (``signoff sim clock --corner tt``, one at a time beside at most
four others, 25 Dec 2026):

==============================================  =============  ======  ==============
deck                                            time points    CPU s   duty
==============================================  =============  ======  ==============
clock, configuration's options                  12,663         47      50.202%
the same with an adc_bridge on phi, unused      22,873         79      50.2006%
the same with a d_osc of 1 MHz, unused          22,873         82      50.2006%
bridge, sparse solver                           22,898         121     50.2006%
bridge, ``chgtol=1e-14``                        8,466          52      50.2014%
former tolerances, sparse, with or without      16,367         88, 90  50.2001%
the bridge
bridge, former tolerances with KLU              16,384         61      50.2001%
==============================================  =============  ======  ==============

One instance that nothing reads nearly doubles the points, whether it turns phi into events or
makes its own 1 MHz clock, and the count of events does not matter; at ``chgtol=1e-14`` or under
the former tolerances the instance costs nothing. Since ``chgtol=1e-16`` is what keeps storage
nodes from flipping at ``reltol=1e-4``, a deck that needs XSPICE keeps the former tolerances and
takes KLU: the count deck (its counter runs in Verilator through d_cosim) and the latch deck.

S2, the sequence deck without any XSPICE instance: the run stops at the phi edge that a write is
aimed at (``stop when`` on phi after the write's time), the write's sources get new piecewise-linear
waveforms with their edges a set time after that instant (``alter @vt5[pwl] = w5``, the times
computed as vectors, since a ``$&`` substitution keeps only four digits), and the run resumes. A
source altered during a run gets no breakpoints at its new corners, so the time-step control
finds them by truncation error; the record shows each aimed input crossing vdd/2 0.109, 3.106,
1.102 and 2.102 ns after phi's crossing for aims of 0.1, 3.1, 1.1 and 2.1 ns, and the run's own
stop came 9 ps after phi's crossing. The sequence post now checks each aim within 0.3 ns, so a
missed aim fails the bench. Under the configuration's options S2 took 278 CPU s (79,753 points)
at tt with no glitch and a latency of 1.502 periods, and 305 s at 1.62 V with the same figures;
its operating point came at once at tt and through dynamic gmin stepping at 1.62 V. Under S2 the
planted chop_rising_edge still counts no glitch (a run on a patched copy), so that fault stays a
listed miss on function_typical.

The latch deck's error at tt under the new options is a flip, not a load. After the write of
32 to 15 at 24.000 us and the rise of phi at 24.040 us, the rising and falling samples differ, so
the load window stays shut (at most 24 mV in the record). On the trip pulse's slow falling edge
at 24.377 us the qualified register's bits 3 to 0 nonetheless took the rising sample while bit 5
kept the old value, code 47 (``signoff sim latch --corner tt`` on commit 49f2ef3 with the deck's
own options taken out). A rerun of the same deck with ten more nodes saved flipped phi instead, at the same instant, with no armed trip,
and the latch bench counted it as a phase error. Nothing in the logic drives either node there,
and which node flips follows the saved vectors, so the deck keeps the former tolerances, under
which it runs clean at every corner; with KLU in place of the sparse solver it ran clean at tt,
slow_cold and fast_hot in 64 to 69 CPU s against 123 (and at tt with 1.62 V), and the planted
chop_enable_inverted still gave 8 chop errors at tt.

The sequence_steps deck, whose writes are plain timed sources, took a third of its former CPU
under the new options. The sequence deck now has no XSPICE instance and takes the new options
too (S2 above); the count deck keeps the former tolerances with KLU.

The count deck now keeps tclk digital and reads sout at tclk's known falling edges: the analog
copy of tclk had put a breakpoint into the analog solution at each of its 1,600 edges. The count
deck took 765 CPU s and 73,170 points against 886 s and 77,835, with the same count (517, against
516.895 expected).

CI time
-------

The whole ``.ci/run`` aims at 30 minutes on 8 cores, about 200 CPU minutes. It
is not met. Attempts, each with its CI run or trial:

1. Hand-written gates in place of the kit's cells, cshunt dropped: the clock deck at tt went from
   197 to about 100 CPU s, and the CI run of commit 4c7ab25 took 3504 s (58 minutes), with three
   records too short (bench failures below).
2. ``reltol=1e-4 trtol=1`` on commit 0695b83 (table above): flips at every corner and no saving.
3. A trim search of four decks instead of five, and trip blanked after every phase edge, which
   removed the comparator's repeated trip pulses after each edge (about 2% fewer time points in
   the clock deck at fast_hot): the CI run of commit 8507658 took 3710 s (62 minutes), 2687 s
   for the rows and 1008 s for the faults' reruns, 341 and 49 CPU minutes. The records lengthened
   in commit 0695b83 (temperature 140 to 165 us, forced power-up 250 to 300 us, count 620 to
   800 us) added more simulated time than the trim search's fifth deck had cost.
   The CI run of commit 5cbd9ac, after the review mends, took 3733 s with the same figures.

Since about 90% of a deck's time points lie within a microsecond of a phase edge, the CPU time
follows the number of edges simulated: at about 15 CPU s an edge (the clock deck at fast_hot),
the rows' 341 CPU minutes stand for some 1,400 edges. Halving it needs either fewer edges per figure (a deck that stops when its
figure's edges are recorded, rather than at the slowest corner's time) or cheaper edges (logic
whose storage holds at looser tolerances). Attempt 4 below builds both; pending ci_time.

The drawn core's extraction adds 352 coupling and ground capacitors to the core's nets and the
core's own configuration (DRC, LVS, extraction, its row and its fault, under a minute). The CI
run of commit 8f64ede took 3933 s, 2862 s for the rows and 1043 s for the faults' reruns, 418 CPU
minutes in all; the temperature deck took 1295, 1008 and 1770 CPU s at tt, slow_cold and
fast_hot against 1324, 1072 and 1751 s on the schematic, and the 30 mismatch seeds 5315 against
4575 s.

The temperature deck's figures above, and the CPU minutes of every CI run before commit
c5de900's, are too high: ngspice's analysis total counts every analysis since the circuit was
loaded, and ``elvrc.cputime`` summed the deck's three totals (bench failures below). Counted
right, the CI run of commit c5de900 (3673 s, 2662 s for the rows and 987 s for the faults) took
308 CPU minutes for the rows and 46 for the faults, the temperature deck 532, 466 and 696 CPU s at
tt, slow_cold and fast_hot. The model bench of the real-number model adds about 8 CPU minutes a
corner, and its planted fault as much again: the CI run of commit b0d1c23 took 3785 s (2747 s for
the rows, 1014 s for the faults), 322 and 64 CPU minutes, the model bench 453, 410 and 544 CPU s.
The CI run of commit a62cbc9, with no other load on the machine, took 3553 s (2451 s and 1082 s),
283 and 69 CPU minutes, with the same figures.

4. Options deck by deck with ``chgtol=1e-16`` and KLU, records that stop at the output's rising
   edge that closes the period read at each corner, the third period read, the count deck's
   tclk kept digital, and the two crossing rows added on two cores of their own (simulator
   options above): the CI run of commit 97d08b0 took 2609 s (43 minutes), 1968 s for the
   oscillator's rows and 618 s for the faults' reruns, with the crossing rows (513 s) beside
   them. It counted 242 CPU minutes for the oscillator's rows, 17 for the crossing rows and 32
   for the faults. The CI run of commit 4b09c6a, with the crossing rows sharing the oscillator's
   configuration file and the same decks, took 2225 s (37 minutes): 1595 s for the rows and 610
   s for the faults, 195, 11 and 32 CPU minutes. In the trial with four runs at a time the same decks took 55 to 85% of
   those CPU seconds (the rows 185 CPU minutes, with the power-up deck's fast_hot run cut
   short), so a fully loaded machine counts more CPU seconds for the same work.

5. The sequence deck aimed by stops on phi and altered sources, with no XSPICE instance, under
   the configuration's options (S2 above); the count and latch decks on the former tolerances
   with KLU; the power-up records ended at the rising edge that closes the periods their rows
   ask for (4 from 200 us, 3 from 150 us in the forced run; the gate is the same, since a run
   that gives those periods passes both ways, and the records end at most at the former 450
   and 300 us); the planted chop_enable_inverted rerun on the latch row (8 chop errors at tt,
   76 CPU s, against the chopping row at 190 s a corner); and the project's own rows with the
   longest runs first. In ``signoff sim`` runs with at most four others beside them, against
   the trials of the former decks above: sequence 278 against 964 CPU s at tt, count 371
   against 886, latch 64 to 69 against 123, power-up at fast_hot 223 against 530. The CI run of commit
   b63a7e6 took 2349 s (39 minutes), 1860 s for the rows and 464 s for the faults' reruns,
   with the crossing rows (527 s) beside them, and counted 234, 17 and 21 CPU minutes (272).
   The machine was slower than for commit 4b09c6a: the supply, temperature and trim decks,
   unchanged between the two, took 1.3 to 1.6 times their CPU seconds there (supply at
   slow_cold 411 against 255 s), so the two runs' minutes do not compare directly. Fully loaded,
   each deck runs at about half the speed it had in the trials (sequence 697 CPU s in the spec group, 333 s as
   the fault's rerun in the faults group, 278 s in the trial). The count and sequence decks,
   which signoff started at 908 and 952 s, after the 30 mismatch seeds, since it starts the
   runs in the rows' order, ended at 1811 and 1653 s, and the last power-up and chopping runs
   at 1833 and 1859 s.

The CI run of commit 6327633, which adds the production trim (the trim bench probing the end
codes, so that slow_cold, fast_hot and the crossings need fewer runs, and the model bench rerun at
three corners for its planted fault), took 2048 s (34 minutes): 1469 s for the rows, 560 s for
the faults' reruns and the crossing rows (261 s) beside them, 184, 8 and 33 CPU minutes (225),
on a machine that ran the unchanged decks about as fast as for commit 4b09c6a. The CI run of
commit c229c9b, with the same decks, took 2281 s (38 minutes), 1764 s for the rows and 493 s for
the faults, 222, 10 and 28 CPU minutes (260): the same decks took 1.05 to 1.5 times their CPU
seconds of the run before, so the machine moves a run's minutes as much as the last changes did.

What is left: about 90% of the CPU goes to phase edges, and every figure reads the third period
after enable (settling of the period), so the records cannot be shortened further without a
circuit that settles by the second: the first period is 0.30% short and the second 0.07% long
at tt (0.57% and 0.07% at fast_hot), which the start-up kick sets. The count and sequence decks
are the longest single runs and the locked rows start them late; the mismatch seeds (2,702 CPU s)
and the trim search (1,733 s, and 1,027 s at the crossings) are the largest blocks. After five
recorded attempts the limit stays pending (ci_time) until the specification's other parts are
built.

With the threshold and bias drawn, the CI run of commit 570fab4 took 2417 s, with 209 CPU minutes
for the oscillator's rows, 8 for the crossing rows and 33 for the faults (250 in all). The two
new configurations take under a minute together, and the extracted blocks add no deck: the
same decks moved by as much from one machine's run to the next (the chopping deck at tt 722 s
against 312 s in the CI run of commit c229c9b, the mismatch seeds 2,742 s against 3,466 s).
The CI run of commit cd0e44b, with the same decks and figures, took 2579 s and 267 CPU minutes
(216 for the rows, 9 for the crossing rows, 43 for the faults): at 267 CPU minutes a 2-core
machine would pass CI's 120 minutes.

Failures and fixes
------------------

**Trapezoidal ringing flipped stored states.** With the default trapezoidal integration the
supply node of the kit's flip-flops rang at each edge and the phase and trim flip-flops took
wrong states. Cause: trapezoidal integration is not damped for the stiff, nearly
capacitance-free nodes of the kit's cell netlists. Fix: ``method=gear`` for every bench.

**A slow trip edge clocked the phase flip-flop twice.** The comparator's output stage gave a
trip edge of several ns; a plain buffer on it picked up the Miller kick of the flip-flop's clock
input and crossed its threshold twice, so phi toggled twice and a half-period vanished. Fix: a
six-transistor Schmitt trigger in ``elvrc_latch`` ahead of the clock inverter.

**A pulse clock for the trim register gave runt pulses.** The first trim register was clocked
by phi exclusive-or a delayed phi. Its pulses were too short at the delay cell's output, and
registers took partial states. Fix: the double sample is taken by two sets of flip-flops on the
rising and the falling edge of a delayed phi (``dlygate4sd3``), compared bit by bit, and the
qualified register is clocked through a clock-gating latch only when both samples agree.

**The kit's flip-flops changed state with no clock edge.** With gear alone the chop flip-flop,
the trim register or a ramp's code latch took the other state during a comparator decision, its
clock steady: in one run the chop flip-flop's master node went from 1.8 V to 0 V in one 3 ns step
at 46.02 us, 25 ns before trip rose. The output then followed a wrong code, or ch rose inside a
phase and the clock stopped. Cause: a numerical one. The kit's cell netlists carry no junction
areas and no wiring, so a storage node holds about 1 fF, and during the Newton failures of a
decision the simulator accepted the other stable state of such a loop as a converged solution.
Nothing in the circuit races there: every flip-flop's data is steady at its clock edge.

Runs of the clock and mismatch decks at tt, code 32, checked for such a flip:

- default tolerances, trapezoidal or gear: flips in every run;
- gear with ``reltol=1e-4`` or ``3e-5``, with or without 1 or 2 fF a node, ``itl4=20`` to
  ``50``, ``chgtol=1e-17``, ``gmin=1e-15``, the sparse solver instead of KLU, ``maxord=1``: at
  least one flip each;
- gear with ``reltol=1e-5`` and a 200 ns maximum step: clean at codes 0, 31, 32 and 63, but a
  ramp's code latch flipped at 1.62 V, and in the first mismatch run of 30 seeds (signoff's own
  start-up file, ``ngbehavior=hsa``) seeds 7 and 19 lost a bank bit for one half-period; that
  run's period sigma of 4.7% is not the circuit's;
- gear with ``reltol=1e-5``, 1 fF on every node (``cshunt=1e-15``) and a 100 ns maximum step:
  clean for the 1.62 V clock run and seeds 7 and 19, rerun under signoff's start-up file, but in
  the second mismatch run of 30 seeds seed 21 lost and regained bank bits at 63.18 us: the
  clock-gating cell of the trim register gave a pulse on a falling phid edge with its gate low,
  and the register took 011111 within one 0.4 ns step (period sigma of that run 3.5%, not the
  circuit's);
- the same with ``trtol=1`` (a seven times tighter truncation-error bound): clean for seed 21,
  and for seeds 7 and 19 and the 1.62 V run before, at about 1.7 times the CPU time.

Fix: ``method=gear reltol=1e-5 trtol=1 cshunt=1e-15`` in the configuration's ``[spice]`` options
and a 100 ns maximum step on every ``.tran`` of the whole top, half the 200 ns that the
architecture budgets (design review R6). The 1 fF stands for the wiring of a drawn cell and is
below what extraction adds; it moved the period at tt by 0.45%. The CPU time is about three times
that of the default tolerances. A flip that still happens is counted where it matters: the
sequence bench counts every half-period and every phi edge, and the clock, trim and drift benches
fail to find steady periods. Making the latch block's storage robust in the simulator without
such tolerances (cells with their junctions and wiring) is left for its drawn version.

**The comparator's second stage is not saturated at the decision.** The first headroom run at
slow_cold read -127 mV in the second stage's current sources, because at the instant the ramp
crosses vth the second stage still sits at a rail; it slews through its range in about 0.1 us
after. The bench now lists the devices whose bias sets the period (bias core, IR and IC
mirrors, the comparator's tail, input pair and first-stage loads), read where a ramp crosses
vth; the second stage is saturated only while it switches and is not listed.

**The first arming latch did not hold.** In the first hand-written latch, the set and reset gates
took the Schmitt trigger's output directly while the arming latch closed on the same edge; with a
50 ns trip edge in the latch deck, phi changed twice on every trip pulse (17 ns apart). Fix: the
non-overlapping arming clocks of the latch block above.

**The chop flip-flop's first phase was undefined.** Only its slave cleared with go, so after go
rose the slave passed the master's power-up state into the first high phase, and at slow_cold the
first phase ran chopped (latch deck, one chop error). Fix: the master clears with go too.

**The comparator fired again after the input swap at fast_hot.** With chopping on, when the
inputs swap back at the phase B to A edge, inp steps from vth to the reset ramp; the pair's tail
and n-well drop by about 0.5 V and pull the first stage down, so cmp was wrongly high from about
15 to 100 ns after the edge. The phase flipped back every time, and the clock ran at about 24 MHz
(clock deck at fast_hot: period 0.041 us, duty 65%). The flip check did not catch it, since
every trip was armed. Fix: the output chopper holds trip low for a few hundred ns after ch falls,
until a 7 by 7 um MIM node charges through an inverter whose current is limited by pbias; clock
deck at fast_hot 24.762 us, duty 50.05%. Every whole-top record now also fails on a phase shorter
than 2 us.

**The comparator's output rose again after every phase edge, not only after ch fell.** A probe
of the clock deck at fast_hot (commit 0695b83, every node saved, 60 us) showed cmp high again
from 1.5 ns after the trip that moved phi up (ch low, no input swap by the chopper) for 110 ns,
while the new ramp was still near zero: the input step from vth to the other ramp kicks the first
stage at every edge. The phase latch ignored it only because its arming stays closed until trip
and its delayed copy are both low, and it reopened 6 ns after that pulse ended; a pulse that began
a few ns later would have fired the other phase, as at the ch edge before. Fix (commit 7588bb5):
the output chopper blanks trip after each edge of phi, from two starved inverters and 7 by 7 um
MIM nodes, one for each direction; the windows last 650 to 680 ns at fast_hot, where every trip
after start-up is now a single pulse of about 6 ns (a probe of 65 us; before go rises, trip is
high for 254 ns at 1.3 us, while the start gate holds the latch). The clock deck gave 32.114, 40.406 and 24.757 us and duty
cycles of 50.34, 50.29 and 50.04% at tt, slow_cold and fast_hot (``signoff sim clock``, commit
7588bb5's circuits), against 24.762 us and 50.05% at fast_hot before.

**pbias moved between the chopped halves.** With chopping on, the second stage of the comparator
sits at vdd for the whole of phase B, and its two large sources in triode moved pbias by about
10 mV, which moved vth from 0.46 V in phase A to 0.43 V in phase B and made the half-periods
differ by 0.84 us at tt. Fix: one 0.42/7 source of about 105 nA. This names the source of the
review's 1.0 us difference (R17): the remaining -0.25 us at tt is mostly the comparator's unequal
rise and fall delays (0.395 and 0.556 us in the comparator deck, -0.16 us); its systematic offset
(-0.13 mV) adds under 0.01 us.

**Cu too large and the landing codes off centre.** The bank unit was 1.21% of the ramp node at cap
high, and both cap-high corners landed at code 0 or 1 with about 0.3% to spare. The bank plates
were scaled by 0.9917 (5.28, 7.54, 10.71, 15.21, 21.58 and 30.57 um; 1.186% at cap high) and RT
shortened by 0.49% (segments of 572.2 um) to centre the passive crossings.

**vth kicked at each phase edge.** Without a filter capacitor vth dropped by 20 mV at ff when the
comparator's inputs swapped, because RT's own capacitance is spread along its length. A 1 pF
filter (22 by 22 um MIM) is back and brings the kick down to a few mV. vth is then within 1% 12
to 24 us after the bias current is within 2% (ff at 1.62 V and 70 C, tt, slow_cold), within 50 us
as the plan asks; within 0.1% it takes 70 to 107 us, trailing the bias current's own 0.1% point by
6 to 11 us.

**The trim search lost its load buffer.** It took the buffer from the sign-off netlist, which holds
no kit cell once the IP's logic is the project's own; it now copies it from the kit, and reads
its records through the flip check.

**The forced power-up run could not start from a 1 with the supply at 0 V.** A storage node set to
1.8 V while the supply starts at 0 V shares its charge and drains into the unpowered n-well, and
the run repeated the plain one to the ns. The forced run now starts with the supply up, and phi,
ch and both chop latches set to 1 by initial conditions on their wires and storage nodes; the deck
prints the initial conditions it set, and the measurement fails unless all three read 1.

**Long tracks coupled the comparator's stages.** In the first drawing the second stage and the
output stage stood at the far end of the 90 um tail row, and their tracks ran side by side for
the whole row: second and slow coupled by 23 fF, cmp and slow by 23 fF, and in the core bench at
tt trip first rose 18 us after the ramp crossed vth. Fix: those stages come first in their row,
next to the spines, the mirror loads and the gain device sit under the devices they join, and the
comparator's channels have a 1 um pitch with supply tracks between the signals.

**The extraction slowed the comparator two to three times.** With the first cut's sizes (tail of
four 50 nA units, loads and gain device 0.42/8) the core bench gave a decision 0.38 us (ch low)
and 0.53 us (ch high) after the crossing at tt on the schematic, and 0.57 and 0.90 us on the
extraction; 0.70 and 0.94 us at slow_cold. Cause: about 15 fF of wiring on first and 11 fF on
load at 50 nA a side. With ch high, first rests near 0.1 V, where the gain device's gate adds
little, so the wiring sets that node's capacitance. Trials in the core bench at tt (ch low and
ch high, extracted): doubling the tail alone left the 48 nA source against a gain device that
mirrored 100 nA, so second no longer balanced with the pair, and at fast_hot no decision came
within 0.9 us of the crossing; doubling the source as well gave 0.50 and 0.78 us. Shorter loads
and gain device with four units gave 0.47 and 0.64 us at 0.42/3 and 0.42 and 0.52 us at 0.42/1.5;
six units with a 0.63/7 source gave 0.40 and 0.47 us at 0.42/1.5 and 0.40 and 0.49 us at 0.42/1.
Eight units, a 0.84/7 source and 0.42/1.5 loads gave 0.37 and 0.44 us (0.41 and 0.42 us at
slow_cold, 0.31 and 0.40 us at fast_hot) and were kept; on the schematic the same circuit takes
0.17 and 0.14 us. The supply current
at tt rose from 1.09 to 1.28 uA (current bench, ``signoff sim``), and the comparator's offset
sigma over 30 seeds from 6.1 to 12.2 mV (comparator deck), so the chopping bench now applies
36 mV. With 0.42/3 loads and eight units the offset would be lower, but the decision took 0.54 us
at tt and slow_cold.

**The extraction lengthened the period by 8.7%.** The first extracted clock deck at tt and code
32 ran at 34.92 us against 32.11 us on the schematic. Cause: Magic's wiring on the ramp nodes
(about 260 fF each, mostly on the MIM plates' tops) and the slower comparator. Fix: with the
faster comparator, the period at code 32 was 31.53 us at tt, 39.44 us at slow_cold and 24.54 us
at fast_hot with 24.34 um plates; C0's plates were set to 24.56 um and the bank's sides scaled
by 0.982 in all, which centres the geometric mean of slow_cold and fast_hot where the schematic
had it (31.63 us). The spread between those corners narrowed from 1.632 to 1.607.

**Trim missed at ss with passives low on the extracted core.** With 24.56 um plates (commit
d75d340, ``make crossings`` run as four streams) code 63 ran at 33.129 kHz at ss with passives
low, 1.10% fast, while ff with passives high had codes 0 and 1 at 32.953 and 32.590 kHz (best
0.542%), slow_cold code 1 at 0.041% and fast_hot code 63 at 0.437%. Cause: C0 was centred on
slow_cold and fast_hot alone, and the crossings span more. Fix: every MIM area raised by 0.75%
(C0 24.65 um, bank sides by 0.986 of the schematic's), which moves every frequency down by about
0.7% and brings both crossings and both corners inside the window (figures in the table above).

**The core's logic carried wire loads.** The choppers used the IP's gates, each with a 0.5 fF
wire load on its output, and LVS refuses an ideal capacitor that no layout draws. Fix: the
core's logic is written out transistor by transistor in the chopper files, without loads; the
extraction gives its wiring.

**The headroom bench lost the core's devices.** It read the comparator's devices by their
schematic names, which the extraction renumbers. Fix: the deck pauses just after each ramp
crosses vth and prints a ``show`` table of every MOS, and the measurement finds the tail, the
twelve pair devices and the two loads in the run's netlist by their nets.

**make test stopped at the first configuration.** Its loop ran under ``set -e``, so the core's
``SIGNOFF FAIL`` (before its row was listed) kept the oscillator's configuration from running.
Fix: every configuration runs to its end and the target fails afterwards.

**The period took three periods to settle.** The clock, current, mismatch and model records read
the second period after enable, which was still 0.06 to 0.08% long. Cause: the bias's start-up
kick and the oscillator's own start move vth and pbias (settling of the period). Fix: the
records read the third period, within 0.006% of the final one; a circuit that settles sooner is
open.

**The threshold's dummies had contacts without metal.** The first DRC run of the drawn threshold
flagged the two dummy mirror units, whose drain contacts had an mcon and no met1 over it. The
dummies' drains reach vdd through li on the row's outer side, so the mcon is now drawn on the
active units' drains alone.

**The threshold's drain vias lacked met2 enclosure.** The met2 drops from the drains to the vth
and ich tracks were 0.30 um wide and enclosed via1 by 0.075 um at the sides. Fix: 0.32 um drops
that reach 0.02 um past the via.

**The threshold's drains were too far from a tap.** With 20 um channels drawn vertically, the
drain ends were more than 15 um from the n-tap beyond the sources, and Magic's latch-up rule
flagged every unit. Fix: a second n-tap strip below the drains in the same n-well, joined to
vdd through the dummies' li.

**The threshold bench lost its values between operating points.** The first deck kept the
settled vth and IC as vectors, which ngspice drops when the next ``op`` opens a plot of its
own. Fix: the values are carried in plain variables, with ``numdgt`` raised.

**The headroom and noise benches lost the threshold's and the bias's devices.** They read the
mirror units, RT's segments and the beta multiplier's devices by their schematic names, which
the extraction renumbers, and Magic gives a device's drain and source in either order. Fix: the
headroom post finds every listed device in the run's netlist by its model, gate and the set of
its drain and source, as it already found the core's, and reads them from the show tables; the
top's threshold instance is ``xthr``, whose schematic device names the show table prints whole.
The noise post finds RT's segments and the IR and IC units the same way, and the noise deck reads
IR in a replica whose gate and drain copy pbias and vth. The loop-gain deck reads the unit current
in its own replica.

**The model's fault no longer reached the model.** ``ir_unit_missing`` patches the threshold's
schematic, and the oscillator's benches now simulate the threshold's extraction. The first
layout fault in its place, ``threshold_unit_on_vth`` (five units on RT), gave an IR over IC of
1.664 at tt, but at slow_cold it lengthened the period by two thirds, and the model bench's
whole-top record held three rising edges where it reads four. A run that gives no value is no
catch, so the fault failed in the CI run of commit e49a59f. Fix: the model's row is guarded by
``ir_unit_drain_open`` (three units on RT, a shorter period, as ``ir_unit_missing`` once gave),
and ``threshold_unit_on_vth`` stays on the threshold's LVS, where ``ir_unit_missing`` now is too.

**A bias start-up row that read zero.** The first bias-alone bench started the bias with en tied
to the ramping supply, and the unit current followed the ramp to within 2% before the supply had
settled, so the figure read 0 at tt and slow_cold and could not fail: its record also ended
before the limit. Fix: en rises once the supply has settled, and the record runs 30 us past the
limit, so that a bias that never starts reads past it.

Bench failures
--------------

- The power-up deck's forced run at fast_hot did not end under KLU (signoff's 30-minute
  time-out with the new tolerances, 9 CPU minutes and still running with the former ones),
  while the sparse solver ran it in 173 CPU s. The deck sets ``.options sparse``.
- The latch deck flipped at tt under the new options (simulator options, options deck by deck)
  and keeps the former ones.
- The sequence and count decks, whose writes and tclk pass XSPICE bridges, took 1.4 times the
  time points under the new tolerances. The cause is any XSPICE instance with ``chgtol=1e-16``
  (simulator options, options deck by deck): the sequence deck now aims its writes without one
  and takes the new options, and the count deck keeps the former tolerances with KLU.
- A probe deck for the sequence deck's aimed writes passed the stop time to ``alter`` through a
  ``$&`` substitution, which printed 6.928E-08 for 6.9283e-08: four digits after the point, so an
  edge aimed at 510 us could move by up to 50 ns. The times are now computed as vectors and
  passed whole (``alter @vt5[pwl] = w5``), and the sequence post checks every aim to 0.3 ns.
- The trim bench's first tests of the production procedure fed it periods rising by 1.19% a code
  from code 0, a ratio of 2.1 between codes 63 and 0, which the procedure refuses; the tests now
  use lines with the corners' ratio of 1.68.
- The first rows of the production trim read an excess below a bound, at most 0, which signoff
  fails when a figure meets a lone maximum only by being negative; they now read the margin, the
  bound less the pick's error, at least 0, with the same pass and fail.
- Icarus finds ``elvrc_osc_params.svh`` in its working folder before the ``-I`` folder, so a model
  run from a folder that holds a stray copy takes another corner's parameters. The model bench
  runs from the project's root, where there is none.

- The count deck copied tclk back to analog through a bridge, which put a breakpoint at each of
  its 1,600 edges; tclk now stays digital.

- The model bench's first ramp deck wrote its stop time rounded to a nanosecond below the last
  half's end, and its record was refused as cut short (``signoff sim model --corner tt``, before
  commit f6f041f). The stop now lies 0.1 us past the end.
- In that first ramp deck the halves began 20 us after the ramps were released, while the start's
  kick still held vth about 1% high: ramp B's code-0 half came out long, its bits short, and the
  sum of the bits missed code 32 of ramp A by 0.56%. Four settling halves now come first, the
  release is at 80 us, and the sum holds codes 32 and 63 within 0.13% at every corner (CI run of
  commit b0d1c23).
- The model bench's latch deck took 112 CPU s a temperature with a 10 ns maximum step and eight
  trip pulses; with a 100 ns step and four pulses it takes about 45 s, and each trip pulse still
  costs some 1,100 time points.

- The CPU table overstated the temperature deck about twofold: its three analyses share one
  loading of the circuit, ngspice's "Total analysis time" after each is the running total, and
  ``elvrc.cputime`` added all three (1146 CPU s at tt in the CI run of commit c5de900 for 532).
  Decks that ``reset`` between runs (supply, chopping) restart the total and were counted right.
  It now adds the last total of each loading; its tests hold both kinds of log.

- With 36 mV applied and chopping off, the chopping deck's record of 140 us held only two rising
  edges at slow_cold (sign-off run of commit 23e95fe): the offset lengthens that run's period by
  8.7%, and its third edge comes near 137 us. The record is now 150 us.
- The core bench, written against the schematic with a fixed phase edge at 18 us, measured no
  decision at fast_hot when the tail was doubled alone (trip rose only at 34 us), since the
  decision then took longer than the half it was given; that is the design failure of the
  comparator above, and the bench is kept as it is, so a decision that misses its half fails.
- The layout script's first cut failed DRC on the poly contact's spacing to p-diffusion (0.22
  um against 0.235 um in Magic's rules), on the implants and n-well at the rows' right ends, and
  on two met4 wires of the blanking capacitors 0.2 um apart; each was mended in the helper that
  drew it, and the core has had no DRC error since.
- The power-up deck first printed its initial conditions before it set the chop latches', so the
  chop latch read 0 V and looked unforced; the print now follows every ``alter``.
- In the CI run of commit 4c7ab25 three records were too short: at slow_cold the temperature
  deck's 27 C and 70 C runs start later (first edges 58 and 68 us against 53 us at 0 C) and held
  two rising edges in 140 us, the forced power-up run held two whole periods in its last 150 us
  of 250 us, and the count deck's 620 us ended before the counter sent its frame (sout stayed
  low): its oscillator domain leaves reset and sees tclk alive only a few clock edges after the
  first, and the 16-period window and the 13-bit frame follow, which the first cut's 800 us held
  and the shortening of commit f0867cd cut off. The records are now 165, 300 and 800 us; in the
  CI run of commit 8507658 all three rows were met (temperature drift 2.17% at slow_cold, three
  forced periods, a count 0.57 off), and the count deck took 18 CPU minutes, over the 15 minutes
  aimed at for one run.
- A sequence deck of 1300 us took about 21 CPU minutes at tt, over the 15 minutes that one run
  may take in CI; it is split in two decks (sequence and sequence_steps) of about 15 and 13 CPU
  minutes.

- The first sequence deck switched its trim sources from the skewed write to the later codes at
  299 us with a step in value; ngspice stopped with "timestep too small". The hand-over now
  happens at 305 us, where both sources hold code 32.
- The first sequence segments were shorter than the two periods that a new code takes plus two
  steady ones, so the glitch count took not-yet-changed half-periods for glitches (6 in the run
  of 23 Dec 2026, every half-period matching its code). Each segment now lasts about four
  periods, and a segment whose last half-period differs from the one two before counts as
  unsettled.

Open points
-----------

- With the threshold and bias drawn, the 30 mismatch seeds at tt give a period sigma over mean of
  0.87% and duty cycles with a mean of 49.55%, a sigma of 1.75% and a range of 45.1 to 52.9% (CI
  run of commit 570fab4), against 0.78%, 49.84%, 1.43% and 47.6 to 53.5% before (CI run of commit
  c229c9b). The extraction renumbers the devices, so each seed's draws fall on other devices, and
  whether the spread itself grew has not been separated from the new draws. The duty cycle's
  3-sigma now reaches 44.3%, below the 45% of the duty row, which is judged at the corners
  without mismatch (design notes, duty cycle under mismatch).
- When rdy rises, the drawn bias's pbias steps up by about 1.8 mV for a microsecond (drawn
  threshold and bias), which the start-up row reads at the threshold's supply as the settling
  time (35.5 us at tt against 20.1 us on the schematic bias). With pbias's couplings to the
  switching nets taken out of the netlist the supply still dipped by 2.7%, so a shield between
  pbias and the rdy and timer tracks would not remove the step alone. Neither has been drawn.

- The supply current is bounded at typical, 27 C and 1.8 V only (1.27 uA). Away from it it rises
  to 1.70 uA at tt and 70 C, 1.88 uA at ff, 27 C and 1.8 V, and 4.35 uA at ff, 1.98 V and 70 C
  (``signoff sim current`` with ``--at``, commit 89eb9d2); at 0 C and tt it is 1.11 uA. The split
  between the blocks at ff, 1.98 V and 70 C has not been measured. The current deck's record was
  sized for tt and gave no value at ss (two rising edges); it now ends at the fourth rising edge
  at any corner, but has not been run at slow_cold since.

- The period settles to 0.01% only by the third period after enable (settling of the period):
  the start-up kick leaves vth 19% high when the ready timer releases the oscillator, and the
  oscillator's start steps the IC mirror's drain. The benches read the third period. A longer
  ready timer alone did not help (settling of the period); ich held near its working level
  before the start may let them read the second.
- With the chop flip-flop sampling on the rising edge of phi (review finding R1, planted as the
  fault ``chop_rising_edge``), the sequence deck at tt on a patched copy counts no glitch, so
  function_typical does not catch it; the latch deck does (two chop errors at tt), and the fault
  ``chop_rising_edge_latch`` names that row. The function_typical case stays a listed miss.
- ``ich`` rises towards vdd while neither ramp runs (a few ns at each phase edge), and its
  charge goes into the new ramp. It moves both halves alike and is inside the trim.
- With en low the comparator's second-stage node floats for a short time while pbias rises,
  drawing about 4 uA for under a microsecond.
- The chopping bench's suppression ratio at fast_hot was 0.081 against 0.1 on the schematic (CI
  run of commit 8507658); on the extracted core with 36 mV applied it is 0.0079 (``signoff sim
  chopping``, commit d75d340).
- The supply current at tt rose from 0.98 uA (CI run of commit 4c7ab25) to 1.09 uA (CI run of
  commit 8507658), and to 1.27 uA with the drawn core's faster comparator (CI run of commit
  8f64ede), under the 1.5 uA limit. The blanking windows now open at every phase edge
  instead of once every second period, and each window's NOR gate sees its MIM node rise slowly
  through the switching point; how much of the 0.11 uA each accounts for has not been measured
  apart. A Schmitt input on the two blanking gates would cut such crowbar current.
- The forced power-up run at tt and slow_cold gives three periods in its last 150 us against a
  minimum of three (CI run of commit 8507658, and again in the CI run of commit 8f64ede), no
  margin: at slow_cold the first edge comes at
  52 us and the period is 40 us.
- Trim at fast_hot lands on the last code at 0.437% on the extracted core (0.525% on the
  schematic), 0.16% inside the window; slow_cold lands on code 1 at 0.041%.
- The comparator's offset over 30 seeds at tt is 12.2 mV sigma with the 0.42/1.5 loads
  (comparator deck DC sweep, ``signoff sim comparator --samples 30``, on the schematic
  comparator); the chopping bench applies 36 mV, about 3 sigma. With the 0.42/8 loads it was
  6.1 mV over 60 seeds.
- The drawn core's logic is written out transistor by transistor in the chopper files, the same
  gates as ``circuits/elvrc_gates.spice`` without their 0.5 fF wire loads, and the core bench
  copies the latch block's Schmitt trigger as its load. Moving the wire loads out of the gate
  library into the blocks that stay schematic, and the Schmitt trigger into a subcircuit of its
  own, would leave one copy of each; both change the schematic blocks and want a whole sign-off
  run, which this change did not make.
- The core's logic is drawn at its own size with single-finger devices and one met1 track a net,
  so its min-size gates carry about 0.22 um² of drain area each (0.12 um² in the schematic's
  estimate); the extraction counts it.
