// Self-checking bench of the trim search
`timescale 1ns / 1ps

module iref_sar_bench;

  // Sweep I6 across and beyond the window, and the offset across +/-3 sigma
  localparam int  Currents = 40;
  localparam real CurrentStartUa = 0.600;
  localparam real CurrentStepUa = 0.023;
  localparam int  Offsets = 5;
  localparam real OffsetSigmaMv = 1.15;

  // Comparator and RCAL as at tt
  localparam real DelayRiseUs = 0.88;
  localparam real DelayFallUs = 0.89;
  localparam real ChipCapFf = 137.0;

  localparam real PeriodUs = 8.0;
  localparam real ReleaseUs = 10.0;
  localparam logic [5:0] ResetCode = 6'd32;

  logic clk;
  logic rst_n;
  int   failures = 0;
  int   cases = 0;

  // Run the clock from time zero and release reset between two edges
  // Reset is driven low at time zero, so its falling edge reaches the flip-flops.
  initial begin
    clk = 1'b0;
    forever #(PeriodUs * 0.5e3) clk = ~clk;
  end
  initial begin
    rst_n = 1'b0;
    #(ReleaseUs * 1.0e3);
    rst_n = 1'b1;
  end

  for (genvar current_index = 0; current_index < Currents; current_index++) begin : sweep
    for (genvar offset_index = 0; offset_index < Offsets; offset_index++) begin : offset
      localparam real CurrentUa = CurrentStartUa + CurrentStepUa * current_index;
      localparam real OffsetMv = (offset_index - (Offsets - 1) / 2) * 1.5 * OffsetSigmaMv;

      logic       cmpo;
      logic [5:0] trim;
      logic       cal;
      logic       done;
      logic       railed;
      real        v_rcal;
      real        i_rcal_ua;
      real        i_out_ua;

      iref_sar search (.clk, .rst_n, .cmpo, .trim, .cal, .done, .railed);

      iref_model #(
        .I6_UA(CurrentUa), .OFFSET_MV(OffsetMv),
        .DELAY_RISE_US(DelayRiseUs), .DELAY_FALL_US(DelayFallUs), .CCHIP_FF(ChipCapFf)
      ) analog (.trim, .cal, .cmpo, .v_rcal, .i_rcal_ua, .i_out_ua);

      // Check one case from reset to one period after DONE
      task automatic check();
        string where;
        logic [5:0] predicted;
        int edge_count;
        int cal_edge;
        int done_edge;
        where = $sformatf("I6 %.3f uA, offset %.2f mV", CurrentUa, OffsetMv);
        predicted = analog.dc_code(CurrentUa, OffsetMv);
        cal_edge = 0;
        done_edge = 0;

        // Check the reset word before the release
        #(ReleaseUs * 0.5e3);
        if (trim !== ResetCode || cal !== 1'b1 || done !== 1'b0 || railed !== 1'b0) begin
          $display("miss: %s: reset state trim %0d cal %b done %b railed %b", where, trim, cal, done, railed);
          failures++;
        end

        // Count edges from the release to the fall of CAL and the rise of DONE
        wait (rst_n === 1'b1);
        for (edge_count = 1; edge_count <= 20 && done_edge == 0; edge_count++) begin
          @(posedge clk);
          #1;
          if (cal_edge == 0 && cal === 1'b0) cal_edge = edge_count;
          if (done === 1'b1) done_edge = edge_count;
        end
        if (cal_edge != 13 || done_edge != 14) begin
          $display("miss: %s: CAL fell at edge %0d and DONE rose at edge %0d, not 13 and 14", where, cal_edge, done_edge);
          failures++;
        end

        // Check the word, the flag and the steering
        if (trim !== predicted) begin
          $display("miss: %s: code %0d, the model predicts %0d", where, trim, predicted);
          failures++;
        end
        if (railed !== (trim == 6'd0 || trim == 6'd63)) begin
          $display("miss: %s: RAILED %b at code %0d", where, railed, trim);
          failures++;
        end
        @(posedge clk);
        #1;
        if (i_rcal_ua != 0.0 || i_out_ua != analog.output_ua(CurrentUa, trim)) begin
          $display("miss: %s: %.4f uA into RCAL and %.4f uA into IOUT after DONE", where, i_rcal_ua, i_out_ua);
          failures++;
        end
        if (done !== 1'b1 || railed !== (trim == 6'd0 || trim == 6'd63)) begin
          $display("miss: %s: DONE or RAILED did not hold", where);
          failures++;
        end
        cases++;
      endtask

      initial check();
    end
  end

  // Report when every case has run
  initial begin
    #((ReleaseUs + 17 * PeriodUs) * 1.0e3);
    $display("sar_bench: %0d cases, I6 %.3f to %.3f uA, offset +/-%.2f mV", cases, CurrentStartUa,
             CurrentStartUa + CurrentStepUa * (Currents - 1), 3.0 * OffsetSigmaMv);
    if (cases != Currents * Offsets) begin
      $display("sar_bench: only %0d of %0d cases finished", cases, Currents * Offsets);
      $fatal(1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
