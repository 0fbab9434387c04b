`timescale 1ns / 1ps

// each half-period is the running ramp's charge time to the comparator's trip level, plus the
// comparator's delay for that chopper state and the latch's delay to the other ramp's start:
//   t_half = C(code) * (RT(T) * IR/IC(T) * IC(T) + vos) / IC(T) + d(T) + l(T)
// a temperature-dependent figure X is X27 * (1 + tc1 * (T - 27) + tc2 * (T - 27)^2), fitted
// exactly through the block simulations at 0, 27 and 70 C of the corner
module elvrc_osc #(
  parameter real TEMP = 27.0,

  // enable to the bias's ready flag (threshold deck)
  parameter real START = 20e-6,

  // RT alone, mirrors off (rt deck)
  parameter real RT = 5.5e6,
  parameter real RT_TC1 = 0.0,
  parameter real RT_TC2 = 0.0,

  // IR/IC, IR from vth over RT, IC into the ramp's mid voltage (threshold deck)
  parameter real RATIO = 1.0,
  parameter real RATIO_TC1 = 0.0,
  parameter real RATIO_TC2 = 0.0,
  parameter real IC = 200e-9,
  parameter real IC_TC1 = 0.0,
  parameter real IC_TC2 = 0.0,

  // ramp node capacitance, timing capacitor, bank, core and wiring (ramp deck); ramp B with
  // chopping on sees the comparator's other input, CB_CHOP more
  parameter real CA0 = 5.9e-12,
  parameter real CB0 = 5.9e-12,
  parameter real CB_CHOP = 0.0,
  parameter real CU0 = 57e-15,
  parameter real CU1 = 114e-15,
  parameter real CU2 = 228e-15,
  parameter real CU3 = 456e-15,
  parameter real CU4 = 912e-15,
  parameter real CU5 = 1824e-15,

  // trip level less vth, for ramp A on the positive input, ramp B on the positive input
  // (chopping off) and ramp B on the negative input (chopping on) (core deck, dc)
  parameter real VOS_A = 0.0,
  parameter real VOS_A_TC1 = 0.0,
  parameter real VOS_A_TC2 = 0.0,
  parameter real VOS_B = 0.0,
  parameter real VOS_B_TC1 = 0.0,
  parameter real VOS_B_TC2 = 0.0,
  parameter real VOS_B_CHOP = 0.0,
  parameter real VOS_B_CHOP_TC1 = 0.0,
  parameter real VOS_B_CHOP_TC2 = 0.0,

  // crossing of the trip level to trip, same three states (core deck, transient at the slope
  // of code 32)
  parameter real DELAY_A = 0.45e-6,
  parameter real DELAY_A_TC1 = 0.0,
  parameter real DELAY_A_TC2 = 0.0,
  parameter real DELAY_B = 0.45e-6,
  parameter real DELAY_B_TC1 = 0.0,
  parameter real DELAY_B_TC2 = 0.0,
  parameter real DELAY_B_CHOP = 0.45e-6,
  parameter real DELAY_B_CHOP_TC1 = 0.0,
  parameter real DELAY_B_CHOP_TC2 = 0.0,
  // a slower ramp is decided later: delay per second of charge time away from code 32 (ramp deck)
  parameter real DELAY_PER_CHARGE = 0.0,

  // trip to the next ramp's run, phi rising (to ramp B) and falling (to ramp A) (latch deck)
  parameter real LATCH_RISE = 10e-9,
  parameter real LATCH_RISE_TC1 = 0.0,
  parameter real LATCH_RISE_TC2 = 0.0,
  parameter real LATCH_FALL = 10e-9,
  parameter real LATCH_FALL_TC1 = 0.0,
  parameter real LATCH_FALL_TC2 = 0.0
) (
  input  logic       en,
  input  logic [5:0] trim,
  input  logic       chop_dis,
  output logic       clk
);

  function automatic real at_temp(input real x27, input real tc1, input real tc2);
    real dt;
    dt = TEMP - 27.0;
    return x27 * (1.0 + tc1 * dt + tc2 * dt * dt);
  endfunction

  function automatic real bank(input logic [5:0] code);
    return code[0] * CU0 + code[1] * CU1 + code[2] * CU2 + code[3] * CU3 + code[4] * CU4
           + code[5] * CU5;
  endfunction

  function automatic real ic_at_temp();
    return at_temp(IC, IC_TC1, IC_TC2);
  endfunction

  function automatic real vth_at_temp();
    return at_temp(RT, RT_TC1, RT_TC2) * at_temp(RATIO, RATIO_TC1, RATIO_TC2) * ic_at_temp();
  endfunction

  function automatic real slope_delay(input logic [5:0] code);
    return DELAY_PER_CHARGE * (bank(code) - bank(6'd32)) * vth_at_temp() / ic_at_temp();
  endfunction

  // phase A: ramp A on the positive input
  function automatic real half_a(input logic [5:0] code);
    real c;
    c = CA0 + bank(code);
    return c * (vth_at_temp() + at_temp(VOS_A, VOS_A_TC1, VOS_A_TC2)) / ic_at_temp()
           + at_temp(DELAY_A, DELAY_A_TC1, DELAY_A_TC2) + slope_delay(code)
           + at_temp(LATCH_RISE, LATCH_RISE_TC1, LATCH_RISE_TC2);
  endfunction

  // phase B: ramp B, on the negative input while chopped
  function automatic real half_b(input logic [5:0] code, input logic chopped);
    real c;
    real vos;
    real delay;
    c = CB0 + bank(code) + (chopped ? CB_CHOP : 0.0);
    vos = chopped ? at_temp(VOS_B_CHOP, VOS_B_CHOP_TC1, VOS_B_CHOP_TC2)
                  : at_temp(VOS_B, VOS_B_TC1, VOS_B_TC2);
    delay = chopped ? at_temp(DELAY_B_CHOP, DELAY_B_CHOP_TC1, DELAY_B_CHOP_TC2)
                    : at_temp(DELAY_B, DELAY_B_TC1, DELAY_B_TC2);
    return c * (vth_at_temp() + vos) / ic_at_temp() + delay + slope_delay(code)
           + at_temp(LATCH_FALL, LATCH_FALL_TC1, LATCH_FALL_TC2);
  endfunction

  // trim register: a rising and a falling sample, loaded after the rising edge when they
  // agree; each ramp takes the loaded code while it is held in reset. the chop mode is sampled
  // on the falling edge, and the first phase after a start is unchopped.
  logic [5:0] rise_sample;
  logic [5:0] fall_sample;
  logic [5:0] loaded;
  logic [5:0] code_a;
  logic [5:0] code_b;
  logic       chopped;
  logic       running;

  // the qualified code follows the inputs while the oscillator is stopped
  always @(trim or running)
    if (!running) loaded = trim;

  initial begin
    clk = 1'b0;
    running = 1'b0;
    chopped = 1'b0;
    forever begin
      wait (en === 1'b1);
      fork : oscillate
        begin
          #(START * 1e9);
          running = 1'b1;
          fall_sample = trim;
          forever begin
            code_a = loaded;
            #(half_a(code_a) * 1e9);
            clk = 1'b1;
            rise_sample = trim;
            code_b = loaded;
            if (rise_sample == fall_sample) loaded = rise_sample;
            #(half_b(code_b, chopped) * 1e9);
            clk = 1'b0;
            fall_sample = trim;
            chopped = !chop_dis;
          end
        end
        begin
          wait (en !== 1'b1);
          disable oscillate;
        end
      join
      clk = 1'b0;
      running = 1'b0;
      chopped = 1'b0;
      loaded = trim;
    end
  end

endmodule
