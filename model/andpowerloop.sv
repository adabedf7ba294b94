`timescale 1ns / 1fs

// real-number model of the power loop, one step per RF period
module andpowerloop_model (
    input  logic txen,
    input  real  vset,
    input  real  offset,
    output real  amplitude,
    output real  pout_dbm,
    output logic tick
);
  localparam real CARRIER_HZ = 900e6;
  localparam real LOAD_OHM = 50.0;
  localparam real PERIOD = 1.0 / CARRIER_HZ;
  localparam int FORWARD_MAX = 32;

  real forward_current[FORWARD_MAX], forward_amplitude[FORWARD_MAX];
  int forward_points, forward_segment;

  // fitted laws, gains and poles, and load_forward_law, written by the model bench
  `include "andpowerloop_params.svh"

  real vctrl, control, gate, drive, detected, replicated, vdet, vrep, error_v;
  real last_control, last_drive, last_detected, last_replicated;
  real gate_alpha, envelope_alpha, detector_alpha;

  // vdet and vrep fall below their quiescent levels by these laws
  function automatic real detector_law(input real a);
    return a * a * (DETECTOR_LAW_0 + a * (DETECTOR_LAW_1 + a * DETECTOR_LAW_2));
  endfunction

  function automatic real replica_law(input real w);
    return w * w * (REPLICA_LAW_0 + w * (REPLICA_LAW_1 + w * REPLICA_LAW_2));
  endfunction

  function automatic real integrator_gain(input real w);
    if (w > RANGE_HIGH_V) return GAIN_TOP;
    if (w > RANGE_LOW_V) return GAIN_MID;
    return GAIN_LOW;
  endfunction

  function automatic real v_to_i(input real v);
    real x;
    x = VI_GAIN * (v - THRESHOLD_V);
    if (x <= 0.0) return 0.0;
    return x / (1.0 + (x / FULL_SCALE_A) ** CLAMP_SHARPNESS) ** (1.0 / CLAMP_SHARPNESS);
  endfunction

  // the driver law between its measured points. The search starts from the last segment, because
  // the current moves little in a period.
  function automatic real forward_law(input real i);
    if (i <= forward_current[0]) return forward_amplitude[0];
    if (i >= forward_current[forward_points-1]) return forward_amplitude[forward_points-1];
    while (i < forward_current[forward_segment]) forward_segment--;
    while (i > forward_current[forward_segment+1]) forward_segment++;
    return forward_amplitude[forward_segment] + (i - forward_current[forward_segment])
        * (forward_amplitude[forward_segment+1] - forward_amplitude[forward_segment])
        / (forward_current[forward_segment+1] - forward_current[forward_segment]);
  endfunction

  function automatic real dbm(input real a);
    return 10.0 * $log10(a * a / (2.0 * LOAD_OHM) / 1e-3 + 1e-30);
  endfunction

  initial begin
    load_forward_law();
    forward_segment = 0;
    gate_alpha = 1.0 - $exp(-PERIOD / GATE_TAU);
    envelope_alpha = 1.0 - $exp(-PERIOD / ENVELOPE_TAU);
    detector_alpha = 1.0 - $exp(-PERIOD / DETECTOR_TAU);

    vctrl = PARK_V;
    control = 0.0;
    gate = 0.0;
    drive = OFF_AMPLITUDE;
    amplitude = OFF_AMPLITUDE;
    detected = detector_law(amplitude);
    replicated = 0.0;
    vdet = -detected;
    vrep = 0.0;
    error_v = 0.0;
    pout_dbm = dbm(amplitude);
    tick = 1'b0;

    forever begin
      #(1e9 * PERIOD);
      last_control = control;
      last_drive = drive;
      last_detected = detected;
      last_replicated = replicated;

      // integrator, parked while TXEN is low
      if (txen) begin
        vctrl += integrator_gain(vset) * PERIOD * error_v;
        if (vctrl > RAIL_HIGH_V) vctrl = RAIL_HIGH_V;
        if (vctrl < RAIL_LOW_V) vctrl = RAIL_LOW_V;
      end else begin
        vctrl = PARK_V;
      end

      // forward path through the distributor, biasgen gate node, driver law and tuned load. Each
      // pole takes its input as the mean over the step.
      control = txen ? v_to_i(vctrl) : 0.0;
      gate = txen ? gate + gate_alpha * (0.5 * (last_control + control) - gate) : 0.0;
      drive = txen ? forward_law(gate) : OFF_AMPLITUDE;
      amplitude += envelope_alpha * (0.5 * (last_drive + drive) - amplitude);

      // detector and replica behind their matched filters
      detected = detector_law(amplitude);
      replicated = replica_law(vset);
      vdet += detector_alpha * (-0.5 * (last_detected + detected) - vdet);
      vrep += detector_alpha * (-0.5 * (last_replicated + replicated) - vrep);
      error_v = vdet - vrep + offset;

      pout_dbm = dbm(amplitude);
      tick = ~tick;
    end
  end
endmodule
