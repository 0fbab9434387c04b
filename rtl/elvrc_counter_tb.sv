`timescale 1ns / 1ps
`include "elvrc_osc_params_tt.svh"

// a counter, its clock source and its tester
module elvrc_counter_pair #(
  parameter string NAME = "t27",
  parameter string CASES = "trim",
  parameter real TEMP = 27.0,
  parameter bit SLOW = 1'b0
) ();

  localparam real TCLK_PERIOD = 1000.0;
  localparam int WINDOW_PERIODS = 16;
  // a window closes on its 16th edge and the next one opens on the edge after
  localparam int FRAME_SPACING = WINDOW_PERIODS + 1;
  // a window voided by a tclk stop runs to its end before the next one opens, so the first frame
  // after a change of en, test_en or tclk can take two windows and the handshake between the
  // domains
  localparam int FIRST_FRAME_EDGES = 2 * FRAME_SPACING + 4;
  // the closed window takes two synchroniser stages and the shifter's load, and the tester reads
  // the start bit half a tclk period later
  localparam real LATENCY_MIN = 1.0 * TCLK_PERIOD;
  localparam real LATENCY_MAX = 5.0 * TCLK_PERIOD;
  localparam int FULL_SCALE = 4095;
  localparam int FRAME_BITS = 12;
  // about five windows at 3.9 kHz
  localparam int STOPPED_CYCLES = 20000;
  // well short of full scale, so that a window spanning the stop would close with a count of
  // about 1,600 that looks valid
  localparam int CUT_CYCLES = 1100;

  logic       en;
  logic [5:0] trim;
  logic       chop_dis;
  logic       clk_osc;
  logic       tclk;
  logic       tclk_on;
  logic       test_en;
  logic       sout;
  realtime    slow_period;

  generate
    if (SLOW) begin : source
      initial begin
        clk_osc = 1'b0;
        forever #(slow_period / 2) clk_osc = ~clk_osc;
      end
    end else begin : source
      elvrc_osc #(`ELVRC_OSC_PARAMS) model (
        .en       (en),
        .trim     (trim),
        .chop_dis (chop_dis),
        .clk      (clk_osc)
      );
      // the parameter include holds the corner's own temperature, and a defparam takes
      // precedence over it
      defparam model.TEMP = TEMP;
    end
  endgenerate

  elvrc_counter counter (
    .clk_osc (clk_osc),
    .tclk    (tclk),
    .en      (en),
    .test_en (test_en),
    .sout    (sout)
  );

  // tester clock, stopped low
  initial tclk = 1'b0;

  always begin
    wait (tclk_on === 1'b1);
    #(TCLK_PERIOD / 2) tclk = 1'b1;
    #(TCLK_PERIOD / 2) tclk = 1'b0;
  end

  // results
  string label = "start";
  int    checks = 0;
  int    failures = 0;
  int    frames = 0;
  int    last_count = -1;
  bit    done = 1'b0;

  function automatic void report(input bit pass, input string name, input string detail);
    checks++;
    if (!pass) failures++;
    $display("%s %s.%s.%s %s", pass ? "PASS" : "FAIL", NAME, label, name, detail);
  endfunction

  function automatic bit window_open();
    return counter.window_state[1] ^ counter.window_state[0];
  endfunction

  function automatic string state_name(input bit open);
    return open ? "open" : "closed";
  endfunction

  // the directed cases must land where they are aimed, or they test nothing
  function automatic void aimed(input string name, input bit open);
    report(window_open() == open, name, $sformatf("window %s at %.3f us, %s expected",
           state_name(window_open()), $realtime / 1e3, state_name(open)));
  endfunction

  // windows expected from the recorded edges
  realtime rises[$];
  realtime last_event = 0.0;
  int      event_edge = 0;
  string   event_name = "the start";
  bit      first_after_event = 1'b1;
  int      expected_close = -1;
  int      deadline = -1;
  int      bits_left = 0;
  event    frame_seen;

  // after a change of en, test_en or tclk, no window opened before it may send a frame
  function automatic void mark(input string name);
    last_event = $realtime;
    event_edge = rises.size();
    event_name = name;
    first_after_event = 1'b1;
    expected_close = -1;
    deadline = (en === 1'b1 && test_en === 1'b1 && tclk_on === 1'b1) ?
               rises.size() - 1 + FIRST_FRAME_EDGES : -1;
  endfunction

  // mean period over the last 16 edges
  function automatic realtime recent_period();
    return (rises[rises.size() - 1] - rises[rises.size() - 1 - WINDOW_PERIODS]) / WINDOW_PERIODS;
  endfunction

  always @(posedge clk_osc) begin
    rises.push_back($realtime);
    if (expected_close >= 0 && rises.size() - 1 > expected_close && bits_left == 0) begin
      report(1'b0, "window", $sformatf("no frame for the window from %.3f to %.3f us",
             rises[expected_close - WINDOW_PERIODS] / 1e3, rises[expected_close] / 1e3));
      expected_close += FRAME_SPACING;
    end
    if (deadline >= 0 && rises.size() - 1 > deadline && bits_left == 0) begin
      report(1'b0, "first_frame", $sformatf("no frame within %0d periods of %s at %.3f us",
             FIRST_FRAME_EDGES, event_name, last_event / 1e3));
      deadline = -1;
    end
  end

  task automatic check_frame(input realtime start, input int count);
    int      close;
    realtime latency;
    realtime expected;
    string   problem;
    string   detail;
    bit      pass;

    frames++;
    last_count = count;
    close = rises.size() - 1;
    while (close >= 0 && rises[close] >= start) close--;
    if (close < WINDOW_PERIODS) begin
      report(1'b0, "frame", $sformatf("count %0d at %.3f us, with %0d clk_osc edges before it",
             count, start / 1e3, close + 1));
      expected_close = -1;
      ->frame_seen;
      return;
    end

    latency = start - rises[close];
    expected = (rises[close] - rises[close - WINDOW_PERIODS]) / TCLK_PERIOD;
    if (expected >= FULL_SCALE + 1)
      pass = count == FULL_SCALE;
    else
      pass = count >= expected - 1.0 && count <= expected + 1.0;
    problem = "";
    if (latency < LATENCY_MIN || latency > LATENCY_MAX)
      problem = $sformatf(", start bit %.3f us after the last clk_osc edge", latency / 1e3);
    else if (rises[close - WINDOW_PERIODS] <= last_event)
      problem = $sformatf(", window opened before %s at %.3f us", event_name, last_event / 1e3);
    else if (expected_close >= 0 && close != expected_close)
      problem = $sformatf(", window closed on edge %0d, edge %0d expected", close, expected_close);
    if (problem != "") pass = 1'b0;

    if (expected > FULL_SCALE) expected = FULL_SCALE;
    detail = $sformatf("count %0d expected %.2f window %.3f to %.3f us", count, expected,
                       rises[close - WINDOW_PERIODS] / 1e3, rises[close] / 1e3);
    if (first_after_event)
      report(pass, "first_frame", $sformatf("%s, closed %0d periods after %s%s", detail,
             close - event_edge + 1, event_name, problem));
    else
      report(pass, "frame", {detail, problem});
    first_after_event = 1'b0;
    expected_close = close + FRAME_SPACING;
    deadline = -1;
    ->frame_seen;
  endtask

  // the tester reads sout on the falling edge of tclk, and a frame is a start bit of 1 after an
  // idle 0 and 12 bits, the most significant first
  logic [FRAME_BITS - 1:0] value;
  realtime start_time;
  bit      idle = 1'b0;
  bit      unknown = 1'b0;

  always @(negedge tclk) begin
    if (sout !== 1'b0 && sout !== 1'b1) begin
      if (!unknown) report(1'b0, "sout", $sformatf("sout is %b at %.3f us", sout, $realtime / 1e3));
      unknown = 1'b1;
      bits_left = 0;
      idle = 1'b0;
    end else begin
      unknown = 1'b0;
      if (bits_left > 0) begin
        value = {value[FRAME_BITS - 2:0], sout};
        bits_left--;
        if (bits_left == 0) check_frame(start_time, value);
      end else if (sout && idle) begin
        start_time = $realtime;
        bits_left = FRAME_BITS;
        idle = 1'b0;
      end else begin
        idle = !sout;
      end
    end
  end

  // scenario steps
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk_osc);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge tclk);
  endtask

  task automatic wait_frames(input int count);
    int first;
    int last_edge;
    first = frames;
    last_edge = rises.size() + count * FRAME_SPACING + FIRST_FRAME_EDGES;
    while (frames < first + count && rises.size() < last_edge) @(frame_seen or posedge clk_osc);
    if (frames < first + count)
      report(1'b0, "frames", $sformatf("%0d of %0d frames within %0d periods", frames - first, count,
             count * FRAME_SPACING + FIRST_FRAME_EDGES));
  endtask

  task automatic set_test_en(input logic level);
    test_en = level;
    mark(level ? "the rise of test_en" : "the fall of test_en");
  endtask

  task automatic set_en(input logic level);
    en = level;
    mark(level ? "the rise of en" : "the fall of en");
  endtask

  task automatic set_tclk(input logic on);
    tclk_on = on;
    mark(on ? "the start of tclk" : "the stop of tclk");
  endtask

  // en drops inside an open window and stops the oscillator. no frame may come while it is
  // stopped, and the first one after the restart must come from a window that opened after it,
  // not from the window that en cut.
  task automatic stop_oscillator(input int edges, input realtime delay, input int cycles);
    int sent;
    wait_edges(edges);
    #delay aimed("stop", 1'b1);
    sent = frames;
    set_en(1'b0);
    wait_cycles(cycles);
    report(frames == sent, "no_frame", $sformatf("%0d frames in %0d tclk cycles with en low",
           frames - sent, cycles));
    set_en(1'b1);
    wait_frames(3);
  endtask

  task automatic start(input logic with_tclk);
    tclk_on = with_tclk;
    #3100 set_test_en(1'b1);
  endtask

  // the window that spans the change of code has a label of its own
  task automatic step_code(input logic [5:0] code, input int count);
    label = $sformatf("to_code%0d", code);
    trim = code;
    wait_frames(1);
    label = $sformatf("code%0d", code);
    wait_frames(count);
  endtask

  task automatic trim_cases();
    label = "code32";
    start(1'b1);
    wait_frames(4);
    step_code(6'd0, 3);
    step_code(6'd63, 3);
  endtask

  // every case after the first starts just after a frame, so the next window opens on the
  // following edge
  task automatic event_cases();
    int      sent;
    int      old_count;
    int      mixed_count;
    int      new_count;
    realtime slower_period;

    label = "late_tclk";
    start(1'b0);
    wait_edges(7);
    #2300 set_tclk(1'b1);
    wait_frames(3);

    label = "tclk_pause";
    wait_edges(4);
    #7300 aimed("stop", 1'b1);
    set_tclk(1'b0);
    wait_edges(6);
    #2100 aimed("restart", 1'b1);
    set_tclk(1'b1);
    wait_frames(3);

    label = "tclk_stop";
    wait_edges(9);
    #5700 aimed("stop", 1'b1);
    set_tclk(1'b0);
    wait_edges(20);
    #3900 set_tclk(1'b1);
    wait_frames(3);

    label = "test_en_pulse";
    wait_edges(8);
    #4100 aimed("fall", 1'b1);
    set_test_en(1'b0);
    #2000 set_test_en(1'b1);
    wait_frames(3);

    label = "test_en_low";
    wait_edges(6);
    #9300 aimed("fall", 1'b1);
    set_test_en(1'b0);
    wait_edges(5);
    #1700 set_test_en(1'b1);
    wait_frames(3);

    label = "en_cut";
    stop_oscillator(7, 4000, CUT_CYCLES);

    label = "stopped_osc";
    stop_oscillator(8, 3000, STOPPED_CYCLES);

    // a code written inside an open window gives that window a count between the two codes'
    // counts. the tester writes a code with test_en low and waits two periods of the slower code
    // before raising test_en, so that the first frame holds the new code alone.
    label = "code_in_window";
    old_count = last_count;
    wait_edges(6);
    #5000 aimed("write", 1'b1);
    trim = 6'd63;
    wait_frames(1);
    mixed_count = last_count;
    label = "code63";
    wait_frames(2);
    new_count = last_count;
    report(mixed_count > old_count && mixed_count < new_count, "between",
           $sformatf("count %0d, code 32 gives %0d and code 63 gives %0d", mixed_count, old_count,
                     new_count));

    label = "code_protocol";
    slower_period = recent_period();
    set_test_en(1'b0);
    trim = 6'd32;
    #(2 * slower_period) set_test_en(1'b1);
    sent = frames;
    wait_frames(1);
    report(frames > sent && last_count >= old_count - 1 && last_count <= old_count + 1, "new_code",
           $sformatf("first frame count %0d, code 32 gives %0d", last_count, old_count));
    label = "code32";
    wait_frames(2);
  endtask

  task automatic slow_cases();
    label = "3khz";
    start(1'b1);
    wait_frames(3);
    slow_period = 1e9 / 4200.0;
    label = "to_4k2hz";
    wait_frames(1);
    label = "4k2hz";
    wait_frames(2);
  endtask

  // en and test_en go from X to 0 once the counter's processes wait on them, so its reset is
  // asserted
  initial begin
    trim = 6'd32;
    chop_dis = 1'b0;
    tclk_on = 1'b0;
    slow_period = 1e9 / 3000.0;
    #1 en = 1'b0;
    test_en = 1'b0;
    #999 en = 1'b1;
    case (CASES)
      "trim":   trim_cases();
      "events": event_cases();
      "slow":   slow_cases();
      default:  report(1'b0, "cases", {"unknown cases ", CASES});
    endcase

    // the pair stays in reset while the others finish
    label = "end";
    set_test_en(1'b0);
    done = 1'b1;
  end

endmodule

module elvrc_counter_tb;

  localparam realtime WATCHDOG = 200e6;

  elvrc_counter_pair #(.NAME("t0"), .TEMP(0.0)) cold ();
  elvrc_counter_pair #(.NAME("t27"), .TEMP(27.0)) typical ();
  elvrc_counter_pair #(.NAME("t70"), .TEMP(70.0)) hot ();
  elvrc_counter_pair #(.NAME("events"), .CASES("events")) events ();
  elvrc_counter_pair #(.NAME("slow"), .CASES("slow"), .SLOW(1'b1)) slow ();

  task automatic summary(input int more);
    $display("frames %0d", cold.frames + typical.frames + hot.frames + events.frames + slow.frames);
    $display("checks %0d failures %0d",
             cold.checks + typical.checks + hot.checks + events.checks + slow.checks + more,
             cold.failures + typical.failures + hot.failures + events.failures + slow.failures + more);
    $finish(0);
  endtask

  initial begin
    wait (cold.done && typical.done && hot.done && events.done && slow.done);
    summary(0);
  end

  initial begin
    #WATCHDOG $display("FAIL bench.watchdog the cases did not end within %.0f ms", WATCHDOG / 1e6);
    summary(1);
  end

endmodule
