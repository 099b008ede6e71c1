// Real-number model of the current reference
`timescale 1ns / 1ps

module iref_model #(
  // Core output and its slopes
  parameter real I6_UA         = 1.0,
  parameter real I6_TC1_PPM    = 0.0,
  parameter real I6_TC2_PPM    = 0.0,
  parameter real I6_LINE_PCT   = 0.0,
  parameter real TEMP_REF_C    = 27.0,
  parameter real VDD_REF_V     = 1.8,
  parameter real TEMP_C        = 27.0,
  parameter real VDD_V         = 1.8,

  // Trim mirror, in units of the reference diode's unit
  parameter real NREF          = 129.0,
  parameter real BASE_UNITS    = 103.0,
  parameter real WEIGHT0       = 1.0,
  parameter real WEIGHT1       = 2.0,
  parameter real WEIGHT2       = 4.0,
  parameter real WEIGHT3       = 8.0,
  parameter real WEIGHT4       = 16.0,
  parameter real WEIGHT5       = 32.0,
  parameter real HALF_UNITS    = 0.5,
  parameter real STEER_RATIO   = 1.0,

  // Comparator
  parameter real OFFSET_MV     = 0.0,
  parameter real DELAY_RISE_US = 1.0,
  parameter real DELAY_FALL_US = 1.0,

  // RCAL and reference
  parameter real RCAL_OHM      = 600.0e3,
  parameter real CCAL_PF       = 2.0,
  parameter real CCHIP_FF      = 0.0,
  parameter real VREF_V        = 0.6,

  // Core start from standby, a ramp from zero to I6
  parameter real WAKE_US       = 20.0,

  parameter real STEP_NS       = 10.0
) (
  input  logic [5:0] trim,
  input  logic       cal,
  input  logic       stby,
  output logic       cmpo,
  output real        v_rcal,
  output real        i_rcal_ua,
  output real        i_out_ua
);

  localparam real TauNs = RCAL_OHM * (CCAL_PF + CCHIP_FF * 1.0e-3) * 1.0e-3;
  localparam real SettleFraction = 1.0 - $exp(-STEP_NS / TauNs);

  real i6_ua;
  real core_fraction;
  real v_diff;
  logic decision;
  logic core_off;

  // Core output at the operating point
  function automatic real core_ua(input real temp_c, input real vdd_v);
    real dt;
    dt = temp_c - TEMP_REF_C;
    return I6_UA * (1.0 + (I6_TC1_PPM * dt + I6_TC2_PPM * dt * dt) * 1.0e-6
                    + I6_LINE_PCT * (vdd_v - VDD_REF_V) * 1.0e-2);
  endfunction

  // Mirror output for a trim word, before steering
  function automatic real mirror_ua(input real core, input logic [5:0] word);
    real units;
    units = BASE_UNITS;
    if (word[0] === 1'b1) units = units + WEIGHT0;
    if (word[1] === 1'b1) units = units + WEIGHT1;
    if (word[2] === 1'b1) units = units + WEIGHT2;
    if (word[3] === 1'b1) units = units + WEIGHT3;
    if (word[4] === 1'b1) units = units + WEIGHT4;
    if (word[5] === 1'b1) units = units + WEIGHT5;
    return core * units / NREF;
  endfunction

  // Output in operation, with the half leg that CAL sends to the dump
  function automatic real output_ua(input real core, input logic [5:0] word);
    return (mirror_ua(core, word) + core * HALF_UNITS / NREF) * STEER_RATIO;
  endfunction

  // Word that a settled search finds, for benches that predict the code
  function automatic logic [5:0] dc_code(input real core, input real offset_mv);
    logic [5:0] word;
    logic [5:0] candidate;
    word = 6'd0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      candidate = word | (6'd1 << bit_index);
      if (mirror_ua(core, candidate) * 1.0e-6 * RCAL_OHM - VREF_V - offset_mv * 1.0e-3 <= 0.0)
        word = candidate;
    end
    return word;
  endfunction

  initial begin
    i6_ua = core_ua(TEMP_C, VDD_V);
    core_fraction = 1.0;
    v_rcal = 0.0;
    v_diff = -VREF_V;
    decision = 1'b0;
    cmpo = 1'b0;
  end

  // Steer the mirror output, none of it in standby
  // An unknown or open STBY counts as running, so benches without the line see the core on.
  assign core_off = (stby === 1'b1);
  assign i_rcal_ua = (cal === 1'b1 && !core_off) ? mirror_ua(i6_ua * core_fraction, trim) : 0.0;
  assign i_out_ua = (cal === 1'b1 || core_off) ? 0.0 : output_ua(i6_ua * core_fraction, trim);

  // Settle the core and RCAL one step at a time
  // The core is held off in standby and ramps back to I6 in WAKE_US.
  always #(STEP_NS) begin
    if (core_off)
      core_fraction = 0.0;
    else if (WAKE_US <= 0.0 || core_fraction + STEP_NS * 1.0e-3 / WAKE_US >= 1.0)
      core_fraction = 1.0;
    else
      core_fraction = core_fraction + STEP_NS * 1.0e-3 / WAKE_US;

    v_rcal = v_rcal + (i_rcal_ua * 1.0e-6 * RCAL_OHM - v_rcal) * SettleFraction;
    v_diff = v_rcal - VREF_V - OFFSET_MV * 1.0e-3;
    decision = (cal === 1'b1) && !core_off && (v_diff > 0.0);
  end

  // Pass each decision on after the comparator's delay
  // The delay is transport, so a decision that flips back inside it still shows.
  always @(posedge decision) cmpo <= #(DELAY_RISE_US * 1.0e3) 1'b1;
  always @(negedge decision) cmpo <= #(DELAY_FALL_US * 1.0e3) 1'b0;

endmodule
