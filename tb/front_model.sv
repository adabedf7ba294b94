`timescale 1ns / 1ps

// detector, trim DAC, integrator and comparator as seen by cal_sar
module front_model #(
    parameter real STEP_V = 0.4e-3,
    parameter real GAIN = 300.0,
    parameter real PERIOD_NS = 1000.0,
    parameter real RAIL_V = 0.6,
    parameter real PARK_V = -0.3,
    parameter real DECISION_NS = 20.0
) (
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       rst_int,
    input  logic       park,
    input  logic       strobe,
    output logic       cmp
);

  // set by the testbench for each case
  real offset_v = 0.0;
  real comparator_offset_v = 0.0;

  // integrator output above its reset level
  real level_v = 0.0;
  real rate_v_per_ns = 0.0;
  realtime last_ns = 0.0;

  initial cmp = 1'b0;

  // a higher code lowers vdet - vrep, and the half-step element raises it
  function automatic real input_v();
    return offset_v + (31.5 - real'(trim)) * STEP_V + (half ? 0.5 * STEP_V : 0.0);
  endfunction

  function automatic void advance();
    level_v += rate_v_per_ns * ($realtime - last_ns);
    if (level_v > RAIL_V) level_v = RAIL_V;
    if (level_v < -RAIL_V) level_v = -RAIL_V;
    last_ns = $realtime;
  endfunction

  always @(trim or half or rst_int or park) begin
    advance();
    if (rst_int) begin
      level_v = 0.0;
      rate_v_per_ns = 0.0;
    end else if (park) begin
      level_v = PARK_V;
      rate_v_per_ns = 0.0;
    end else begin
      rate_v_per_ns = GAIN * input_v() / (30.0 * PERIOD_NS);
    end
  end

  // strongarm decision with its sr latch, held until the next strobe
  always @(posedge strobe) begin
    advance();
    cmp <= #(DECISION_NS) (level_v > comparator_offset_v);
  end

endmodule
