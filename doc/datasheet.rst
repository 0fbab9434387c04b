elvrcclock datasheet
====================

elvrcclock is a 32.768 kHz RC relaxation oscillator for the always-on domain of a SKY130
microcontroller. A beta-multiplier current develops a threshold vth = IR·RT in a res_high_po
resistor and, through a matched mirror output IC, charges one of two MIM timing capacitors from
ground. A chopped comparator ends each half-period when the running ramp crosses vth, and the
phase latch swaps the capacitors, so that each half-period is

    t_half = RT·C(code)·IR/IC + comparator and logic delay

and the bias current cancels. A six-bit capacitor bank trims the frequency to within 0.6%, the
choppers cancel the comparator's offset over each period, and a test counter measures 16 periods
in cycles of a 1 MHz tester clock and sends the count on a serial pin. The IP draws 1.27 uA at
typical from 1.8 V.

Every figure below names its source: "extracted" is the whole oscillator on transistors with
the comparator core (comparator, choppers and timing capacitors) drawn and extracted
(capacitance only) and the other analog blocks on their schematics; "schematic" is a block
simulated from its SPICE; "model" is the real-number SystemVerilog model, with its parameters
from block simulations at the same corner; "RTL" and "gates" are the counter's SystemVerilog and
its netlist of sky130_fd_sc_hd cells. "CI run" is the sign-off run that ``.ci/run`` made on a
clean clone of commit @CI_COMMIT@ on @CI_DATE@.

Pins
----

=============  =========  ======================================================================
Pin            Direction  Function
=============  =========  ======================================================================
vdd, vss       supply     1.62 to 1.98 V, one domain
en             input      high runs the oscillator; low stops every current and holds clk low
t5 to t0       input      trim code, binary; code 0 is the smallest capacitor, the highest
                          frequency
chop_dis       input      high stops chopping
clk            output     rail-to-rail clock
test_en        input      high runs the test counter; low holds it in reset
tclk           input      tester clock, 1 MHz
sout           output     serial count of the test counter
=============  =========  ======================================================================

Every input is asynchronous to the oscillator. The analog top ``elvrcclock`` holds vdd to clk;
the counter ``elvrc_counter`` (SystemVerilog) takes clk as its clk_osc and holds test_en, tclk
and sout.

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
@ROWS@

Supply current
--------------

The specification bounds the current at typical, 1.8 V and 27 C only. Over process and
temperature it rises above 1.5 uA, mostly in the comparator, whose tail follows the bias, and in
the leakage of the latch block's minimum-length gates:

==========================  ===========  ===========================================================
Condition                   Current      Run
==========================  ===========  ===========================================================
tt, 1.8 V, 27 C             @IDD_TT@     CI run (row supply_current)
tt, 1.8 V, 0 C              1.11 uA      ``signoff sim current --corner tt --at temp=0,70``,
                                         commit 89eb9d2, extracted
tt, 1.8 V, 70 C             1.70 uA      same
ss, 1.8 V, 27 C             @IDD_SS@      ``signoff sim current --corner slow_cold``, commit 89eb9d2
ff, 1.8 V, 27 C             1.88 uA      ``signoff sim current --corner fast_hot``, commit 89eb9d2
ff, 1.98 V, 70 C            @IDD_FF70@    ``signoff sim current --corner fast_hot --at temp=70 --at
                                         vdd=1.98``, commit 89eb9d2
==========================  ===========  ===========================================================

Each is the average over whole periods at code 32 with chopping on and test mode off. The
counter draws no current in the simulation (d_cosim); with test_en low it holds still.

Start-up
--------

After en rises, ramp A is held in reset and clk held low until the bias reports ready, so the
first half-period is a whole one. The bias settles within 2% in @BIAS_START@ (row bias_startup),
the first clock edge follows, and every period is within 1% of the final one @SETTLE@ after en
(row settling). A falling en stops the clock at once and may shorten the last high time, so the
system must change its clock source first.

Trim
----

The frequency falls with the code. One step is about 1.1% at code 0 and 0.6% at code 63 (model
sweep, mean 0.82%). A code is taken at a phase boundary, and only when two samples of the trim
pins agree, so a code written with skewed bits never reaches a capacitor. A new code loads at
most 1.5 periods after its last bit is written, and the first half-period at the new code starts
within 2 periods (1.21 periods in the latch bench; 1.50 and 1.68 in the two sequence benches of
the CI run). Neither a trim write nor a change of chop_dis glitches the clock (rows
function_typical and function_steps).

Best codes at 27 C and 1.8 V, found by the trim bench on the extracted core:

==========================  ==========  ==========  ===================================================
Corner                      Best code   Error       Run
==========================  ==========  ==========  ===================================================
@LANDING@
ss, passives low            63          +0.380%     ``signoff sim trim`` with the crossings'
                                                    configuration, commit 8f64ede
ff, passives high           0           -0.141%     same
==========================  ==========  ==========  ===================================================

At the two passive crossings the target lies just beyond the range, inside the 0.6% window.

Duty cycle under mismatch
-------------------------

Chopping cancels the comparator's offset in the period but not in the duty cycle, since the
offset moves the edge inside the period. Over the 30 fixed mismatch seeds at tt (CI run,
extracted) the duty cycle has a mean of @DUTY_MEAN@ and a sigma of @DUTY_SIGMA@ (@DUTY_RANGE@),
so its 3-sigma spans @DUTY_3SIGMA@. The period's sigma over its mean is @MISMATCH@.

Jitter
------

@JITTER@

Test counter
------------

While test_en is high the counter measures 16 clk periods in tclk cycles and repeats. A window
opens on a rising clk edge and closes 16 rising edges later. The window crosses into the tclk
domain through two flip-flops, and a 12-bit counter counts tclk rising edges while it is open,
saturating at 4095. A window is counted only if it opened after both domains left reset and
while tclk kept running, so a late or restarted tclk gives no short frame.

When a window closes, sout sends a start bit of 1, then bits 11 to 0, one per tclk cycle and
changing on the rising edge of tclk, then 0 until the next frame. The next window opens on the
following rising clk edge, so frames follow each other every 17 periods. At 32.768 kHz the
count is 488, and the period is 16 / (count · f_tclk) within one count. A stopped oscillator
sends no frame, and one slower than 3.9 kHz sends 4095. test_en low resets both domains
(asserted asynchronously, released on each domain's own clock).

To read a code, the tester writes it with test_en low, waits two periods, raises test_en and
takes the first frame. The first frame after test_en rises comes some 19 periods later. tclk
must keep running through a frame: a pause of tclk that spans two or more oscillator edges voids
the window, but a shorter one, which neither clock domain can see, shortens the count by the
pause (489 counts against 516.4 for a 27 us pause at tt, a probe of the logic bench).

===========================  ============  =====================================================
Figure                       Value         Run
===========================  ============  =====================================================
count against the period     @COUNT@       row test_count, CI run, extracted core with the
                                           counter through d_cosim
frames in the logic bench    @LOGIC@       row logic_bench, CI run, RTL around the model at 0,
                                           27 and 70 C and codes 0, 32 and 63
unknown outputs after reset  @RESET@       row logic_reset, CI run, RTL and gates
routed counter               @FLOW@        rows flow_routed, flow_setup and flow_hold, CI run
===========================  ============  =====================================================

Curves
------

The curves are drawn by ``python3 -m elvrc.curves`` from the points in ``doc/curves.csv``,
which it collected from the CI run: the model's sweeps from the parameters that the model bench
wrote at each corner, and the transistor points from the trim, temperature and supply benches
(extracted core). The model is not run against supply, since its parameters hold the corner's
supply.

.. image:: freq_code.png
   :alt: frequency against trim code at the three corners

Frequency against trim code at 27 C and each corner's process, supply and passives.

.. image:: freq_temperature.png
   :alt: frequency against temperature at code 32

Frequency against temperature at code 32.

.. image:: freq_supply.png
   :alt: frequency against supply at code 32

Frequency against supply at code 32, each corner at its own temperature.

Layout
------

.. image:: elvrc_core_layout.png
   :alt: layout of elvrc_core

The comparator core takes @CORE_AREA@ (signoff's area figure of ``signoff/elvrc_core.toml``, CI
run), with the timing capacitors at the bottom in A B B A over B A A B, the input chopper, the
comparator and the output chopper above them, and the ports on met3 spines on the left. The bias,
threshold, ramp banks and latch block are not drawn yet, so the IP's total area is not known.
The counter, placed and routed by the stock OpenROAD flow on sky130hd, takes @COUNTER_AREA@.
