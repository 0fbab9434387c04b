Design notes
============

Each design failure met while building elvrcclock, with its cause and its fix, and the sizing
figures that the trim depends on. A figure names the run that made it: ``signoff sim BENCH
--corner C`` is the project's configuration ``signoff/elvrcclock.toml`` simulated on the
schematic, and "CI" is the sign-off run of ``.ci/run`` recorded in the README.

Timing capacitance and trim codes
---------------------------------

The MIM model of the kit is C = ca·(W + dw)·(L + dw), with ca = 2.00, 2.23 and 1.78 fF/um² and
dw = 0.150, 0.245 and 0.055 um at cap typical, high and low. From the drawn sizes:

============  =========  ==========  =======  ================
cap corner    C0 (4 x    unit Cu     Cu/C0    C(63)/C(0),
              25 um)     (5.33 um)            bank alone
============  =========  ==========  =======  ================
typical       5060 fF    60.1 fF     1.19%    1.747
high          5685 fF    69.3 fF     1.22%    1.748
low           4470 fF    51.6 fF     1.15%    1.746
============  =========  ==========  =======  ================

The bank plates (5.33, 7.60, 10.80, 15.34, 21.76 and 30.83 um) hold binary ratios at the typical
edge term; at cap high the larger plates fall 2.5% short of binary (bit 5 is 31.1 units), at cap
low 2.8% over (32.9 units), which moves the step between codes 31 and 32 by less than a third of
a step.

Landing codes and trim error from the trim bench (two probe codes, 16 and 48, then the landing
code and its neighbours), schematic, 27 C and 1.8 V at each corner's process and passives:

==========  ============  ==========
corner      landing code  error
==========  ============  ==========
tt          25            0.33%
slow_cold   4             0.02%
fast_hot    57            0.01%
==========  ============  ==========

Run: the trim bench of the CI run of commit a16a042 (24 Dec 2026), with the configuration's
final simulator options (design notes below). Earlier runs with a 200 ns step and without
``trtol=1`` and the 1 fF node capacitance gave codes 26, 4 and 57.

The RT·C product spans codes 4 to 57 of 63 between slow_cold and fast_hot, a period ratio of
about 1.58 at a fixed code, inside the bank's 1.747. Six codes are left below slow_cold and six
above fast_hot. The passives-against-transistors crossings (res and cap high with ff, low with
ss) were not run; the second review's case 2 estimates a ratio of 1.82 there, beyond the range,
and it stays on the pending list.

Phase latch
-----------

The architecture asks for a phase SR latch whose set and reset are each armed once trip has been
low in the present phase. ``elvrc_latch`` builds it as one toggle flip-flop (``dfrtp``, D = NOT
phi) clocked by a rising trip through a Schmitt trigger: a trip edge sets phi in phase A and
clears it in phase B, and the next edge can only come after trip has fallen in the new phase,
which is the arming. With chopping on, trip falls a gate delay after phi changes (ch follows
phi); with chopping off it falls when the comparator recovers. The start gate go = en AND rdy
holds the flip-flop, the chop flip-flop and both ramps in reset until the bias is ready.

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

Bench failures
--------------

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

- With the chop flip-flop clocked on the rising edge of phi (review finding R1, planted as the
  fault ``chop_rising_edge``), turning chopping off gives a 0.19 ns pulse on ch at the next rising
  edge (sequence bench at tt on a patched copy, 23 Dec 2026). The trip dip that it makes does not
  pass the Schmitt trigger ahead of the phase flip-flop, so the clock goes on without a glitch
  and the fault is not caught by function_typical. The falling-edge flip-flop stays, as the
  review asks; the planted fault stays in as a listed miss.

- The comparator has a systematic offset: with chopping on, the half-periods at tt are 16.7 and
  15.6 us (duty 51.6% at the load buffer's output, ``signoff sim clock --corner tt``). The
  period cancels it, but the duty cycle margin to 55% shrinks at the corners.
- ``ich`` rises towards vdd while neither ramp runs (a few ns at each phase edge), and its
  charge goes into the new ramp. It moves both halves alike and is inside the trim.
- With en low the comparator's second-stage node floats for a short time while pbias rises,
  drawing about 4 uA for under a microsecond.
- The CPU cost per simulated microsecond of the whole top is about ten times the architecture's
  estimate (about 3 CPU seconds a period): the kit's flip-flops of the latch block make up most
  of the 1,100 transistors, and ``reltol=1e-5`` doubles the time.
