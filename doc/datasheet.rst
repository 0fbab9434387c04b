elvrcclock datasheet
====================

elvrcclock is a 32.768 kHz RC relaxation oscillator for the always-on domain of a SKY130
microcontroller. A beta-multiplier current develops a threshold vth = IR·RT in a res_high_po
resistor and, through a matched mirror output IC, charges one of two MIM timing capacitors from
ground. A chopped comparator ends each half-period when the running ramp crosses vth, and the
phase latch swaps the capacitors, so that each half-period is

    t_half = RT·C(code)·IR/IC + comparator and logic delay

and the bias current cancels. A six-bit capacitor bank trims the frequency to within 0.6% at each
process corner; at the slow and fast corners the best code is an end of the range, so a part that
mismatch moves further out cannot be trimmed to 0.6%. The choppers cancel the comparator's offset
over each period, and a test counter measures 16 periods in cycles of a 1 MHz tester clock and
sends the count on a serial pin. The IP draws 1.27 uA at typical from 1.8 V.

Every figure below names its source: "extracted" is the whole oscillator on transistors with
the comparator core (comparator, choppers and timing capacitors), the threshold and the bias
drawn and extracted (capacitance only) and the ramp banks and latch block on their schematics;
"schematic" is a block
simulated from its SPICE; "model" is the real-number SystemVerilog model, with its parameters
from block simulations at the same corner; "RTL" and "gates" are the counter's SystemVerilog and
its netlist of sky130_fd_sc_hd cells. "CI run" is the sign-off run that ``.ci/run`` made on a
clean clone of commit cd0e44b on 25 Dec 2026, with the threshold and bias drawn; the CI runs of
commits 570fab4 and e49a59f gave the same figures for every row. The plots below were made from the records of the
CI run of commit 7bc68c9, which read the second period after enable under the former simulator
options; its periods are up to 0.08% longer than the third period read now.

Pins
----

=============  =========  ======================================================================
Pin            Direction  Function
=============  =========  ======================================================================
vdd, vss       supply     1.62 to 1.98 V, one domain
en             input      high runs the oscillator; low holds clk low and holds the test
                          counter in reset
t5 to t0       input      trim code, binary; code 0 is the smallest capacitor, the highest
                          frequency
chop_dis       input      high stops chopping
clk            output     rail-to-rail clock
test_en        input      high runs the test counter while en is high; low holds it in reset
tclk           input      tester clock, 1 MHz
sout           output     serial count of the test counter
=============  =========  ======================================================================

Every input is asynchronous to the oscillator. The analog top ``elvrcclock`` holds vdd to clk;
the counter ``elvrc_counter`` (SystemVerilog) takes clk as its clk_osc, en, and holds test_en,
tclk and sout.

Operating conditions
--------------------

==========================  ==============================================================
Condition                   Range
==========================  ==============================================================
supply vdd                  1.62 to 1.98 V
temperature                 0 to 70 C
clk load                    one sky130_fd_sc_hd__buf_2 behind 50 fF of wire, and the
                            counter's clock input
input drive                 1 kohm source resistance, 5 ns edges
corners judged              tt (1.8 V, 27 C); slow_cold (ss, 1.62 V, 0 C, res_high_po and
                            MIM high); fast_hot (ff, 1.98 V, 70 C, res_high_po and MIM low)
==========================  ==============================================================

Characteristics
---------------

Limits are the specification's. Rows marked "own" are the project's, beside the specification's
rows. Each figure is from the CI run unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - trim_accuracy, best code at 27 C and 1.8 V
     - at most 0.6%
     - +0.033% (code 25)
     - +0.437% (code 0)
     - -0.278% (code 63)
     - extracted
   * - temperature_drift, 0 to 70 C at code 32
     - at most 2.5%
     - 2.19%
     - 2.21%
     - 2.17%
     - extracted
   * - temperature_drift_stretch
     - at most 1.5% (stretch)
     - 2.19%, missed
     - 2.21%, missed
     - 2.17%, missed
     - extracted
   * - supply_drift, 1.62 to 1.98 V at code 32
     - at most 0.5%
     - 0.029%
     - 0.053%
     - 0.011%
     - extracted
   * - mismatch_sigma, period sigma over mean, 30 seeds at code 32
     - at most 1.5%
     - 0.87%
     -
     -
     - extracted
   * - supply_current, 27 C and 1.8 V
     - at most 1.5 uA
     - 1.27 uA
     -
     -
     - extracted
   * - settling, enable to every period within 1%
     - at most 1 ms
     - 0.045 ms
     - 0.053 ms
     - 0.036 ms
     - extracted
   * - test_count, count against 16 periods
     - at most 2 counts
     - 0.11 (517 against 516.90)
     -
     -
     - extracted, with the counter's RTL through d_cosim
   * - function_typical, glitches while trim and chopping change
     - 0
     - 0 (46 half-periods)
     -
     -
     - extracted
   * - function_corners, duty cycle at code 32
     - 45 to 55%
     - 50.20%
     - 50.12%
     - 50.26%
     - extracted
   * - bias_startup
     - at most 200 us
     - 35.5 us
     - 37.8 us
     - 29.6 us
     - extracted
   * - bias_stability, loop gain
     - at most 0.8
     - 0.43
     - 0.44
     - 0.42
     - bias and threshold extracted
   * - model_agreement, period at code 32
     - at most 1%
     - 0.089% (32.278 against 32.306 us)
     - 0.085% (40.352 against 40.386 us)
     - 0.089% (25.127 against 25.150 us)
     - model against extracted
   * - logic_bench, failed checks
     - 0
     - 0 (67 checks, 60 frames)
     -
     -
     - RTL around the model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL and gates
   * - flow_routed, routing and DRC violations
     - 0
     - 0
     -
     -
     - routed counter
   * - flow_setup, worst setup slack at ss and ff, 5% derate
     - at least 0 ns
     - 299.6 ns
     -
     -
     - routed counter
   * - flow_hold, worst hold slack at ss and ff, 5% derate
     - at least 0 ns
     - 0.156 ns
     -
     -
     - routed counter
   * - headroom (own), least VDS - VDS,sat at the decisions
     - at least 50 mV
     -
     - 148 mV
     -
     - extracted
   * - function_steps (own), glitches at large trim steps
     - 0
     - 0 (42 half-periods)
     -
     -
     - extracted
   * - powerup_en_high (own), whole periods from 200 us after a supply ramp with en high; the
       record ends at the fourth
     - at least 4
     - 4 (first edge 136.8 us)
     - 4 (147.6 us)
     - 4 (123.5 us)
     - extracted
   * - powerup_forced (own), whole periods from 150 us after a start with phi and ch at 1; the
       record ends at the third
     - at least 3
     - 3 (first edge 47.1 us)
     - 3 (53.6 us)
     - 3 (38.5 us)
     - extracted
   * - latch_function (own), errors
     - 0
     - 0
     - 0
     - 0
     - latch schematic
   * - chopping_suppression (own), period shift on over off, 36 mV applied
     - at most 0.1
     - 0.0034
     - 0.0034
     - 0.0054
     - extracted
   * - chopping_offset (own), offset read against applied
     - at most 20%
     - 1.4%
     - 0.88%
     - 2.5%
     - extracted
   * - model_mirror_ratio (own), IR/IC of the model
     - 0.98 to 1.02
     - 0.99887
     - 0.99887
     - 0.99885
     - model from the threshold's extraction
   * - trim_crossings (own, ``signoff/elvrcclock_crossings.toml``), best code at ss with
       passives low and ff with passives high, 27 C and 1.8 V
     - at most 0.6%
     - ss, passives low: +0.380% (code 63)
     - ff, passives high: -0.140% (code 0)
     -
     - extracted
   * - comparator_delay (own, ``signoff/elvrc_core.toml``)
     - at most 0.46 us
     - 0.436 us
     - 0.418 us
     - 0.399 us
     - core extracted alone
   * - threshold_mirror_ratio (own, ``signoff/elvrc_threshold.toml``), IR over IC from a 50 nA
       unit with ich at 0.22 V
     - 0.98 to 1.02
     - 0.99886
     - 0.99848
     - 0.99921
     - threshold extracted alone
   * - bias_alone_startup (own, ``signoff/elvrc_bias.toml``), from en with the supply settled
     - at most 200 us
     - 31.0 us
     - 34.1 us
     - 28.5 us
     - bias extracted alone

Supply current
--------------

The specification bounds the current at typical, 1.8 V and 27 C only. Over process and
temperature it rises above 1.5 uA, mostly in the comparator, whose tail follows the bias, and in
the leakage of the latch block's minimum-length gates:

==========================  ===========  ===========================================================
Condition                   Current      Run
==========================  ===========  ===========================================================
tt, 1.8 V, 27 C             1.27 uA       CI run (row supply_current)
tt, 1.8 V, 0 C              1.11 uA      ``signoff sim current --corner tt --at temp=0,70``,
                                         commit 89eb9d2, extracted
tt, 1.8 V, 70 C             1.70 uA      same
ff, 1.8 V, 27 C             1.88 uA      ``signoff sim current --corner fast_hot``, commit 89eb9d2
ff, 1.98 V, 70 C            4.35 uA      ``signoff sim current --corner fast_hot --at temp=70 --at
                                         vdd=1.98``, commit 89eb9d2
==========================  ===========  ===========================================================

Each is the average over whole periods at code 32 with chopping on and test mode off. The
counter draws no current in the simulation (d_cosim); with en or test_en low it holds still.

en low does not stop every current: a node of the output chopper's blanking window floats, and
the gate that it drives can then draw more than the enabled current at ff and 70 C.

Start-up
--------

After en rises, ramp A is held in reset and clk held low until the bias reports ready, so the
first half-period is a whole one. The bias settles within 2% in 29.6 to 37.8 us (row bias_startup),
the first clock edge follows, and every period is within 1% of the final one 0.036 to 0.053 ms after en
(row settling). A falling en stops the clock at once and may shorten the last high time, so the
system must change its clock source first.

A simulation must start with en low or ramp vdd from 0 V: the DC operating point with en high
holds phi and trip high, a state that the oscillator does not leave until en is cycled.

Trim
----

The frequency falls with the code. One step is about 1.1% at code 0 and 0.6% at code 63 (model
sweep, mean 0.82%). A code is taken at a phase boundary, and only when two samples of the trim
pins agree, so a code written with skewed bits never reaches a capacitor. A new code loads at
most 1.5 periods after its last bit is written, and the first half-period at the new code starts
within 2 periods (1.21 periods in the latch bench; 1.50 and 1.73 in the two sequence benches of
the CI run). Neither a trim write nor a change of chop_dis glitches the clock (rows
function_typical and function_steps).

Best codes at 27 C and 1.8 V, found by the trim bench on the extracted blocks:

==========================  ==========  ==========  ===================================================
Corner                      Best code   Error       Run
==========================  ==========  ==========  ===================================================
tt                          25          +0.033%     CI run, 32.779 kHz (code 26 32.502 kHz)
slow_cold                   0           +0.437%     CI run, 32.911 kHz (code 1 32.551 kHz)
fast_hot                    63          -0.278%     CI run, 32.677 kHz (code 62 32.879 kHz)
ss, passives low            63          +0.380%     CI run, row trim_crossings, 32.893 kHz
ff, passives high           0           -0.140%     CI run, row trim_crossings, 32.722 kHz
==========================  ==========  ==========  ===================================================

At the two passive crossings the target lies just beyond the range, inside the 0.6% window.

Duty cycle under mismatch
-------------------------

Chopping cancels the comparator's offset in the period but not in the duty cycle, since the
offset moves the edge inside the period. Over the 30 fixed mismatch seeds at tt (CI run,
extracted) the duty cycle has a mean of 49.55% and a sigma of 1.75% (45.1 to 52.9%),
so its 3-sigma spans 44.3 to 54.8%. The period's sigma over its mean is 0.87%. Before the
threshold and bias were drawn the same seeds gave 49.84%, 1.43% and 0.78% (CI run of commit
c229c9b); the extraction renumbers the devices, so each seed's draws fall on other devices.

Jitter
------

The jitter below is an estimate from ``.noise``, not a measurement: ngspice has no periodic
noise analysis, and its devices are silent in transient. The blocks are held as they stand at a
comparator decision at code 32, and four independent noise terms are referred to the
comparator's input: the core's own input noise over its band, the noise on vth from RT and the
IR mirror, the IC mirror's current noise integrated on the ramp over a half-period, and the bias
block's noise that IR/IC does not cancel. Their rms sum over the ramp's slope is the timing error
of one decision, and two independent decisions a period give the period jitter. Flicker noise
slower than one period is left out, since it is frequency wander rather than jitter. The method
and each term are in the design notes (jitter estimate).

==========================  ===========  ===========  ===========
Estimate                    tt           slow_cold    fast_hot
==========================  ===========  ===========  ===========
input noise at a decision   456 uV       435 uV       493 uV
one decision, rms           16.3 ns      21.2 ns      12.2 ns
period jitter, rms          23.1 ns      30.0 ns      17.3 ns
period jitter               724 ppm      751 ppm      696 ppm
==========================  ===========  ===========  ===========

Each is from ``signoff sim noise --corner C`` on commit d1a08f5, with the core extracted. With the
threshold and bias extracted as well, the period jitter at tt is 22.9 ns rms, 717 ppm (``signoff
sim noise --corner tt`` on commit 8f9bc8b). The
comparator's own term dominates, and its band is set by the extracted core's slower decision, so
the estimate is likely high: with the band cut at the decision's own rate (about 1.1 MHz) the
comparator's term falls by about 0.7.

Test counter
------------

While en and test_en are high the counter measures 16 clk periods in tclk cycles and repeats. A window
opens on a rising clk edge and closes 16 rising edges later. The window crosses into the tclk
domain through two flip-flops, and a 12-bit counter counts tclk rising edges while it is open,
saturating at 4095. A window is counted only if it opened after both domains left reset and
while tclk kept running, so a late or restarted tclk gives no short frame.

When a window closes, sout sends a start bit of 1, then bits 11 to 0, one per tclk cycle and
changing on the rising edge of tclk, then 0 until the next frame. The next window opens on the
following rising clk edge, so frames follow each other every 17 periods. At 32.768 kHz the
count is 488, and the period is 16 / (count · f_tclk) within one count. A stopped oscillator
sends no frame, and one slower than 3.9 kHz sends 4095. en or test_en low resets both domains
(asserted asynchronously, released on each domain's own clock), so no window spans a stop and
restart of the oscillator.

To read a code, the tester writes it with test_en low, waits two periods, raises test_en and
takes the first frame. The first frame after test_en rises comes 19 to 24 periods later (logic
bench, ``signoff sim logic`` on commit cfa17ff). tclk must keep running through a frame: a pause
of tclk that spans two or more oscillator edges voids the window, but a shorter one, which
neither clock domain can see, shortens the count by the pause (489 counts against 516.4 for a
27 us pause at tt, a probe of the logic bench).

==================================  ==================================================  ==========
Figure                              Value                                               Source
==================================  ==================================================  ==========
count error against 16 periods      0.11 counts (517 against 516.90 at tt)              extracted
                                                                                        core, RTL
frames checked in the logic bench   69 frames, 81 checks, no failure, at 0, 27 and      RTL, model
                                    70 C and codes 0, 32 and 63
unknown outputs after reset         0                                                   RTL, gates
routing and DRC violations          0                                                   layout
worst setup slack, ss and ff        299.4 ns (the en and test_en inputs, 200 ns in a    layout
                                    500 ns bound)
worst hold slack, ss and ff         0.100 ns (a removal check at ff)                    layout
area                                2,652.5 um² of cells on a 4,586.7 um² die, 252       layout
                                    cells, 59 flip-flops
==================================  ==================================================  ==========

Each is from the CI run (rows test_count, logic_bench, logic_reset and flow_*). The counter's
layout is the stock OpenROAD flow's on sky130hd, timed one corner at a time (ss at 1.60 V and
100 C, ff at 1.95 V and -40 C) with a 5% derate.

Production trim
---------------

The trim code is found on the tester from two counts of the test counter, N1 at code 0 and N2 at
code 63. The period is taken as linear in the bank's nominal weight sum, which for the binary
bank is the code itself, so T(c) = (N1 + (N2 - N1) c / 63) / (16 f_tclk), and the procedure
returns the code whose predicted frequency lies nearest 32.768 kHz:

    python3 -m elvrc.production_trim --tclk-hz 1e6 0=385 63=644

It prints the code, its predicted frequency and error, the prediction error at that code and
the bound on the true error at the pick, which is the predicted error plus the prediction error.
It refuses a count of 4095 (the counter's mark for an oscillator below 3.9 kHz), a count that is
zero, negative or not an integer, equal counts, a ratio N2/N1 outside 1.60 to 1.80 (the corners
and crossings give 1.67 to 1.73, so a swapped pair fails here), and any code other than 0 and
63.

Each count is read by this protocol, which also holds after a change of chop_dis or en:

====  ======================================================================================
Step  Action
====  ======================================================================================
1     With en high and test_en low, write the code.
2     Wait two periods of the slower of the two codes (about 105 us for code 63 at slow_cold).
3     Raise test_en with tclk running and take the first frame, 19 to 24 periods later.
4     Lower test_en before the next write.
====  ======================================================================================

A frame read back to back with a write can hold periods of the old code, since the counter's
windows follow each other while test_en is high. Read so, code 0 and then code 63 at tt gave
617 counts where 651 were right, and the procedure picked code 29, 3.0% low (design review,
R35).

The prediction error has two parts, and the pick adds a third:

======================================  ==============================================================
Part                                    Size
======================================  ==============================================================
quantisation of each count              one count in about 290 to 820 at the corners and crossings,
                                        0.12 to 0.35%
bank's departure from nominal weights   at most 0.2% of the period (the model's sweeps depart from the
                                        line through codes 0 and 63 by up to 0.164%, at slow_cold code
                                        15)
step to the nearest code                half a step, up to 0.55% at code 0
======================================  ==============================================================

The prediction error at code c is (1 - c/63)/N1 + (c/63)/N2 plus the bank's 0.2%, about 0.41%
at the landing codes. Where the pick is a neighbour of the best code, its error is at most the
best code's error plus twice the prediction error (design review, R40). Averaging reads helps
only where each read starts from its own test_en pulse at a varied delay: frames read back to
back can keep one tclk phase (17 periods of 23.53 us are 400.0 us), so their quantisation does
not average out.

The trim bench applies the procedure to the periods of its own runs at codes 0 and 63, each
quantised as the counter quantises it in both tclk phases, and judges every pick against the best
code that it finds (rows trim_pick_distance and trim_pick_bound, and at the crossings
trim_pick_distance_crossings and trim_pick_bound_crossings; CI run):

==========================  ==========  ==============  ========================  ===============
Corner                      Best code   Picks           Error at the worst pick   Bound on it
==========================  ==========  ==============  ========================  ===============
tt                          25          25              +0.033%                   0.87%
slow_cold                   0           0               +0.437%                   1.25%
fast_hot                    63          63, 62          +0.339% (code 62)         1.09%
ss, passives low            63          63              +0.380%                   1.19%
ff, passives high           0           0               -0.140%                   0.95%
==========================  ==========  ==============  ========================  ===============

The bound is the neighbour bound above. At the range's ends the target lies beyond the range,
and the pick is the end code.

On the model, the model bench lets the counter's RTL count the model's clock at codes 0 and 63
under the protocol, and judges the pick against the model's own code nearest 32.768 kHz at the
corner (rows model_pick_distance and model_pick_bound; CI run):

==========================  ==============  ======  ==========  =======================
Corner                      Counts          Pick    Best code   Error at the pick
==========================  ==============  ======  ==========  =======================
tt                          385 and 644     25      25          +0.150%
slow_cold                   480 and 808     2       2           -0.476%
fast_hot                    299 and 500     59      59          +0.033%
==========================  ==============  ======  ==========  =======================

The model's own error at the range's ends is not the procedure's, so these rows judge the pick
against the model's best code and leave the 0.6% to the transistor rows (design review, R37).
The planted fault ``trim_window_frame_spacing``, a procedure that takes the counter's window as
17 periods (its frame spacing) instead of 16, fails both rows at every corner in the CI run: it
picks 8 codes off the best code at tt, 5 at slow_cold and 4 at fast_hot, with margins of -5.24,
-4.26 and -1.66%.

The whole chain on transistors, the two counts through the counter's RTL under the protocol, the
pick and the clock at it (``make trim_chain``, outside CI, on commit f94c5f4 with the counter
held in reset while en is low):

==========================  ==============  ======  ===================  ===================
Corner                      Counts          Pick    Clock at the pick    Bound on its error
==========================  ==============  ======  ===================  ===================
tt                          385 and 645     25      32.779 kHz, +0.034%  0.44%
ss, passives low            292 and 486     63      32.893 kHz, +0.381%  0.88%
ff, passives high           489 and 822     0       32.723 kHz, -0.139%  0.55%
==========================  ==============  ======  ===================  ===================

Each pick is the trim bench's best code at that corner, and each error lies within the bound
that the procedure printed.

Curves
------

The curves are drawn by ``python3 -m elvrc.curves`` from the points in ``doc/curves.csv``,
which it collected from the CI run: the model's sweeps from the parameters that the model bench
wrote at each corner, and the transistor points from the trim, temperature and supply benches
(extracted core). The model is not run against supply, since its parameters hold the corner's
supply.

.. image:: freq_code.png
   :alt: frequency against trim code at the three corners

Frequency against trim code at 27 C and each corner's process and passives, the transistor
points at 1.8 V (the trim bench's codes) and the model at the corner's supply.

.. image:: freq_temperature.png
   :alt: frequency against temperature at code 32

Change of frequency from its 27 C value at code 32, at each corner's process, supply and
passives.

.. image:: freq_supply.png
   :alt: frequency against supply at code 32

Change of frequency from its 1.8 V value at code 32, each corner at its own temperature.

Layout
------

.. image:: elvrc_core_layout.png
   :alt: layout of elvrc_core

The comparator core takes 17,265 um² (signoff's area figure of ``signoff/elvrc_core.toml``, CI
run), with the timing capacitors at the bottom in A B B A over B A A B, the input chopper, the
comparator and the output chopper above them, and the ports on met3 spines on the left.

.. image:: elvrc_threshold_layout.png
   :alt: layout of elvrc_threshold

The threshold takes 60,946 um² (``signoff/elvrc_threshold.toml``, CI run), nearly all of it
RT's serpentine of 30 strips of 2.5 by 572.2 um between dummy strips. The eight mirror units
stand in one row (a b b a b a a b between dummies) at the top, the 1 pF filter capacitor beside
the vth pin, and the pins along the top edge.

.. image:: elvrc_bias_layout.png
   :alt: layout of elvrc_bias

The bias takes 7,390 um² (``signoff/elvrc_bias.toml``, CI run): its resistor serpentine at
the bottom, the matched rows (M2 M2 M1 M2 M2 and the M3, M4 pair, each between dummies) and the
logic rows above it, the timer and sense capacitors on the right, and the ports on met3 at the
top left, mirror_gate beside pbias, which the top level joins to it beside the block.

The ramp banks and the latch block have no layout and are simulated from their schematics, so the
IP's total area is not known; the three drawn blocks take 85,600 um².
The counter, placed and routed by the stock OpenROAD flow on sky130hd, takes a 4,646 um² die
(CI run).
