`timescale 1ns / 1ps

module elvrc_counter (
  input  logic clk_osc,
  input  logic tclk,
  input  logic en,
  input  logic test_en,
  output logic sout
);

  // the window state crosses the domains as a 3-bit code that changes one bit
  // per step, so two flops per bit never see a false state. bits 1:0 step
  // 00, 01, 11, 10 and are open while they differ. bit 2 flips once when tclk
  // stops during a window or the gap after it, so the tclk domain drops it.

  function automatic logic [2:0] next_state(input logic [2:0] state);
    next_state = {state[2], state[0], ~state[1]};
  endfunction

  function automatic logic [2:0] previous_state(input logic [2:0] state);
    previous_state = {state[2], ~state[0], state[1]};
  endfunction

  function automatic logic is_open(input logic [1:0] code);
    is_open = code[1] ^ code[0];
  endfunction

  logic        enabled;
  logic [1:0]  osc_reset_pipe;
  logic [1:0]  tclk_reset_pipe;
  logic        osc_rst_n;
  logic        tclk_rst_n;

  logic [1:0]  ready_pipe;
  logic [2:0]  echo_meta;
  logic [2:0]  echo_sync;
  logic        ping;
  logic        pong_meta;
  logic        pong_sync;
  logic        tclk_alive;
  logic        may_open;
  logic [2:0]  window_state;
  logic        window_void;
  logic [3:0]  edge_count;

  logic [2:0]  window_meta;
  logic [2:0]  window_sync;
  logic        ping_meta;
  logic        ping_sync;
  logic [2:0]  seen_state;
  logic        tclk_ready;
  logic        counting;
  logic [11:0] count;
  logic [12:0] shifter;
  logic        step_seen;
  logic        step_valid;

  // reset synchronisers
  // the counter is also held while the oscillator is disabled, so that no window spans a
  // stop and restart of clk_osc and closes with a count that looks valid.
  assign enabled = en && test_en;

  always_ff @(posedge clk_osc or negedge enabled)
    if (!enabled) osc_reset_pipe <= 2'b00;
    else          osc_reset_pipe <= {osc_reset_pipe[0], 1'b1};

  always_ff @(posedge tclk or negedge enabled)
    if (!enabled) tclk_reset_pipe <= 2'b00;
    else          tclk_reset_pipe <= {tclk_reset_pipe[0], 1'b1};

  assign osc_rst_n  = osc_reset_pipe[1];
  assign tclk_rst_n = tclk_reset_pipe[1];

  // oscillator domain
  always_ff @(posedge clk_osc or negedge osc_rst_n)
    if (!osc_rst_n) begin
      ready_pipe <= 2'b00;
      echo_meta  <= 3'b000;
      echo_sync  <= 3'b000;
      ping       <= 1'b0;
      pong_meta  <= 1'b0;
      pong_sync  <= 1'b0;
    end else begin
      ready_pipe <= {ready_pipe[0], tclk_ready};
      echo_meta  <= seen_state;
      echo_sync  <= echo_meta;
      ping       <= ~ping;
      pong_meta  <= ping_sync;
      pong_sync  <= pong_meta;
    end

  // ping toggles on every edge and returns through both domains in two
  // edges, so it matches only while tclk has kept running.
  assign tclk_alive = pong_sync == ping;

  // a window opens only once the tclk domain has echoed the previous opening,
  // so a stopped tclk falls at most three steps behind and cannot alias.
  assign may_open = ready_pipe[1] && tclk_alive &&
                    (echo_sync == window_state || echo_sync == previous_state(window_state));

  always_ff @(posedge clk_osc or negedge osc_rst_n)
    if (!osc_rst_n) begin
      window_state <= 3'b000;
      window_void  <= 1'b0;
      edge_count   <= 4'd0;
    end else if (!tclk_alive && !window_void) begin
      window_state[2] <= ~window_state[2];
      window_void     <= 1'b1;
      if (is_open(window_state[1:0]) && edge_count != 4'd15)
        edge_count <= edge_count + 4'd1;
    end else if (is_open(window_state[1:0])) begin
      if (edge_count == 4'd15)
        window_state <= next_state(window_state);
      else
        edge_count <= edge_count + 4'd1;
    end else if (may_open) begin
      window_state <= next_state(window_state);
      window_void  <= 1'b0;
      edge_count   <= 4'd0;
    end

  // tclk domain
  always_ff @(posedge tclk or negedge tclk_rst_n)
    if (!tclk_rst_n) begin
      window_meta <= 3'b000;
      window_sync <= 3'b000;
      ping_meta   <= 1'b0;
      ping_sync   <= 1'b0;
    end else begin
      window_meta <= window_state;
      window_sync <= window_meta;
      ping_meta   <= ping;
      ping_sync   <= ping_meta;
    end

  assign step_seen  = window_sync != seen_state;
  assign step_valid = window_sync == next_state(seen_state);

  always_ff @(posedge tclk or negedge tclk_rst_n)
    if (!tclk_rst_n) begin
      tclk_ready <= 1'b0;
      seen_state <= 3'b000;
      counting   <= 1'b0;
      count      <= 12'd0;
      shifter    <= 13'd0;
    end else begin
      tclk_ready <= 1'b1;
      seen_state <= window_sync;
      shifter    <= {shifter[11:0], 1'b0};

      if (step_seen) begin
        counting <= step_valid && is_open(window_sync[1:0]);
        // the edge that sees the opening is the first one counted
        if (step_valid && is_open(window_sync[1:0]))
          count <= 12'd1;
        else if (step_valid && counting)
          shifter <= {1'b1, count};
      end else if (counting && count != 12'hfff) begin
        count <= count + 12'd1;
      end
    end

  assign sout = shifter[12];

endmodule
