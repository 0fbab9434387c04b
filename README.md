# elvrcclock

elvrcclock is a 32.768 kHz RC relaxation oscillator for the always-on domain of a SKY130
microcontroller. A self-biased beta multiplier sets a current I; a matched mirror output IR
develops the threshold vth = IR·RT in a res_high_po resistor, and a second output IC charges one
of two MIM timing capacitors from ground. A chopped comparator ends each half-period when the
running ramp crosses vth, and the phase latch swaps the capacitors, so that

    t_half = RT·C(code)·IR/IC + comparator and logic delay

and the bias current cancels. A six-bit binary capacitor bank trims the frequency to within 0.6%
at each process corner (code 0 is the smallest capacitor, the highest frequency); at the slow and
fast corners the best code is an end of the range, so a part that mismatch moves further out
cannot be trimmed to 0.6%. Chopping cancels the comparator's offset over each period; a test
counter in SystemVerilog measures 16 periods in cycles of a 1 MHz tester clock and sends the
count on a serial pin. The whole circuit is hand-written SPICE on the SkyWater SKY130 kit
(sky130_fd_pr devices); its logic is the project's own transistor gates with junction areas and
wire loads (`circuits/elvrc_gates.spice`), and the kit's standard cells appear only as the
user's load buffer in the benches.

Every block is on transistors. The core (the comparator, its choppers and the timing capacitors
C0A and C0B), the threshold (the IR and IC mirrors, RT and the vth filter) and the bias are drawn
by klayout.db scripts, and every bench of the oscillator simulates their C-only extraction by
Magic; the ramp banks and the latch block stay schematic.

A real-number SystemVerilog model (`model/elvrc_osc.sv`, with the IP's ports en, trim, chop_dis
and clk) gives each half-period from RT, IR/IC, the ramp capacitance at the code, the
comparator's trip level and delay in each chopper state and the latch's delay, with their
temperature coefficients. The bench `model` takes these from block simulations at each corner
and compares the model's period with the whole top's on transistors; the full trim sweep and
the temperature sweep run on the model (`make sweeps`).

![layout of elvrc_core](doc/elvrc_core_layout.png)

The core's layout (`make doc/elvrc_core_layout.png`): the timing capacitors at the bottom in A B B
A over B A A B, the row pairs of the input chopper, the comparator's input pair and loads, its
tail and output stages and the output chopper above them, and the met3 spines with the ports on
the left.

![layout of elvrc_threshold](doc/elvrc_threshold_layout.png) ![layout of elvrc_bias](doc/elvrc_bias_layout.png)

The threshold's layout (`make doc/elvrc_threshold_layout.png`): the eight mirror units in one row
(a b b a b a a b between dummies) and the 1 pF filter capacitor at the top, RT's 30 strips below
them as one serpentine between dummy strips. The bias's layout (`make doc/elvrc_bias_layout.png`):
the resistor serpentine at the bottom, the matched rows (M2 M2 M1 M2 M2 and the M3, M4 pair, each
between dummies) and the logic rows above it, and the timer and sense capacitors on the right.

## Block diagram

```
   en                       tq[5:0] (qualified trim)              en chop_dis t[5:0]
    |                              |                               |     |      |
+---v--------+  pbias  +-----------+--+                      +-----v-----v------v-------+
| elvrc_bias |-------->| elvrc_       |--vth--------------+  | elvrc_latch              |
| beta mult. |         | threshold    |                   |  |  start gate go=en&rdy    |
| start-up,  |         | RT, IR, IC   |                   |  |  Schmitt, phase toggle   |
| ready timer|         +------+-------+                   |  |  chop flip-flop (fall)   |
+---+--------+                | ich                       |  |  trim register (R5)      |--> clk
    | rdy             +-------v--------+ ramp_a           |  |  output driver           |
    |                 | elvrc_ramp (A) |-------+          |  +---+--------+--------+----+
    |                 | bank, latches  |       |          |      | phi,ch | run_a, | 
    |                 +----------------+   +---v----------v--+   |        | run_b, |
    |                 +----------------+   | elvrc_core       |<--+        | tq     |
    |                 | elvrc_ramp (B) |-->| C0A C0B, input   |            |        |
    |                 +----------------+   | chopper, compar- |---trip---->|        |
    +-------------------------------->     | ator, output xor |                     |
       rdy to the latch, pbias to the core +------------------+                     v
                                                     ramps A and B load tq while in reset

  en, tclk, test_en ---> elvrc_counter (SystemVerilog), clocked by clk ---> sout
```

| Block | File |
|---|---|
| top, ports `vdd vss en t5 t4 t3 t2 t1 t0 chop_dis clk` | `circuits/elvrcclock.spice` |
| beta-multiplier bias, start-up, ready flag; the mirror output's gate is the port mirror_gate, which the top joins to pbias | `circuits/elvrc_bias.spice` |
| IR and IC mirrors, RT, vth filter | `circuits/elvrc_threshold.spice` |
| logic gates and latches of the IP | `circuits/elvrc_gates.spice` |
| steering, reset, six-bit bank, code latches (two instances) | `circuits/elvrc_ramp.spice` |
| C0A and C0B, choppers and comparator, trip blanked after each phase edge, core ports `vth_n vth_p` joined in the top | `circuits/elvrc_core.spice`, `elvrc_comparator.spice`, `elvrc_chopper_in.spice`, `elvrc_chopper_out.spice` |
| the layouts of the core, the threshold and the bias (klayout.db scripts) and their plot | `layout/elvrc_core.py`, `layout/elvrc_threshold.py`, `layout/elvrc_bias.py`, their layers and shapes `layout/kit.py`, `layout/plot.py` |
| phase latch with armed set and reset, Schmitt trigger, chop flip-flop, trim register, start gate, driver | `circuits/elvrc_latch.spice` |
| test counter and its d_cosim wrapper | `rtl/elvrc_counter.sv`, `rtl/elvrc_cosim.v` |
| the counter's self-checking bench around the model, and its reset test | `rtl/elvrc_counter_tb.sv`, `rtl/elvrc_counter_reset_tb.sv`, run by `elvrc/logic.py` |
| the counter's OpenROAD flow (sky130hd) and its constraints | `flow/config.mk`, `flow/elvrc_counter.sdc`, run by `elvrc/flow.py` |
| real-number model and its Icarus testbench | `model/elvrc_osc.sv`, `model/elvrc_osc_tb.sv` |
| benches (plain ngspice decks) | `benches/*.sp`, shared load `benches/dut.spice`, the model bench's core and its loads `benches/model_core_dut.spice` |
| sign-off configurations: the oscillator, the drawn core, threshold and bias, and the trim row at the two passive crossings, the first and last sharing the options, blocks and benches | `signoff/elvrcclock.toml`, `signoff/elvrc_core.toml`, `signoff/elvrc_threshold.toml`, `signoff/elvrc_bias.toml`, `signoff/elvrcclock_crossings.toml`, shared `signoff/elvrcclock.blocks.toml` and, for the drawn blocks' corners and options, `signoff/elvrc_drawn.blocks.toml` |
| measurement code, trim search, production trim procedure and its chain through the counter, model bench and sweeps, the datasheet's curves | `elvrc/` (`waves`, `measure`, `bench`, `trim`, `production_trim`, `trim_chain`, `model`, `sweep`, `cputime`, `curves`) |

## Results

Figures with the drawn core, threshold and bias extracted (C only) and the ramp banks and latch
block on their schematics ("extracted" below), unless the row names another netlist. Each comes
from the sign-off run that `.ci/run` started on a clean clone of commit cd0e44b on 25 Dec 2026
("CI run"); corners are
those of the locked limits (tt; slow_cold = ss, 1.62 V, 0 C, res and cap high; fast_hot = ff,
1.98 V, 70 C, res and cap low). Simulator options `method=gear reltol=1e-4 chgtol=1e-16 klu`,
except the count and latch decks (the former `reltol=1e-5 trtol=1 chgtol=1e-14` with KLU on
their own line) and the power-up deck (the sparse solver); every clock figure reads the third period after
enable (design notes, simulator options and settling of the period). signoff's
own table marks these rows "schematic", since the ramp banks and latch block are simulated from
their SPICE; each run's netlist holds the three extractions. The model rows compare the
real-number model, with its parameters from block runs on the same netlists, against the
transistors. The CI run of commit 570fab4, before the layout scripts shared their shapes, gave
the same figures for every row, and so did that of commit e49a59f, whose one failure was a
planted fault that gave no value (design notes, failures and fixes). The design notes
compare these figures with those of the CI run of commit c229c9b, on the schematic threshold and
bias. The counter's rows come from its RTL around the model, its reset
test on the RTL and on a Yosys netlist of kit cells, and its layout from the stock OpenROAD flow.
The full table, with the source of each figure, is in the datasheet.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| trim_accuracy (best code) | at most 0.6% | 0.033% (code 25) | 0.437% (code 0) | 0.278% (code 63) | extracted | CI run |
| temperature_drift, 0 to 70 C | at most 2.5% | 2.19% | 2.21% | 2.17% | extracted | CI run |
| temperature_drift_stretch | at most 1.5% (stretch) | 2.19%, missed | 2.21%, missed | 2.17%, missed | extracted | CI run |
| supply_drift, 1.62 to 1.98 V | at most 0.5% | 0.029% | 0.053% | 0.011% | extracted | CI run |
| mismatch_sigma, 30 seeds | at most 1.5% | 0.87% | | | extracted | CI run |
| supply_current | at most 1.5 uA | 1.27 uA | | | extracted | CI run |
| settling | at most 1 ms | 0.045 ms | 0.053 ms | 0.036 ms | extracted | CI run |
| bias_startup | at most 200 us | 35.5 us | 37.8 us | 29.6 us | extracted bias and threshold | CI run |
| bias_stability, loop gain | at most 0.8 | 0.43 | 0.44 | 0.42 | extracted bias and threshold | CI run |
| function_corners, duty cycle | 45 to 55% | 50.20% | 50.12% | 50.26% | extracted | CI run |
| function_typical, glitches (trim and chopping changes) | 0 | 0 (46 half-periods) | | | extracted | CI run |
| function_steps (own row), glitches (trim steps) | 0 | 0 (42 half-periods) | | | extracted | CI run |
| test_count | at most 2 counts | 0.11 (517 against 516.89), the counter held in reset while en is low | | | extracted | CI run |
| chopping_suppression (own row) | at most 0.1 | 0.0034 | 0.0034 | 0.0054 | extracted | CI run |
| chopping_offset (own row), 36 mV applied | at most 20% | 1.4% | 0.88% | 2.5% | extracted | CI run |
| latch_function (own row), errors | 0 | 0 | 0 | 0 | latch schematic | CI run |
| headroom (own row) | at least 50 mV | | 148 mV (the input pair; bias 385 mV, threshold mirrors 1083 mV) | | extracted | CI run |
| powerup_en_high (own row), whole periods from 200 us, the record ending at the fourth | at least 4 periods | 4 (first edge 136.8 us) | 4 (147.6 us) | 4 (123.5 us) | extracted | CI run |
| powerup_forced (own row), whole periods from 150 us, the record ending at the third | at least 3 periods | 3 (first edge 47.1 us) | 3 (53.6 us) | 3 (38.5 us) | extracted | CI run |
| trim_crossings (own row, `signoff/elvrcclock_crossings.toml`), best code at the passive crossings | at most 0.6% | ss with passives low: 0.380% (code 63) | ff with passives high: 0.140% (code 0) | | extracted | CI run |
| trim_pick_distance (own row), the production procedure's pick from the best code, worst of four tclk phase pairs | at most 1 code | 0 | 0 | 1 (picks 63 and 62) | extracted | CI run |
| trim_pick_bound (own row), the neighbour bound less the pick's error | at least 0% | 0.84% | 0.81% | 0.75% | extracted | CI run |
| trim_pick_distance_crossings and trim_pick_bound_crossings (own rows, `signoff/elvrcclock_crossings.toml`) | at most 1 code, at least 0% | ss with passives low: 0, 0.81% | ff with passives high: 0, 0.81% | | extracted | CI run |
| model_pick_distance (own row), the procedure's pick on the model's counts from the model's best code | at most 1 code | 0 (code 25) | 0 (code 2) | 0 (code 59) | model, counter RTL | CI run |
| model_pick_bound (own row), the neighbour bound less the model's error at the pick | at least 0% | 0.84% | 0.81% | 0.82% | model, counter RTL | CI run |
| comparator_delay (own row, `signoff/elvrc_core.toml`) | at most 0.46 us | 0.436 us | 0.418 us | 0.399 us | core extracted alone | CI run |
| threshold_mirror_ratio (own row, `signoff/elvrc_threshold.toml`), IR over IC from a 50 nA unit | 0.98 to 1.02 | 0.99886 | 0.99848 | 0.99921 | threshold extracted alone | CI run |
| bias_alone_startup (own row, `signoff/elvrc_bias.toml`), from en with the supply settled | at most 200 us | 31.0 us | 34.1 us | 28.5 us | bias extracted alone | CI run |
| model_agreement, model against transistors at code 32 | at most 1% | 0.089% (32.278 against 32.306 us) | 0.085% (40.352 against 40.386 us) | 0.089% (25.127 against 25.150 us) | model; whole top extracted | CI run |
| model_mirror_ratio (own row), IR/IC of the model | 0.98 to 1.02 | 0.99887 | 0.99887 | 0.99885 | model from the threshold's extraction | CI run |
| logic_bench, failed checks | 0 | 0 (81 checks, 69 frames) | | | RTL around the model | CI run |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL and gates | CI run |
| flow_routed, routing and DRC violations | 0 | 0 | | | routed counter | CI run |
| flow_setup, ss and ff, 5% derate | at least 0 ns | 299.4 ns | | | routed counter | CI run |
| flow_hold, ss and ff, 5% derate | at least 0 ns | 0.100 ns | | | routed counter | CI run |
| period jitter, estimate from `.noise` (no row) | | 22.9 ns, 717 ppm | 30.0 ns, 751 ppm | 17.3 ns, 696 ppm | tt extracted; slow_cold and fast_hot with the core alone extracted | `signoff sim noise`, commit 8f9bc8b at tt, commit d1a08f5 at the others |

The core (`signoff/elvrc_core.toml`, CI run): SIGNOFF PASS, with no DRC error in the KLayout
deck or Magic, LVS matched, 17,265 um² and 1,047 fF of extracted wiring capacitance; the planted
layout fault `pair_pattern_slip` fails its LVS. The threshold (`signoff/elvrc_threshold.toml`)
and the bias (`signoff/elvrc_bias.toml`): SIGNOFF PASS each, no DRC error, LVS matched, 60,946 um²
and 234 fF, and 7,390 um² and 365 fF; the threshold's planted layout fault
`threshold_unit_on_vth` and the schematic slip `ir_unit_missing` fail its LVS, and
`ir_unit_drain_open` (one IR unit's drain left open in the layout) fails the model's
model_mirror_ratio (0.7495 to 0.7496). Frequency at code 32 (clock bench, CI run): 30.95 kHz at
tt, 24.76 kHz at slow_cold and 39.76 kHz at fast_hot, within 0.002% of the figures with the
threshold and bias on their schematics (design notes, drawn threshold and bias). Duty cycle over
the 30 mismatch seeds at tt (CI run): mean 49.55%, sigma 1.75%, 45.1 to 52.9%, so its 3-sigma
spans 44.3 to 54.8% (the duty row itself is judged at the corners without mismatch; design
notes, open points). The trim register loads a new code within 1.5 periods of its last bit, and
the first half-period at the new code starts within 2 periods (1.50 and 1.73 in the two sequence
decks, 1.21 in the latch deck, CI run). The counter's layout (flow bench, CI run) holds 252
cells, 59 of them flip-flops, in 2,652.5 um² of cells on a 4,586.7 um² die. The supply current
rises above 1.5 uA away from typical (1.70 uA at tt and 70 C, 1.88 uA at ff and 27 C, 4.35 uA at
ff, 1.98 V and 70 C, `signoff sim current` on commit 89eb9d2; the datasheet's supply current),
where no row bounds it.

CI wall time: the whole `.ci/run` of commit cd0e44b took 2579 s (43 minutes) on 8 cores, with
no other simulation on the machine, and ended with SIGNOFF PASS for the core, the threshold, the
bias and the crossing rows and SIGNOFF OPEN, exit 0, for the oscillator, whose only open item is
the listed miss chop_rising_edge (in `signoff/pending`). The oscillator's spec group took 1835 s
and its faults' reruns 711 s; the crossing rows ran beside them on two cores (289 s), and the
three drawn blocks' configurations took under a minute together. `python3 -m elvrc.cputime`
counted 216 CPU minutes for the oscillator's rows, 9 for the crossing rows and 43 for the faults,
267 in all. That is over the 30-minute and 200-CPU-minute aim (pending ci_time); on a 2-core
machine it would take over two hours, past CI's limit of 120 minutes. The CI run of commit
570fab4, with the same decks (the bias's MIM via arrays have changed since, with the same
wiring capacitance), took 2417 s and 250 CPU minutes (33 for the faults
against 43 here), and that of commit c229c9b, on the schematic threshold and bias, 2281 s and
260 CPU minutes: the same decks move by up to 1.5 times their CPU seconds from one run to the
next with the machine (the chopping deck at tt took 686 s here and 312 s in the CI run of
commit c229c9b), so the drawn blocks' cost does not show apart from that. The count and sequence
decks start only once the mismatch seeds have run (signoff starts the runs in the rows' order),
so they run until near the spec group's end. The CI run of commit 3dc1296, which changed
documents only, took 6551 s on 8 cores and 625 CPU minutes (491 for the oscillator's rows, 21 for
the crossing rows, 114 for the faults), with the same figures and the lock compared: every deck
took about 2.3 times its CPU seconds of the run of commit cd0e44b (the clock deck at tt 241 s
against 105 s), so on such a machine even 8 cores come within 11 minutes of CI's limit (the run
of commit 3f8d0ac before it: 6514 s and 647 CPU minutes).

CPU seconds and simulated periods (phi's rising edges) of each bench in the CI run of commit
cd0e44b, from `python3 -m elvrc.cputime` (ngspice's total analysis time, the last total of each
loading of the circuit).

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock | 105 s, 4 | 122 s, 4 | 102 s, 4 |
| current | 87 s, 4 | | |
| settle | 176 s, 7 | 188 s, 7 | 170 s, 7 |
| temperature (three temperatures) | 387 s, 12 | 373 s, 12 | 370 s, 12 |
| supply (three supplies) | 325 s, 12 | 321 s, 12 | 186 s, 12 |
| mismatch (30 seeds) | 2683 s, 120 | | |
| trim (probes 0 and 63, then the search and the procedure's picks) | 460 s, 16 | 383 s, 12 | 377 s, 12 |
| trim at the crossings (`signoff/elvrcclock_crossings.toml`) | ss with passives low 264 s, 8 | ff with passives high 283 s, 8 | |
| model (block decks, one whole-top run, the production trim on the model) | 252 s, 10 | 244 s, 10 | 234 s, 10 |
| headroom | | 69 s, 2 | |
| bias_start, bias_loop | 3 s | 3 s | 4 s |
| latch | 122 s, 10 | 101 s, 10 | 99 s, 10 |
| powerup (two runs) | 410 s, 15 | 476 s, 14 | 543 s, 18 |
| chopping (four runs) | 686 s, 16 | 399 s, 16 | 358 s, 16 |
| sequence | 679 s, 24 | | |
| sequence_steps | 605 s, 22 | | |
| count | 824 s, 24 | | |
| latch, fault chop_enable_inverted | 96 s, 10 | 86 s, 10 | 113 s, 10 |
| latch, fault chop_rising_edge_latch | 85 s, 10 | 93 s, 10 | 104 s, 10 |
| sequence, fault chop_rising_edge | 603 s, 24 | | |
| model, fault ir_unit_drain_open | 234 s, 10 | 242 s, 10 | 213 s, 10 |
| model, fault trim_window_frame_spacing | 226 s, 10 | 243 s, 10 | 219 s, 10 |

Each drawn block's own configuration (DRC, LVS, extraction, its bench at three corners and its
layout faults) takes under a minute.

## Commands

Simulate the oscillator at typical and print its frequency and supply current:

    make sim

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in
`signoff/`):

    make test

Draw the core (`build/layout/elvrc_core.gds`, never committed) and plot it:

    make layout
    make doc/elvrc_core_layout.png

`.ci/run` installs what the tests use, builds the counter's d_cosim library and the core's GDS
and runs `make test`, then prints `signoff/pending`.

Run the model bench at the three corners, then the model's trim sweep (0 to 63 and back, at
27 C) and temperature sweep (0 to 70 C in 5 C steps) from the parameters that it wrote (outside
CI, about 12 minutes on three cores):

    make sweeps

Collect the datasheet's curves from a sign-off run (the model's sweeps from the parameters
that its model bench wrote, and the trim, temperature and supply benches' points) into
`doc/curves.csv`, naming the run, then draw them (matplotlib):

    make curves RUN_NAME="the CI run of commit abc1234"
    make plots

Rerun each block's shortest bench at the crossings of process, supply, temperature and the
passives (outside CI, about 40 minutes):

    make crossings

Find the trim code from the test counter's counts at codes 0 and 63 (the datasheet's production
trim), for example:

    python3 -m elvrc.production_trim --tclk-hz 1e6 0=385 63=644

Run the production trim through the counter on transistors (two counts under the tester's
protocol, the procedure's pick and the clock at it) at tt and the two passive crossings (outside
CI, some 45 periods a corner):

    make trim_chain

## Tools

The project needs **signoff**, its sign-off tool, on PATH (`signoff help`). It judges what the
project built against the locked limits in `signoff/elvrcclock.limits.toml`; only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list `signoff/pending`, which CI prints. It also needs ngspice 45 with XSPICE and `vlnggen`,
Verilator, Icarus Verilog (the model and the counter's benches), Yosys with read_slang, OpenROAD
with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME` (the counter's flow), KLayout, GNU
make and Python 3 with NumPy and pytest, and the klayout Python module for the layout script
(`$PYTHON_EXE`, or installed by `.ci/run`); the SkyWater SKY130 kit under `$PDK_ROOT` (sky130A).
The datasheet's plots need matplotlib, outside CI. signoff runs the core's DRC (KLayout and Magic), LVS (netgen) and
extraction (Magic) itself.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, every row with its figure at each corner and
  its source, supply current, start-up, trim, duty cycle, jitter estimate, the test counter, the
  production trim, the curves and the layout.
- `doc/design_review.rst`: the review findings R1 to R42 and the second review's cases, with
  their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met here with cause and fix, the drawn core and what
  its extraction moves, the real-number model with its block runs and sweeps, the capacitor
  sizes, the RT·C spread and the landing codes.
- `signoff/pending`: every figure not met yet and every part not built yet.
