`timescale 1ns / 1ps
`include "elvrc_osc_params.svh"

// +code=N +chop_dis=B +periods=N: prints every clock edge of a run at a fixed code
// +sweep: steps the code from 0 to 63 and back, and prints one period at each code once the
// new code has been in use for two whole periods
module elvrc_osc_tb;

  logic       en;
  logic [5:0] trim;
  logic       chop_dis;
  logic       clk;

  elvrc_osc #(`ELVRC_OSC_PARAMS) dut (
    .en       (en),
    .trim     (trim),
    .chop_dis (chop_dis),
    .clk      (clk)
  );

  integer code;
  integer chop;
  integer periods;
  integer step;
  realtime last_rise;

  always @(posedge clk) if (!$test$plusargs("sweep")) $display("rise %.6f", $realtime);
  always @(negedge clk) if (!$test$plusargs("sweep")) $display("fall %.6f", $realtime);

  task automatic measure(input integer value);
    realtime first;
    trim = value[5:0];
    // the write is taken within two periods, and the new code runs from the period after
    repeat (4) @(posedge clk);
    first = $realtime;
    @(posedge clk);
    $display("code %0d period %.6f", value, $realtime - first);
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code)) code = 32;
    if (!$value$plusargs("chop_dis=%d", chop)) chop = 0;
    if (!$value$plusargs("periods=%d", periods)) periods = 4;
    en = 1'b0;
    trim = code[5:0];
    chop_dis = chop[0];
    #1000 en = 1'b1;
    if ($test$plusargs("sweep")) begin
      for (step = 0; step <= 63; step = step + 1) measure(step);
      for (step = 62; step >= 0; step = step - 1) measure(step);
    end else begin
      repeat (periods + 1) @(posedge clk);
    end
    $display("done");
    $finish;
  end

endmodule
