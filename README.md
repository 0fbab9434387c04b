# elvrcclock

elvrcclock is a 32.768 kHz RC relaxation oscillator for the always-on domain of a SKY130
microcontroller. A self-biased beta multiplier sets a current I; a matched mirror output IR
develops the threshold vth = IR·RT in a res_high_po resistor, and a second output IC charges one
of two MIM timing capacitors from ground. A chopped comparator ends each half-period when the
running ramp crosses vth, and the phase latch swaps the capacitors, so that

    t_half = RT·C(code)·IR/IC + comparator and logic delay

and the bias current cancels. A six-bit binary capacitor bank trims the frequency to within 0.6%
(code 0 is the smallest capacitor, the highest frequency); chopping cancels the comparator's
offset over each period; a test counter in SystemVerilog measures 16 periods in cycles of a
1 MHz tester clock and sends the count on a serial pin. The whole circuit is hand-written
SPICE on the SkyWater SKY130 kit (sky130_fd_pr devices); its logic is the project's own
transistor gates with junction areas and wire loads (`circuits/elvrc_gates.spice`), and the
kit's standard cells appear only as the user's load buffer in the benches.

Every block is on transistors. The core (the comparator, its choppers and the timing capacitors
C0A and C0B) is drawn by a klayout.db script, and every bench of the oscillator simulates its
C-only extraction by Magic; the bias, threshold, ramp banks and latch block stay schematic.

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
| beta-multiplier bias, start-up, ready flag | `circuits/elvrc_bias.spice` |
| IR and IC mirrors, RT, vth filter | `circuits/elvrc_threshold.spice` |
| logic gates and latches of the IP | `circuits/elvrc_gates.spice` |
| steering, reset, six-bit bank, code latches (two instances) | `circuits/elvrc_ramp.spice` |
| C0A and C0B, choppers and comparator, trip blanked after each phase edge, core ports `vth_n vth_p` joined in the top | `circuits/elvrc_core.spice`, `elvrc_comparator.spice`, `elvrc_chopper_in.spice`, `elvrc_chopper_out.spice` |
| the core's layout (klayout.db script) and its plot | `layout/elvrc_core.py`, `layout/plot.py` |
| phase latch with armed set and reset, Schmitt trigger, chop flip-flop, trim register, start gate, driver | `circuits/elvrc_latch.spice` |
| test counter and its d_cosim wrapper | `rtl/elvrc_counter.sv`, `rtl/elvrc_cosim.v` |
| the counter's self-checking bench around the model, and its reset test | `rtl/elvrc_counter_tb.sv`, `rtl/elvrc_counter_reset_tb.sv`, run by `elvrc/logic.py` |
| the counter's OpenROAD flow (sky130hd) and its constraints | `flow/config.mk`, `flow/elvrc_counter.sdc`, run by `elvrc/flow.py` |
| real-number model and its Icarus testbench | `model/elvrc_osc.sv`, `model/elvrc_osc_tb.sv` |
| benches (plain ngspice decks) | `benches/*.sp`, shared load `benches/dut.spice`, the model bench's core and its loads `benches/model_core_dut.spice` |
| sign-off configurations: the oscillator, the drawn core, and the trim row at the two passive crossings, the first and last sharing the options, blocks and benches | `signoff/elvrcclock.toml`, `signoff/elvrc_core.toml`, `signoff/elvrcclock_crossings.toml`, shared `signoff/elvrcclock.blocks.toml` |
| measurement code, trim search, production trim procedure and its chain through the counter, model bench and sweeps, the datasheet's curves | `elvrc/` (`waves`, `measure`, `bench`, `trim`, `production_trim`, `trim_chain`, `model`, `sweep`, `cputime`, `curves`) |

## Results

Figures of the drawn core's C-only extraction, with the other blocks on their schematics
("extracted core" below), unless the row names another netlist. Each comes from the sign-off run
that `.ci/run` started on a clean clone of commit c229c9b on 25 Dec 2026 ("CI run"); corners are
those of the locked limits (tt; slow_cold = ss, 1.62 V, 0 C, res and cap high; fast_hot = ff,
1.98 V, 70 C, res and cap low). Simulator options `method=gear reltol=1e-4 chgtol=1e-16 klu`,
except the count and latch decks (the former `reltol=1e-5 trtol=1 chgtol=1e-14` with KLU on
their own line) and the power-up deck (the sparse solver); every clock figure reads the third period after
enable (design notes, simulator options and settling of the period). signoff's
own table marks these rows "schematic", since blocks other than the core are simulated from
their SPICE; each run's netlist holds the core's extraction. The model rows compare the
real-number model, with its parameters from block runs on the same netlists, against the
transistors. The CI run of commit 6327633 gave the same figures for every row, the CI run of
commit b63a7e6 the same for every row that it held, and
the CI runs of commits 97d08b0 and 4b09c6a too but for the power-up rows, whose records now end
at the periods their rows ask for. The CI runs of
commits 8f64ede to 6c9f455 read the second period under the former options; the design notes
compare their figures with these. The counter's rows come from its RTL around the model, its reset
test on the RTL and on a Yosys netlist of kit cells, and its layout from the stock OpenROAD flow.
The full table, with the source of each figure, is in the datasheet.

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| trim_accuracy (best code) | at most 0.6% | 0.034% (code 25) | 0.442% (code 0) | 0.281% (code 63) | extracted core | CI run |
| temperature_drift, 0 to 70 C | at most 2.5% | 2.19% | 2.21% | 2.17% | extracted core | CI run |
| temperature_drift_stretch | at most 1.5% (stretch) | 2.19%, missed | 2.21%, missed | 2.17%, missed | extracted core | CI run |
| supply_drift, 1.62 to 1.98 V | at most 0.5% | 0.029% | 0.052% | 0.012% | extracted core | CI run |
| mismatch_sigma, 30 seeds | at most 1.5% | 0.78% | | | extracted core | CI run |
| supply_current | at most 1.5 uA | 1.27 uA | | | extracted core | CI run |
| settling | at most 1 ms | 0.044 ms | 0.051 ms | 0.035 ms | extracted core | CI run |
| bias_startup | at most 200 us | 20.1 us | 22.1 us | 18.3 us | bias schematic | CI run |
| bias_stability, loop gain | at most 0.8 | 0.43 | 0.44 | 0.42 | bias schematic | CI run |
| function_corners, duty cycle | 45 to 55% | 50.20% | 50.12% | 50.27% | extracted core | CI run |
| function_typical, glitches (trim and chopping changes) | 0 | 0 (46 half-periods) | | | extracted core | CI run |
| function_steps (own row), glitches (trim steps) | 0 | 0 (43 half-periods) | | | extracted core | CI run |
| test_count | at most 2 counts | 0.11 (517 against 516.89), the counter held in reset while en is low | | | extracted core | CI run |
| chopping_suppression (own row) | at most 0.1 | 0.0040 | 0.0039 | 0.0047 | extracted core | CI run |
| chopping_offset (own row), 36 mV applied | at most 20% | 1.4% | 0.93% | 2.5% | extracted core | CI run |
| latch_function (own row), errors | 0 | 0 | 0 | 0 | latch schematic | CI run |
| headroom (own row) | at least 50 mV | | 143 mV | | extracted core | CI run |
| powerup_en_high (own row), whole periods from 200 us, the record ending at the fourth | at least 4 periods | 4 (first edge 134.1 us) | 4 (144.9 us) | 4 (117.6 us) | extracted core | CI run |
| powerup_forced (own row), whole periods from 150 us, the record ending at the third | at least 3 periods | 3 (first edge 44.2 us) | 3 (50.8 us) | 3 (35.5 us) | extracted core | CI run |
| trim_crossings (own row, `signoff/elvrcclock_crossings.toml`), best code at the passive crossings | at most 0.6% | ss with passives low: 0.381% (code 63) | ff with passives high: 0.139% (code 0) | | extracted core | CI run |
| trim_pick_distance (own row), the production procedure's pick from the best code, worst of four tclk phase pairs | at most 1 code | 0 | 0 | 1 (picks 63 and 62) | extracted core | CI run |
| trim_pick_bound (own row), the neighbour bound less the pick's error | at least 0% | 0.84% | 0.81% | 0.76% | extracted core | CI run |
| trim_pick_distance_crossings and trim_pick_bound_crossings (own rows, `signoff/elvrcclock_crossings.toml`) | at most 1 code, at least 0% | ss with passives low: 0, 0.81% | ff with passives high: 0, 0.81% | | extracted core | CI run |
| model_pick_distance (own row), the procedure's pick on the model's counts from the model's best code | at most 1 code | 0 (code 25) | 0 (code 2) | 0 (code 59) | model, counter RTL | CI run |
| model_pick_bound (own row), the neighbour bound less the model's error at the pick | at least 0% | 0.84% | 0.81% | 0.82% | model, counter RTL | CI run |
| comparator_delay (own row, `signoff/elvrc_core.toml`) | at most 0.46 us | 0.436 us | 0.418 us | 0.399 us | core extracted alone | CI run |
| model_agreement, model against transistors at code 32 | at most 1% | 0.090% (32.277 against 32.306 us) | 0.087% (40.352 against 40.387 us) | 0.092% (25.126 against 25.149 us) | model; whole top on the extracted core | CI run |
| model_mirror_ratio (own row), IR/IC of the model | 0.98 to 1.02 | 0.99887 | 0.99888 | 0.99886 | model from the threshold schematic | CI run |
| logic_bench, failed checks | 0 | 0 (81 checks, 69 frames) | | | RTL around the model | CI run |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL and gates | CI run |
| flow_routed, routing and DRC violations | 0 | 0 | | | routed counter | CI run |
| flow_setup, ss and ff, 5% derate | at least 0 ns | 299.4 ns | | | routed counter | CI run |
| flow_hold, ss and ff, 5% derate | at least 0 ns | 0.100 ns | | | routed counter | CI run |
| period jitter, estimate from `.noise` (no row) | | 23.1 ns, 724 ppm | 30.0 ns, 751 ppm | 17.3 ns, 696 ppm | extracted core | `signoff sim noise`, commit d1a08f5 |

The core (`signoff/elvrc_core.toml`, CI run): SIGNOFF PASS, with no DRC error in the KLayout
deck or Magic, LVS matched, 17,265 um² and 1,047 fF of extracted wiring capacitance; the planted
layout fault `pair_pattern_slip` fails its LVS. Frequency at code 32 (clock bench, CI run):
30.95 kHz at tt, 24.76 kHz at slow_cold and 39.76 kHz at fast_hot. On commit 23e95fe, with 0.75%
less timing capacitance, the clock ran at 32.103 us at tt on the extraction and at 30.337 us on
the schematic (design notes, drawn core). Duty cycle over the 30 mismatch seeds at tt (CI run):
mean 49.84%, sigma 1.43%, 47.6 to 53.5%, so its 3-sigma spans 45.5 to 54.1%. The trim register
loads a new code within 1.5 periods of its last bit, and the first half-period at the new code
starts within 2 periods (1.50 and 1.68 in the two sequence decks, 1.21 in the latch deck, CI run). The counter's layout (flow bench, CI run) holds 252
cells, 59 of them flip-flops, in 2,652.5 um² of cells on a 4,586.7 um² die, and the flow took 92 s
on two cores. The supply current rises above 1.5 uA away from typical (1.70 uA at tt and 70 C, 1.88
uA at ff and 27 C, 4.35 uA at ff, 1.98 V and 70 C, `signoff sim current` on commit 89eb9d2; the
datasheet's supply current), where no row bounds it.

CI wall time: the whole `.ci/run` of commit c229c9b took 2281 s (38 minutes) on 8 cores, with
no other simulation on the machine, and ended with SIGNOFF PASS for the core and for the crossing
rows and SIGNOFF OPEN, exit 0, for the oscillator, whose only open item is the listed miss
chop_rising_edge. The oscillator's spec group took 1764 s and its faults' reruns 493 s; the
crossing rows ran beside them on two cores (318 s). `python3 -m elvrc.cputime` counted 222 CPU
minutes for the oscillator's rows, 10 for the crossing rows and 28 for the faults, 260 in all.
That is over the 30-minute and 200-CPU-minute aim (pending ci_time); on a 2-core machine it would
take about two hours, at CI's limit. The CI run of commit 6327633, with the same decks (commit
c229c9b changes only Python that reads their records), took 2048 s and 225 CPU minutes: the same
decks took 1.05 to 1.5 times their CPU seconds in the later run (the mismatch seeds 3466 against
2639 s), so a run's minutes move with the machine by as much as the last changes saved. Against
the CI run of commit b63a7e6 (2349 s, 272 CPU minutes), the trim bench probes the end codes, so
slow_cold, fast_hot and the crossings need fewer runs, and the model bench reruns at three
corners for the planted fault of the production trim. The count and sequence decks start only
once the mismatch seeds have run (signoff starts the runs in the rows' order), so they run until
near the spec group's end.

CPU seconds and simulated periods (phi's rising edges) of each bench in the CI run of commit
c229c9b, from `python3 -m elvrc.cputime` (ngspice's total analysis time, the last total of each
loading of the circuit).

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock | 112 s, 4 | 103 s, 4 | 92 s, 4 |
| current | 118 s, 4 | | |
| settle | 175 s, 7 | 187 s, 7 | 179 s, 7 |
| temperature (three temperatures) | 440 s, 12 | 444 s, 12 | 416 s, 12 |
| supply (three supplies) | 359 s, 12 | 368 s, 12 | 301 s, 12 |
| mismatch (30 seeds) | 3466 s, 120 | | |
| trim (probes 0 and 63, then the search and the procedure's picks) | 553 s, 16 | 438 s, 12 | 409 s, 12 |
| trim at the crossings (`signoff/elvrcclock_crossings.toml`) | ss with passives low 307 s, 8 | ff with passives high 313 s, 8 | |
| model (block decks, one whole-top run, the production trim on the model) | 232 s, 10 | 229 s, 10 | 213 s, 10 |
| headroom | | 52 s, 2 | |
| bias_start, bias_loop | 2 s | 2 s | 2 s |
| latch | 97 s, 10 | 82 s, 10 | 86 s, 10 |
| powerup (two runs) | 475 s, 16 | 428 s, 14 | 436 s, 18 |
| chopping (four runs) | 312 s, 16 | 309 s, 16 | 230 s, 16 |
| sequence | 600 s, 24 | | |
| sequence_steps | 548 s, 22 | | |
| count | 813 s, 24 | | |
| latch, fault chop_enable_inverted | 81 s, 10 | 75 s, 10 | 65 s, 10 |
| latch, fault chop_rising_edge_latch | 77 s, 10 | 72 s, 10 | 65 s, 10 |
| sequence, fault chop_rising_edge | 327 s, 24 | | |
| model, fault ir_unit_missing | 141 s, 10 | 177 s, 10 | 151 s, 10 |
| model, fault trim_window_frame_spacing | 140 s, 10 | 183 s, 10 | 151 s, 10 |

The core's own configuration (DRC, LVS, extraction, its core bench at three corners and its
layout fault) takes under a minute.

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
- `doc/design_review.rst`: the review findings R1 to R40 and the second review's cases, with
  their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met here with cause and fix, the drawn core and what
  its extraction moves, the real-number model with its block runs and sweeps, the capacitor
  sizes, the RT·C spread and the landing codes.
- `signoff/pending`: every figure not met yet and every part not built yet.
