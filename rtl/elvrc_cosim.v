`timescale 1ns / 1ps

module elvrc_cosim (
  input  [3:0] din,
  output [0:0] dout
);

  elvrc_counter counter (
    .clk_osc (din[0]),
    .tclk    (din[1]),
    .en      (din[3]),
    .test_en (din[2]),
    .sout    (dout[0])
  );

endmodule
