// Power-up calibration on the real-number model
`timescale 1ns / 1ps

module iref_model_cal #(
  parameter real I6_UA         = 1.0,
  parameter real I6_TC1_PPM    = 0.0,
  parameter real I6_TC2_PPM    = 0.0,
  parameter real I6_LINE_PCT   = 0.0,
  parameter real TEMP_REF_C    = 27.0,
  parameter real VDD_REF_V     = 1.8,
  parameter real TEMP_C        = 27.0,
  parameter real VDD_V         = 1.8,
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
  parameter real OFFSET_MV     = 0.0,
  parameter real DELAY_RISE_US = 1.0,
  parameter real DELAY_FALL_US = 1.0,
  parameter real RCAL_OHM      = 600.0e3,
  parameter real CCAL_PF       = 2.0,
  parameter real CCHIP_FF      = 0.0,
  parameter real VREF_V        = 0.6,
  parameter real WAKE_US       = 20.0,
  parameter real STEP_NS       = 10.0,

  // Bench timing, as in the power-up bench
  parameter real CLOCK_PERIOD_US = 8.0,
  parameter real RESET_RELEASE_US = 10.0,
  parameter int  TIMEOUT_PERIODS = 40,

  // Operating point at which the held word is read again
  parameter real HOLD_TEMP_C = 27.0,
  parameter real HOLD_VDD_V = 1.8
) ();

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmpo;
  logic [5:0] trim;
  logic       cal;
  logic       stby;
  logic       done;
  logic       railed;
  real        v_rcal;
  real        i_rcal_ua;
  real        i_out_ua;

  logic [5:0] trim_before;
  logic       cal_before;
  real        diff_before_mv;
  logic       cmpo_before;
  real        current_before_ua;
  int         decisions;
  int         periods;

  iref_sar sar (.clk, .rst_n, .en(1'b1), .cmpo, .trim, .cal, .stby, .done, .railed);

  iref_model #(
    .I6_UA(I6_UA), .I6_TC1_PPM(I6_TC1_PPM), .I6_TC2_PPM(I6_TC2_PPM),
    .I6_LINE_PCT(I6_LINE_PCT), .TEMP_REF_C(TEMP_REF_C), .VDD_REF_V(VDD_REF_V),
    .TEMP_C(TEMP_C), .VDD_V(VDD_V),
    .NREF(NREF), .BASE_UNITS(BASE_UNITS),
    .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2),
    .WEIGHT3(WEIGHT3), .WEIGHT4(WEIGHT4), .WEIGHT5(WEIGHT5),
    .HALF_UNITS(HALF_UNITS), .STEER_RATIO(STEER_RATIO),
    .OFFSET_MV(OFFSET_MV), .DELAY_RISE_US(DELAY_RISE_US), .DELAY_FALL_US(DELAY_FALL_US),
    .RCAL_OHM(RCAL_OHM), .CCAL_PF(CCAL_PF), .CCHIP_FF(CCHIP_FF), .VREF_V(VREF_V),
    .WAKE_US(WAKE_US), .STEP_NS(STEP_NS)
  ) analog (.trim, .cal, .stby, .cmpo, .v_rcal, .i_rcal_ua, .i_out_ua);

  // Clock from time zero, rising at zero as the bench's pulse source does
  initial begin
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD_US * 0.5e3);
      clk = 1'b0;
      #(CLOCK_PERIOD_US * 0.5e3);
    end
  end

  // Release reset at the supply crossing
  initial begin
    #(RESET_RELEASE_US * 1.0e3);
    rst_n = 1'b1;
  end

  // Log each decision with the comparator input it saw
  // An edge decides when it moves the word or ends the search, so wait periods are skipped.
  initial begin
    decisions = 0;
    forever begin
      @(posedge clk);
      trim_before = trim;
      cal_before = cal;
      cmpo_before = cmpo;
      diff_before_mv = (v_rcal - VREF_V) * 1.0e3;
      current_before_ua = i_rcal_ua;
      #1;
      if (rst_n === 1'b1 && cal_before === 1'b1 && (trim !== trim_before || cal !== 1'b1)) begin
        decisions++;
        $display("decision %0d code %0d rcal_ua %.6f rcal_minus_vref_mv %.4f offset_mv %.4f cmpo %0d",
                 decisions, trim_before, current_before_ua, diff_before_mv, OFFSET_MV, cmpo_before);
      end
    end
  end

  // Finish one period after done, or give up
  initial begin
    periods = 0;
    wait (rst_n === 1'b1);
    while (done !== 1'b1 && periods < TIMEOUT_PERIODS) begin
      @(posedge clk);
      periods++;
    end
    if (done !== 1'b1) begin
      $display("model: no done within %0d periods", TIMEOUT_PERIODS);
      $display("done_found = 0");
      $finish;
    end
    $display("done_us = %.3f", $realtime * 1.0e-3);
    @(posedge clk);
    #(CLOCK_PERIOD_US * 0.25e3);
    $display("decisions = %0d", decisions);
    $display("code = %0d", trim);
    $display("railed = %0d", railed);
    $display("dc_code = %0d", analog.dc_code(analog.i6_ua, OFFSET_MV));
    $display("i6_ua = %.6f", analog.i6_ua);
    $display("iout_ua = %.6f", i_out_ua);
    $display("hold_iout_ua = %.6f",
             analog.output_ua(analog.core_ua(HOLD_TEMP_C, HOLD_VDD_V), trim));
    $display("done_found = 1");
    $finish;
  end

endmodule
