Design review
=============

The project's table of the findings of the plan's design review (R1 to R12) and of its second
review (cases 1 to 3), each with the case that fails, its severity, the fix in the circuit, and
the test or run that covers it here. "Row" is a row of ``signoff/elvrcclock.toml`` or of the
locked limits that it includes; "pending" is a row of ``signoff/pending``.

Findings R1 to R12
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix here
     - Covered by
   * - R1
     - serious
     - chop_dis sampled on the rising edge of phi: ch = phi AND q pulses for a clock-to-Q
       delay when chopping turns off, trip drops and re-fires the latch, and the clock stops.
     - ``elvrc_latch``: the chop flip-flop is a falling-edge ``dfrtn`` (ch is low at that
       edge in both modes), cleared by the start gate go = en AND rdy.
     - sequence bench (row function_typical): chopping off 1 ns after a falling phi edge and
       on 2 ns after a rising one. The planted fault ``chop_rising_edge`` (the chop flip-flop on
       the rising edge) is not caught: ch then pulses for 0.19 ns when chopping turns off, and
       the trip dip does not get through the Schmitt trigger, so the sequence shows no glitch.
       It is listed as a miss in pending.
   * - R2
     - serious
     - A bias stack of NMOS VGS, PMOS VSG and I·R does not fit 1.62 V at slow_cold.
     - ``elvrc_bias``: classic beta multiplier, no cascodes, long channels (PMOS l = 20 um,
       NMOS l = 4 um).
     - own row headroom (bench headroom at slow_cold, read at each comparator decision);
       rows supply_drift and bias_startup.
   * - R3
     - serious
     - A narrow pfet_01v8 pair leaves its tail in triode at 1.62 V.
     - ``elvrc_comparator``: pfet_01v8_lvt pair with its n-well on its common source,
       uncascoded three-unit tail.
     - own row headroom; row supply_drift.
   * - R4
     - serious
     - Weak-inversion mirrors give an IR/IC sigma near 3.5%.
     - ``elvrc_threshold``: IR and IC of four 1.25 x 20 um units each (100 um²), interleaved
       ABBA BAAB, in strong inversion.
     - row mismatch_sigma (30 seeds); own row headroom.
   * - R5
     - serious
     - A trim write 31 to 32 whose bits arrive apart is latched as 63 or 0 when a ramp leaves
       reset.
     - ``elvrc_latch``: the trim is sampled on both edges of a delayed phi and the register
       takes it only when both samples agree; each ramp's latches load it while in reset.
     - sequence bench: 31 to 32 with bit 5 at a rising phi edge and bits 4 to 0 3 ns later,
       checked to be caught mid-write by the rising sample; 15 to 16, 0 to 63 and back.
   * - R6
     - serious
     - A full 0 to 63 sequence costs up to 29 CPU minutes; a .tran with no maximum step
       costs 300k points.
     - About 40 periods of directed cases in CI; every .tran of the whole top has a 100 ns
       maximum step (at 200 ns the kit's flip-flops changed state numerically, design notes);
       the trim search measures two codes, the landing code and its neighbours.
     - README: CI wall time and each bench's CPU time. The full sweep is pending
       (sweep_full).
   * - R7
     - serious
     - The trim budget left out the MIM edge term and the poly CD term.
     - C0 as four 25 um plates a capacitor, each bank bit one plate, sides set from the
       typical edge term; RT 0.35 um wide. Spread and landing codes in the design notes.
     - row trim_accuracy at the three corners; the crossing runs are pending
       (crossing_runs).
   * - R8
     - minor
     - res_generic_po in RT raises the temperature drift.
     - RT is res_high_po only.
     - row temperature_drift.
   * - R9
     - minor
     - A tclk started inside an open window sends a short frame that looks valid.
     - ``elvrc_counter``: a window counts only if it opened after both domains left reset.
     - not yet: the self-checking counter bench is pending (logic_bench).
   * - R10
     - minor
     - bias_startup timed from the start of a 1 ms supply ramp cannot meet 200 us.
     - The bench times supply ramps from vdd at its final value and the enable case from
       the en edge.
     - row bias_startup.
   * - R11
     - minor
     - An analog 1 MHz tclk sets the time step of the whole top.
     - tclk is an XSPICE ``d_osc`` into d_cosim; the analog inputs keep 1 kohm and real
       edges.
     - count bench (row test_count); its CPU time in the README.
   * - R12
     - minor
     - d_cosim has no supply current and no input load, so test mode cannot disturb the
       oscillator in simulation.
     - The sequence bench covers trim and chopping only; cw_counter (5 fF) on clk in the top.
     - count bench.

Second review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Resolution
     - Covered by
   * - 1
     - Power-up with en tied high: phi and the chop flip-flop power up at 1, ramp B charges
       past vth before the comparator is biased, trip stays high and the clock never starts.
     - Already handled by the start gate: go = en AND rdy holds the phase and chop
       flip-flops, the trim register's validity and both ramps (run_a = go AND NOT phi,
       run_b = go AND phi) in reset until the bias reports ready.
     - own row powerup_en_high (bench powerup: a 100 us supply ramp with en on vdd, every
       node from 0 V, at least four clock periods in the last 250 us, each corner). Not run:
       a start forced to phi = ch = 1, which a supply starting at 0 V cannot hold.
   * - 2
     - Six bits cannot cover RT·C when the passives cross the transistors (ff with res and
       cap high, ss with low): ratio 1.82 against a range of 1.74.
     - Still open: RT stays 0.35 um wide; the three sign-off corners land on codes 4 to 57.
     - pending crossing_runs.
   * - 3
     - Every row can pass with chopping inoperative, since no bench applies a known offset.
     - Not built yet.
     - pending chopping_offset_bench. The mismatch bench prints the half-period difference
       of each seed, which the new bench will compare with the offset.
