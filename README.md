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

RESULTS_TABLE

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

CI_TIME

## Documents

- `doc/design_review.rst`: the review findings R1 to R12 and the second review's cases, with
  their fixes and the tests that cover them.
- `doc/design_notes.rst`: design failures met here with cause and fix, the drawn capacitor
  sizes, the RT·C spread and the landing codes.
- `signoff/pending`: every figure not met yet and every part not built yet.
