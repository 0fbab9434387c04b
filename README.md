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
SPICE on the SkyWater SKY130 kit (sky130_fd_pr devices, sky130_fd_sc_hd cells in the latch).

This is a first cut: every block is on transistors and works at typical; nothing is drawn yet.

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

  tclk, test_en ---> elvrc_counter (SystemVerilog), clocked by clk ---> sout
```

| Block | File |
|---|---|
| top, ports `vdd vss en t5 t4 t3 t2 t1 t0 chop_dis clk` | `circuits/elvrcclock.spice` |
| beta-multiplier bias, start-up, ready flag | `circuits/elvrc_bias.spice` |
| IR and IC mirrors, RT, vth filter | `circuits/elvrc_threshold.spice` |
| steering, reset, six-bit bank, code latches (two instances) | `circuits/elvrc_ramp.spice` |
| C0A and C0B, choppers and comparator | `circuits/elvrc_core.spice`, `elvrc_comparator.spice`, `elvrc_chopper_in.spice`, `elvrc_chopper_out.spice` |
| phase toggle, chop flip-flop, trim register, start gate, driver | `circuits/elvrc_latch.spice` |
| test counter and its d_cosim wrapper | `rtl/elvrc_counter.sv`, `rtl/elvrc_cosim.v` |
| benches (plain ngspice decks) | `benches/*.sp`, shared load `benches/dut.spice` |
| measurement code, trim search | `elvrc/` (`waves`, `measure`, `bench`, `trim`, `cputime`) |

## Results

Figures of the schematic (no layout yet). Unless another run is named, each comes from the
sign-off run that `.ci/run` started on a clean clone of commit a16a042 on 24 Dec 2026
("CI run"); corners are those of the locked limits (tt; slow_cold = ss, 1.62 V, 0 C, res and cap
high; fast_hot = ff, 1.98 V, 70 C, res and cap low).

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| trim_accuracy (best code) | at most 0.6% | 0.33% (code 25) | 0.02% (code 4) | 0.01% (code 57) | CI run |
| temperature_drift, 0 to 70 C | at most 2.5% | 2.22% | 2.18% | 2.22% | CI run |
| temperature_drift_stretch | at most 1.5% (stretch) | 2.22%, missed | 2.18%, missed | 2.22%, missed | CI run |
| supply_drift, 1.62 to 1.98 V | at most 0.5% | 0.02% | 0.12% | 0.01% | CI run |
| mismatch_sigma, 30 seeds | at most 1.5% | 0.97% | | | CI run |
| supply_current | at most 1.5 uA | 0.80 uA | | | CI run |
| settling | at most 1 ms | 0.045 ms | 0.051 ms | 0.037 ms | CI run |
| function_corners, duty cycle | 45 to 55% | 51.5% | 51.6% | 51.5% | CI run |
| bias_startup | at most 200 us | 20.3 us | 22.1 us | 18.4 us | CI run |
| bias_stability, peak loop gain | at most 0.8 | 0.43 | 0.44 | 0.42 | CI run |
| headroom (own row) | at least 50 mV | | 192 mV | | CI run |
| powerup_en_high (own row) | at least 4 periods | 6 | 5 | 8 | CI run |
| function_typical, glitches | 0 | 0 (81 half-periods) | | | CI run |
| test_count | at most 2 counts | 0.34 (517 sent, 517.34 measured) | | | CI run |
| model_agreement, logic_bench, logic_reset, flow_* | | not built yet | | | pending |

Frequency at code 32 (clock bench, CI run): 30.9 kHz at tt, 25.3 kHz at slow_cold and 38.7 kHz at
fast_hot. The planted fault `chop_rising_edge` is not caught by function_typical (a listed miss in
`signoff/pending`; see `doc/design_review.rst`).

## Commands

Simulate the oscillator at typical and print its frequency and supply current:

    make sim

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what the tests use, builds the counter's d_cosim library and runs
`make test`, then prints `signoff/pending`.

## Tools

The project needs **signoff**, its sign-off tool, on PATH (`signoff help`). It judges what the
project built against the locked limits in `signoff/elvrcclock.limits.toml`; only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list `signoff/pending`, which CI prints. It also needs ngspice 45 with XSPICE and `vlnggen`,
Verilator, GNU make and Python 3 with NumPy and pytest; the SkyWater SKY130 kit under
`$PDK_ROOT` (sky130A).

## CI time

CPU seconds of each bench's run in the CI run, summed from the "Total analysis time" that
ngspice prints after each analysis (`python3 -m elvrc.cputime`, which `make test` runs at its
end). The trim search's figure sums its five to six decks; a mismatch run is one seed.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| clock | 280 | 256 | 382 |
| current | 303 | | |
| settle | 420 | 307 | 490 |
| temperature (three runs) | 2979 | 2469 | 3472 |
| supply (three runs) | 1179 | 969 | 831 |
| trim (search) | 2825 | 2595 | 2891 |
| mismatch (each of 30 seeds) | 165 to 232 | | |
| headroom | | 189 | |
| powerup | 490 | 407 | 662 |
| count | 1606 | | |
| sequence | 1820 | | |
| bias_start, bias_loop | 3 and 0 | 3 and 0 | 3 and 0 |

CI wall time: the CI run started at 01:27 UTC on 24 Dec 2026 on 8 cores; its spec group took 3985 s (66 min), after which the planted fault reruns the sequence bench on a patched copy, and the planted fault 1799 s; the whole `.ci/run` took 5797 s (97 min) and ended with SIGNOFF OPEN (everything that failed is on the pending list), exit 0. The cost per
simulated microsecond of the whole top is about ten times the architecture's budget (design notes,
open points): the sequence and the fault's rerun of it are the critical path.

## Documents

- `doc/design_review.rst`: the review findings R1 to R12 and the second review's cases, with
  their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met here with cause and fix, the drawn capacitor
  sizes, the RT·C spread and the landing codes.
- `signoff/pending`: every figure not met yet and every part not built yet.
