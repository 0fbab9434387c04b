`timescale 1ns / 1ps
`include "elvrc_osc_params.svh"

module elvrc_production_trim_tb;

  localparam real TCLK_PERIOD = 1000.0;
  localparam int FRAME_BITS = 12;
  // the counter's first frame after test_en rises comes within 38 oscillator periods, and the
  // tester gives up after 38 waits of two periods each
  localparam int FRAME_WAITS = 38;

  logic       en;
  logic [5:0] trim;
  logic       chop_dis;
  logic       clk_osc;
  logic       tclk;
  logic       test_en;
  logic       sout;
  real        wait_ns;

  elvrc_osc #(`ELVRC_OSC_PARAMS) model (
    .en       (en),
    .trim     (trim),
    .chop_dis (chop_dis),
    .clk      (clk_osc)
  );

  elvrc_counter counter (
    .clk_osc (clk_osc),
    .en      (en),
    .tclk    (tclk),
    .test_en (test_en),
    .sout    (sout)
  );

  initial begin
    tclk = 1'b0;
    forever #(TCLK_PERIOD / 2) tclk = ~tclk;
  end

  // first frame after the rise of test_en
  task automatic read_frame(input int code);
    realtime                 deadline;
    bit                      idle;
    int                      bits;
    logic [FRAME_BITS - 1:0] value;

    deadline = $realtime + FRAME_WAITS * wait_ns;
    idle = 1'b0;
    bits = -1;
    while (bits >= 0 || $realtime < deadline) begin
      @(negedge tclk);
      if (sout !== 1'b0 && sout !== 1'b1) begin
        $display("error: sout is %b at %.3f us", sout, $realtime / 1e3);
        $finish(0);
      end
      if (bits >= 0) begin
        value = {value[FRAME_BITS - 2:0], sout};
        bits++;
        if (bits == FRAME_BITS) begin
          $display("count %0d %0d", code, value);
          return;
        end
      end else if (sout && idle) begin
        bits = 0;
      end else begin
        idle = !sout;
      end
    end
    $display("error: no frame at code %0d within %.1f us", code, FRAME_WAITS * wait_ns / 1e3);
    $finish(0);
  endtask

  task automatic read_code(input logic [5:0] code);
    test_en = 1'b0;
    trim = code;
    #(wait_ns) test_en = 1'b1;
    read_frame(code);
  endtask

  // +wait_ns is two periods of the slower code, time enough for the trim register to take a
  // write and for the new code to run
  initial begin
    en = 1'b0;
    trim = 6'd32;
    chop_dis = 1'b0;
    if (!$value$plusargs("wait_ns=%f", wait_ns) || !(wait_ns > 0.0)) begin
      $display("error: the wait after a write is not given as +wait_ns");
      $finish(0);
    end
    // test_en goes from X to 0 once the counter waits on it, so its reset is asserted
    #1 test_en = 1'b0;
    #999 en = 1'b1;
    read_code(6'd0);
    read_code(6'd63);
    $display("done");
    $finish(0);
  end

endmodule
