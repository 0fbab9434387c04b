`timescale 1ns / 1ps

module elvrc_counter_reset_tb;

  localparam real TCLK_PERIOD = 1000.0;
  localparam real OSC_PERIOD = 1e9 / 32768.0;
  localparam int HELD_CYCLES = 100;
  // long enough for the first frame after the release
  localparam int RELEASED_CYCLES = 1000;

  logic clk_osc;
  logic tclk;
  logic en;
  logic test_en;
  wire  sout;
  bit   clocks_on = 1'b0;
  int   unknown_outputs = 0;
  int   high_cycles = 0;

  elvrc_counter counter (
    .clk_osc (clk_osc),
    .tclk    (tclk),
    .en      (en),
    .test_en (test_en),
    .sout    (sout)
  );

  initial begin
    tclk = 1'b0;
    clk_osc = 1'b0;
  end

  always begin
    wait (clocks_on);
    #(TCLK_PERIOD / 2) tclk = 1'b1;
    #(TCLK_PERIOD / 2) tclk = 1'b0;
  end

  // the oscillator runs while en is high
  always begin
    wait (clocks_on && en === 1'b1);
    #(OSC_PERIOD / 2) clk_osc = 1'b1;
    #(OSC_PERIOD / 2) clk_osc = 1'b0;
  end

  function automatic bit known();
    return sout === 1'b0 || sout === 1'b1;
  endfunction

  task automatic check_now(input string name);
    if (!known()) unknown_outputs++;
    $display("%s reset.%s sout %b at %.3f us", known() ? "PASS" : "FAIL", name, sout, $realtime / 1e3);
  endtask

  // sout on the falling edge of tclk, as a tester reads it
  task automatic check_cycles(input string name, input int cycles, output int ones);
    int      unknown;
    realtime first;
    unknown = 0;
    ones = 0;
    first = 0.0;
    repeat (cycles) begin
      @(negedge tclk);
      if (!known()) begin
        if (unknown == 0) first = $realtime;
        unknown++;
      end
      if (sout === 1'b1) ones++;
    end
    unknown_outputs += unknown;
    if (unknown == 0)
      $display("PASS reset.%s sout known in all %0d cycles, high in %0d", name, cycles, ones);
    else
      $display("FAIL reset.%s sout unknown in %0d of %0d cycles, first at %.3f us", name, unknown, cycles,
               first / 1e3);
  endtask

  initial begin
    int ones;
    int test_en_high;
    int en_high;

    // asserted by test_en going from X to 0, with en and every register still X
    #10 test_en = 1'b0;
    #50 check_now("asserted");
    #5000 check_now("stopped");

    en = 1'b1;
    clocks_on = 1'b1;
    check_cycles("held", HELD_CYCLES, ones);

    // released between edges of both clocks
    #237 test_en = 1'b1;
    check_cycles("released", RELEASED_CYCLES, test_en_high);

    // asserted again by en, which stops the oscillator, then released by it
    #237 en = 1'b0;
    #50 check_now("en_asserted");
    check_cycles("en_held", HELD_CYCLES, ones);
    #237 en = 1'b1;
    check_cycles("en_released", RELEASED_CYCLES, en_high);

    // both releases must let sout rise
    high_cycles = test_en_high < en_high ? test_en_high : en_high;
    $display("high_cycles %0d", high_cycles);
    $display("unknown_outputs %0d", unknown_outputs);
    $finish(0);
  end

endmodule
