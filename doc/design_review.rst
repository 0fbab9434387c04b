Design review
=============

The project's table of the findings of the plan's design review (R1 to R12), of its second
review (cases 1 to 3), of the review of the first cut and the revised plan (R13 to R28), of
the review of the drawn core and the model (R29 to R34) and of the plans for the production trim
and the drawn threshold and bias (R35 to R41) and of the datasheet's statements (R42), each with
the case that fails, its severity, the fix, and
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
     - ``elvrc_latch``: the chop flip-flop samples on the falling edge of phi (ch is low at
       that edge in both modes). It is two of the project's own clearable D latches
       (``elvrc_dlat_clear`` in ``circuits/elvrc_gates.spice``), the master open on the delayed
       phase and the slave while phi is low, both cleared by the start gate go = en AND rdy; it
       replaced the kit's falling-edge flip-flop of the first cut (R13).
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
       the trim search measures two codes, the landing code and the next code towards
       the target, until two adjacent codes bracket it (four decks where the target lies
       inside the range).
     - README: CI wall time and each bench's CPU time. The full sweep 0 to 63 and back runs on
       the real-number model (``make sweeps``, design notes), monotonic at the three corners.
   * - R7
     - serious
     - The trim budget left out the MIM edge term and the poly CD term.
     - C0 as four 25 um plates a capacitor, each bank bit one plate, sides set from the
       typical edge term; RT 0.35 um wide. Spread and landing codes in the design notes.
     - row trim_accuracy at the three corners; ``make crossings`` at the passive crossings
       (design notes).
   * - R8
     - minor
     - res_generic_po in RT raises the temperature drift.
     - RT is res_high_po only.
     - row temperature_drift.
   * - R9
     - minor
     - A tclk started inside an open window sends a short frame that looks valid.
     - ``elvrc_counter``: a window counts only if it opened after both domains left reset.
     - row logic_bench: the counter's bench starts tclk late, pauses it for 6 periods inside
       an open window and stops it across a window's end, and takes test_en low inside a
       window; no short frame in any case. A pause that spans one oscillator edge or none still
       shortens its frame (design notes, test counter).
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

Findings R13 to R28
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix here
     - Covered by
   * - R13
     - serious
     - Most of the first cut's devices were kit standard cells with no junction areas; their storage flipped, and the options that held them made CI take 97 minutes.
     - Every gate inside ``circuits/`` is the project's own (``elvrc_gates.spice``, with ``ad as pd ps`` and ``cw_*`` loads); the kit's buf_2 is only the benches' load. Options ``method=gear reltol=1e-5 trtol=1``, cshunt dropped (design notes, simulator options).
     - every whole-top bench fails on a flip or on a phase under 2 us; row latch_function; CPU times in the README.
   * - R14
     - serious
     - Trim missed at both passive crossings; RT 0.35 um wide, Cu 1.22% of C0 at cap high.
     - RT 30 segments of 2.5 by 572.2 um (CD term 0.44%); bank unit 1.186% of the ramp node at cap high (about 1.15% with the extracted core's wiring); RT shortened 0.49% to centre the crossings, and C0 recentred on the extracted core.
     - row trim_accuracy at the three corners; ``make crossings`` on commit 7588bb5 (design notes): ss with passives low code 63 at 0.349%, ff with passives high code 2 at 0.359%; on the extracted core (commit 8f64ede) code 63 at 0.380% and code 0 at 0.141%.
   * - R15
     - serious
     - No row showed that chopping works.
     - ``benches/chopping.sp``: vth_n and vth_p at vth + V and vth - V from bench sources, chopping on and off, V = 0 and V.
     - own rows chopping_suppression and chopping_offset at every corner; planted fault ``chop_enable_inverted``.
   * - R16
     - minor
     - chop_rising_edge is not caught by function_typical.
     - Stays a listed miss; the patch is rewritten for the project's latch.
     - pending ``elvrcclock:faults:chop_rising_edge``.
   * - R17
     - minor
     - Half-periods differ by about 1 us at tt with chopping on.
     - Source named in the design notes from the chopping and comparator decks.
     - chopping bench (half_difference_on_us, half_difference_off_us); row function_corners.
   * - R18
     - minor
     - Benches simulated more than their figures read; the trim search ran decks in parallel.
     - Records cut to the periods read; the trim search runs its decks one at a time; the sequence is split in two decks.
     - CPU time per bench in the README.
   * - R19
     - serious
     - Duty cycle left 45 to 55% under mismatch.
     - Comparator input pair of six 0.55/2 lvt units a side; the mismatch bench prints each seed's duty cycle. The loads are 0.42/1.5 since the core was drawn (offset sigma 12.2 mV against 6.1 mV at 0.42/8), for the decision delay on the extraction.
     - mismatch bench (duty_pct per seed, design notes); row function_corners.
   * - R20
     - serious
     - Junction areas alone may not let the tolerances relax; the plan checked only tt.
     - Trials at tt, slow_cold, fast_hot and 1.62 V recorded; the loosest clean options kept.
     - design notes, simulator options and CI time; the flip check of every whole-top bench.
       The CI budget is not met: 66 minutes and 418 CPU minutes in the CI run of commit
       8f64ede, with the drawn core extracted (pending ci_time).
   * - R21
     - serious
     - An offset made by ``alter`` on a device cannot reach the extracted core.
     - The core takes vth on vth_n and vth_p, joined in the top; both ports are labelled on spines of their own in the layout.
     - chopping bench, on the extracted core.
   * - R22
     - minor
     - The spread margin was misstated.
     - Margin stated from runs: the crossings span 1.682 of the period against a bank range of about 1.70 (design notes). On the extracted core C0 was centred from the crossing runs (24.65 um plates).
     - design notes, timing capacitance and trim codes.
   * - R23
     - minor
     - vth settling with RT's own capacitance.
     - 1 pF filter kept against the kick at each phase edge; settling recorded.
     - design notes (vth within 1% 12 to 24 us after the bias is within 2%).
   * - R24
     - minor
     - An absolute half-period reading of the offset misses by half.
     - Both chopping figures are read against the run with V = 0.
     - chopping bench.
   * - R25
     - minor
     - No hysteresis on trip ahead of the arming.
     - Six-transistor Schmitt trigger ahead of the arming (1.190 V rising, 0.707 V falling at tt).
     - row latch_function.
   * - R26
     - minor
     - A SPICE patch to a drawn block changes nothing simulated.
     - Circuit faults stay in schematic blocks (the latch); the drawn core's fault is a patch to its layout script.
     - fault ``pair_pattern_slip`` of ``signoff/elvrc_core.toml`` (one letter of the input pair's pattern, caught by LVS); fault ``threshold_unit_on_vth`` (the drawn threshold's last IC unit with its drain on vth) fails the threshold's LVS and the own row model_mirror_ratio on the model bench; the schematic slip ``ir_unit_missing`` fails the threshold's LVS, since the threshold is now drawn and simulated from its extraction.
   * - R27
     - minor
     - Input capacitance budget below 20 fF held against R19.
     - Budget 50 fF; the comparator deck prints the input capacitance at the trip point.
     - comparator deck.
   * - R28
     - minor
     - A new trim code took up to 3.4 periods.
     - The register loads a code at most 1.5 periods after its last bit, and the first half-period at it starts within 2 periods (stated in the latch file).
     - latch deck (latency_periods), sequence decks (latency_periods); the real-number model's trim register takes a code by the same rule.

Findings R29 to R34
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix here
     - Covered by
   * - R29
     - serious
     - CI took 59 minutes and 352 CPU minutes; looser tolerances had flipped because chgtol's
       default is more than a minimum gate node's charge.
     - Configuration options ``method=gear reltol=1e-4 chgtol=1e-16 klu``. Any XSPICE
       instance with ``chgtol=1e-16`` nearly doubles a deck's time points, so the sequence deck
       aims its writes by stops on phi and altered sources instead of bridges and takes the
       configuration's options; the count deck (its counter runs through XSPICE) and the latch
       deck (a code loaded that was never written) keep the former tolerances with KLU on
       their own line, and powerup the sparse solver, since its forced run at fast_hot hung
       under KLU. Records end at the output's rising edge that closes the period read, at each
       corner, and the power-up records at the edge that closes the periods their rows ask
       for; the count deck keeps tclk digital; each fault reruns the shortest row that shows
       it. The README keeps the CPU seconds and periods of every bench, corner and fault.
     - every whole-top record's flip test at the three corners, at 1.62 V at tt and over the 30
       mismatch seeds; the trials and figures in the design notes (simulator options); CI
       time in the README; pending ci_time while it is over 30 minutes.
   * - R30
     - minor
     - The period moved by 0.07% between the second and third periods, and the records read
       the second.
     - The start-up kick leaves vth 19% high when the oscillator starts and the start steps
       the IC mirror's drain. The records read the third period, within 0.006% of the final
       one at every corner.
     - settle deck records (design notes, settling of the period); the model against the
       transistors on the third period: 0.090% at tt, the same shortfall as on the fifth, so
       it does not come from the settling.
   * - R31
     - minor
     - Supply current above 1.5 uA away from typical is stated nowhere.
     - The datasheet and README give it over process, temperature and supply.
     - ``signoff sim current`` with ``--at`` (datasheet, supply current); bringing it under
       1.5 uA at every corner stays open.
   * - R32
     - minor
     - The passive crossings, where trim lands on the end codes, were not rows.
     - ``signoff/elvrcclock_crossings.toml`` holds the trim bench at ss with passives low and
       ff with them high, row trim_crossings with the trim_accuracy limit; the locked rows stay
       at the locked corners.
     - row trim_crossings in CI (code 63 at 0.381% and code 0 at 0.139%).
   * - R33
     - minor
     - The model bench wrote its six block decks as Python strings.
     - Plain decks ``benches/model_*.sp`` (and ``model_core_dut.spice``), copied unchanged into
       each run folder beside a generated include of the header and netlist and, where a deck
       needs values from earlier runs, a generated stimulus include.
     - model bench at tt before and after: every record and parameter identical;
       ``tests/test_model.py``.
   * - R34
     - minor
     - R1's entry named the kit's falling-edge flip-flop.
     - R1's entry names the project's own latches.
     - this table.

Findings R35 to R41
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix here
     - Covered by
   * - R35
     - serious
     - The counter's windows run back to back while test_en is high, so a frame read after a
       write can hold periods of the old code: code 0 then 63 at tt read 617 counts where 651
       are right, and the two-count procedure picks code 29, 3.0% low.
     - The tester writes with test_en low, waits two periods of the slower code, raises test_en
       and takes the first frame (datasheet, production trim).
     - row logic_bench: the case code_in_window writes code 63 inside an open window at code 32
       (592 counts, between 516 and 645) and then reads it by the protocol (516 against 516
       expected).
   * - R36
     - serious
     - The procedure's check through the counter on transistors costs some 45 periods, over
       the budget of one CI run.
     - The trim bench probes codes 0 and 63 and applies the procedure to its own two periods,
       quantised as the counter quantises them in both tclk phases; the whole chain through the
       counter is ``make trim_chain``, outside CI.
     - rows trim_pick_distance and trim_pick_bound at the three corners and the two crossings;
       the chain's results in the design notes (production trim).
   * - R37
     - serious
     - On the model, at the range's ends, a row against 32.768 kHz reads the model's own error
       there rather than the procedure's.
     - The model's pick is judged against the model's own best code; the absolute 0.6% stays
       with the transistor rows.
     - rows model_pick_distance and model_pick_bound at the three corners; the planted fault
       trim_window_frame_spacing fails them.
   * - R38
     - minor
     - 4095, the counter's mark for a stopped or very slow oscillator, would be taken as a
       count: 378 and 4095 give code 2, 26% fast.
     - The procedure refuses 4095, zero, a count that is not an integer, equal counts, a ratio
       outside 1.60 to 1.80 and any code other than 0 and 63.
     - ``tests/test_production_trim.py``, with counts in both orders, a swapped pair and a
       factor of 2.
   * - R39
     - minor
     - The counter had no enable: a window open when en drops and the oscillator later
       restarts closes with about 1,600 counts, a valid-looking frame.
     - The counter is held in reset while en is low.
     - row logic_bench: the case en_cut drops en inside an open window (no frame from it, the
       first frame after the restart 517 against 516.44); the former counter sent 1,637 counts
       from the cut window. Row logic_reset releases the counter through en too.
   * - R40
     - minor
     - A neighbour pick can err by the best code's error plus twice the prediction error, and
       back-to-back frames can keep one tclk phase, so averaging them gains nothing.
     - The bound is stated so, and averaged reads each start from their own test_en pulse
       (datasheet, production trim).
     - row trim_pick_bound.
   * - R41
     - minor
     - The plan had RT's poly capacitance extracted with the drawn threshold, but the kit's
       res_high_po model already carries it (cap_p2ps, 4.56 pF for RT) and Magic extracts no
       resistor parasitics; vth settles to 0.1% in 41 to 46 us, not in the 10 us of the settling
       budget.
     - RT's capacitance stays with the kit model in the schematic and the extraction; the layout
       script adds none and keeps signal metal off the serpentine (design notes, drawn threshold
       and bias). The settling budget gives vth 50 us, and every clock figure reads the third
       period after enable (design notes, settling of the period).
     - ``signoff/elvrc_threshold.toml`` (DRC, LVS, the row threshold_mirror_ratio); every row of
       the oscillator on the extracted threshold.
   * - R42
     - minor
     - The datasheet said en low stops every current, gave the first frame too early, omitted
       how a simulation must start, and claimed 0.6% trim for every part.
     - Each sentence states what holds (datasheet).
     - no bench; documents only.

Second review
-------------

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
       node from 0 V, at least four clock periods in the last 250 us, each corner), and own
       row powerup_forced (the deck's second run: supply up from the start, phi and ch set to
       1 by initial conditions, at least three periods in the last 150 us).
   * - 2
     - Six bits cannot cover RT·C when the passives cross the transistors (ff with res and
       cap high, ss with low): ratio 1.82 against a range of 1.74.
     - RT 2.5 um wide, bank unit 1.186% of the ramp node at cap high, RT centred between
       the crossings (R14).
     - ``make crossings`` on commit 7588bb5 (schematic): ss with passives low lands on code 63
       at 0.349%, ff with passives high on code 2 at 0.359%. On the extracted core (trim bench
       at the crossings, commit 8f64ede): code 63 at 0.380% and code 0 at 0.141%.
   * - 3
     - Every row can pass with chopping inoperative, since no bench applies a known offset.
     - ``benches/chopping.sp`` (R15, R21, R24).
     - own rows chopping_suppression and chopping_offset; planted fault
       ``chop_enable_inverted``.
