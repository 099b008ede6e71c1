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
      logic       stby;
      logic       done;
      logic       railed;
      real        v_rcal;
      real        i_rcal_ua;
      real        i_out_ua;

      iref_sar search (.clk, .rst_n, .en(1'b1), .cmpo, .trim, .cal, .stby, .done, .railed);

      iref_model #(
        .I6_UA(CurrentUa), .OFFSET_MV(OffsetMv),
        .DELAY_RISE_US(DelayRiseUs), .DELAY_FALL_US(DelayFallUs), .CCHIP_FF(ChipCapFf)
      ) analog (.trim, .cal, .stby, .cmpo, .v_rcal, .i_rcal_ua, .i_out_ua);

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
        if (trim !== ResetCode || cal !== 1'b1 || stby !== 1'b0 || done !== 1'b0 || railed !== 1'b0) begin
          $display("miss: %s: reset state trim %0d cal %b stby %b done %b railed %b", where, trim, cal, stby, done,
                   railed);
          failures++;
        end

        // Count edges from the release to the fall of CAL and the rise of DONE
        wait (rst_n === 1'b1);
        for (edge_count = 1; edge_count <= 20 && done_edge == 0; edge_count++) begin
          @(posedge clk);
          #1;
          if (cal_edge == 0 && cal === 1'b0) cal_edge = edge_count;
          if (done === 1'b1) done_edge = edge_count;
          if (stby !== 1'b0) begin
            $display("miss: %s: STBY %b at edge %0d with EN high", where, stby, edge_count);
            failures++;
          end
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

  // EN cases, grouped by kind and numbered in one sequence
  localparam int StopCases = 34;
  localparam int RiseCases = 8;
  localparam int WakeCases = 15;
  localparam int LowPulseCases = 36;
  localparam int HighPulseCases = 18;
  localparam int ShortHighCases = 4;
  localparam int ResetCases = 3;
  localparam int RiseFirst = StopCases;
  localparam int WakeFirst = RiseFirst + RiseCases;
  localparam int LowPulseFirst = WakeFirst + WakeCases;
  localparam int HighPulseFirst = LowPulseFirst + LowPulseCases;
  localparam int ShortHighFirst = HighPulseFirst + HighPulseCases;
  localparam int ResetFirst = ShortHighFirst + ShortHighCases;
  localparam int EnCases = ResetFirst + ResetCases;
  localparam int EndEdge = 58;
  localparam int ShownMisses = 4;

  // Time of rising edge n of the clock, the first at half a period
  function automatic real edge_ns(input int n);
    return (n + 0.5) * PeriodUs * 1.0e3;
  endfunction

  // Time of an EN change that edge n samples first
  function automatic real before_edge_ns(input int n);
    return edge_ns(n) - 3.0e3;
  endfunction

  // Width and lead of a short pulse, against the edge it is placed at
  function automatic real pulse_width_ns(input int combination);
    case (combination / 3)
      0:       return 1.0e3;
      1:       return 4.0e3;
      default: return 7.9e3;
    endcase
  endfunction

  function automatic real pulse_lead_ns(input int combination);
    case (combination % 3)
      0:       return 0.5e3;
      1:       return 3.9e3;
      default: return 7.95e3;
    endcase
  endfunction

  int en_cases = 0;

  for (genvar case_index = 0; case_index < EnCases; case_index++) begin : en_case
    localparam int Index = case_index;
    localparam real CurrentUa =
      (Index >= WakeFirst + 11 && Index < WakeFirst + 13) ? 0.70 :
      (Index >= WakeFirst + 13 && Index < WakeFirst + 15) ? 1.30 : 0.93;

    logic       case_rst_n;
    logic       en;
    logic       cmpo;
    logic [5:0] trim;
    logic       cal;
    logic       stby;
    logic       done;
    logic       railed;
    real        v_rcal;
    real        i_rcal_ua;
    real        i_out_ua;
    string      name;

    // Outcome that the case is built for
    int         expect_done_rises;
    int         expect_wakes;
    int         expect_first_done;
    logic       expect_done_end;

    iref_sar search (.clk, .rst_n(case_rst_n), .en, .cmpo, .trim, .cal, .stby, .done, .railed);

    iref_model #(
      .I6_UA(CurrentUa), .DELAY_RISE_US(DelayRiseUs), .DELAY_FALL_US(DelayFallUs), .CCHIP_FF(ChipCapFf)
    ) analog (.trim, .cal, .stby, .cmpo, .v_rcal, .i_rcal_ua, .i_out_ua);

    task automatic at_ns(input real time_ns);
      #(time_ns - $realtime);
    endtask

    task automatic pulse(input logic level, input int at_edge, input int combination);
      at_ns(edge_ns(at_edge) - pulse_lead_ns(combination));
      en = level;
      #(pulse_width_ns(combination));
      en = ~level;
    endtask

    // Drive EN and reset for the case
    initial begin
      int position;
      int first_low;
      int low_edges;
      int high_edges;
      int pulse_edge;
      int combination;
      case_rst_n = 1'b0;
      en = 1'b1;
      expect_done_rises = 1;
      expect_wakes = 0;
      expect_first_done = 14;
      expect_done_end = 1'b1;
      fork
        #(ReleaseUs * 1.0e3) case_rst_n = 1'b1;
      join_none

      if (Index < RiseFirst) begin
        // Fall at every period of the search and past DONE, low for 2 or 5 edges, then rise
        first_low = Index % 17 + 1;
        low_edges = (Index < 17) ? 2 : 5;
        name = $sformatf("EN low from edge %0d for %0d edges", first_low, low_edges);
        if (first_low >= 13) begin
          expect_done_rises = 2;
          expect_wakes = 1;
        end else begin
          expect_first_done = first_low + low_edges + 14;
        end
        at_ns(before_edge_ns(first_low));
        en = 1'b0;
        at_ns(before_edge_ns(first_low + low_edges));
        en = 1'b1;

      end else if (Index < WakeFirst) begin
        // Hold EN low through reset and raise it at each of the first periods
        position = Index - RiseFirst + 1;
        name = $sformatf("EN low through reset, high from edge %0d", position);
        expect_first_done = (position <= 2) ? 14 : position + 14;
        en = 1'b0;
        at_ns(before_edge_ns(position));
        en = 1'b1;

      end else if (Index < LowPulseFirst) begin
        // Wake at edge 22, then fall at each period of the wake and after it
        position = Index - WakeFirst;
        first_low = (position < 11) ? 22 + position : (position % 2 == 1) ? 24 : 30;
        name = $sformatf("I6 %.2f uA, wake at edge 22, EN low from edge %0d", CurrentUa, first_low);
        expect_done_rises = (first_low <= 26) ? 2 : 3;
        expect_wakes = (first_low <= 26) ? 1 : 2;
        at_ns(before_edge_ns(15));
        en = 1'b0;
        at_ns(before_edge_ns(20));
        en = 1'b1;
        at_ns(before_edge_ns(first_low));
        en = 1'b0;
        at_ns(before_edge_ns(first_low + 4));
        en = 1'b1;

      end else if (Index < HighPulseFirst) begin
        // Pulse EN low for less than a period in the waits, the decisions, at DONE and after
        position = Index - LowPulseFirst;
        combination = position % 9;
        case (position / 9)
          0:       pulse_edge = 5;
          1:       pulse_edge = 10;
          2:       pulse_edge = 14;
          default: pulse_edge = 18;
        endcase
        name = $sformatf("EN low for %.2f us from %.2f us before edge %0d", pulse_width_ns(combination) * 1.0e-3,
                         pulse_lead_ns(combination) * 1.0e-3, pulse_edge);
        pulse(1'b0, pulse_edge, combination);

      end else if (Index < ShortHighFirst) begin
        // Pulse EN high for less than a period in standby, with and without a word held
        position = Index - HighPulseFirst;
        combination = position % 9;
        expect_done_end = 1'b0;
        if (position < 9) begin
          name = $sformatf("EN high for %.2f us at edge 8 with no word", pulse_width_ns(combination) * 1.0e-3);
          expect_done_rises = 0;
          expect_first_done = 0;
          en = 1'b0;
          pulse(1'b1, 8, combination);
        end else begin
          name = $sformatf("EN high for %.2f us at edge 24 with a word held", pulse_width_ns(combination) * 1.0e-3);
          at_ns(before_edge_ns(16));
          en = 1'b0;
          pulse(1'b1, 24, combination);
        end

      end else if (Index < ResetFirst) begin
        // Hold EN low, or raise it three times for 4, 12 or 13 edges
        // A calibration needs EN high for 13 edges, so only the last finishes, and wakes after.
        position = Index - ShortHighFirst;
        high_edges = (position == 1) ? 4 : (position == 2) ? 12 : 13;
        name = $sformatf("EN high for %0d edges three times", high_edges);
        if (position == 0) name = "EN always low";
        expect_done_end = 1'b0;
        expect_done_rises = (position == 3) ? 3 : 0;
        expect_wakes = (position == 3) ? 2 : 0;
        expect_first_done = (position == 3) ? 18 : 0;
        en = 1'b0;
        if (position > 0) begin
          for (int first_high = 4; first_high < 4 + 3 * (high_edges + 3); first_high += high_edges + 3) begin
            at_ns(before_edge_ns(first_high));
            en = 1'b1;
            at_ns(before_edge_ns(first_high + high_edges));
            en = 1'b0;
          end
        end

      end else begin
        // Reset with EN low, in standby with a word, after DONE and during a wake
        position = Index - ResetFirst;
        expect_done_rises = 2;
        case (position)
          0: begin
            name = "reset in standby with a word held";
            at_ns(before_edge_ns(16));
            en = 1'b0;
            at_ns(edge_ns(20) + 2.0e3);
            case_rst_n = 1'b0;
            at_ns(edge_ns(22) + 2.0e3);
            case_rst_n = 1'b1;
            at_ns(before_edge_ns(27));
            en = 1'b1;
          end
          1: begin
            name = "reset after DONE with EN low through it";
            at_ns(edge_ns(18) + 2.0e3);
            case_rst_n = 1'b0;
            at_ns(edge_ns(19) + 2.0e3);
            en = 1'b0;
            at_ns(edge_ns(21) + 2.0e3);
            case_rst_n = 1'b1;
            at_ns(before_edge_ns(26));
            en = 1'b1;
          end
          default: begin
            name = "reset in standby after a stopped wake";
            at_ns(before_edge_ns(16));
            en = 1'b0;
            at_ns(before_edge_ns(20));
            en = 1'b1;
            at_ns(before_edge_ns(23));
            en = 1'b0;
            at_ns(edge_ns(26) + 2.0e3);
            case_rst_n = 1'b0;
            at_ns(edge_ns(28) + 2.0e3);
            case_rst_n = 1'b1;
            at_ns(before_edge_ns(33));
            en = 1'b1;
          end
        endcase
      end
    end

    // Expected outputs, worked out from EN and the count of edges since the release
    int         since_release = 0;
    int         start_edge = -1;
    int         decision_bit;
    bit         waking;
    bit         held;
    logic       en_last;
    logic       en_before_last;
    logic       expect_stby;
    logic       expect_cal;
    logic       expect_done;
    logic       expect_railed;
    logic [5:0] expect_trim;
    logic [5:0] keep_trim;
    logic [5:0] clear_trim;

    // Events seen on the outputs, edges numbered as edge_ns numbers them
    int         edge_index = -1;
    int         run_start = -1;
    int         cal_fall = -1;
    int         done_rises = 0;
    int         wakes = 0;
    int         misses = 0;
    bit         word_held;
    logic       stby_before;
    logic       cal_before;
    logic       done_before;
    logic [5:0] word_before;
    logic       railed_before;
    real        iout_before_ua;

    task automatic miss(input string text);
      failures++;
      misses++;
      if (misses <= ShownMisses) $display("miss: %s: edge %0d: %s", name, edge_index, text);
    endtask

    always @(posedge clk) begin
      edge_index++;
      decision_bit = -1;

      // Step the expected state on EN as sampled at the two edges before
      if (case_rst_n !== 1'b1) begin
        since_release = 0;
        start_edge = -1;
        held = 1'b0;
        waking = 1'b0;
        en_last = 1'b0;
        en_before_last = 1'b0;
        expect_stby = 1'b0;
        expect_cal = 1'b1;
        expect_done = 1'b0;
        expect_railed = 1'b0;
        expect_trim = ResetCode;
      end else begin
        since_release++;
        if (since_release >= 3 && en_last === 1'b0 && en_before_last === 1'b0) begin
          expect_stby = 1'b1;
          expect_cal = 1'b1;
          expect_done = 1'b0;
          start_edge = -1;
          if (!held) expect_trim = ResetCode;
        end else if (since_release >= 3 && en_last === 1'b1 && en_before_last === 1'b1 && expect_stby) begin
          expect_stby = 1'b0;
          start_edge = since_release;
          waking = held;
        end else if (since_release == 2) begin
          start_edge = 2;
          waking = 1'b0;
        end else if (start_edge > 0 && waking) begin
          if (since_release - start_edge == 5) expect_cal = 1'b0;
          if (since_release - start_edge >= 6) expect_done = 1'b1;
        end else if (start_edge > 0 && since_release - start_edge >= 6) begin
          if (since_release - start_edge <= 11) begin
            decision_bit = 11 - (since_release - start_edge);
            if (decision_bit == 0) expect_cal = 1'b0;
          end else begin
            expect_done = 1'b1;
            expect_railed = (expect_trim == 6'd0 || expect_trim == 6'd63);
            held = 1'b1;
          end
        end
        en_before_last = en_last;
        en_last = en;
      end

      #1;

      // Take the decision the logic made if it is one of the two allowed
      if (decision_bit >= 0) begin
        keep_trim = expect_trim | ((6'd1 << decision_bit) >> 1);
        clear_trim = keep_trim & ~(6'd1 << decision_bit);
        if (trim === keep_trim || trim === clear_trim) expect_trim = trim;
        else miss($sformatf("decision on bit %0d from code %0d gave code %0d", decision_bit, expect_trim, trim));
      end

      // Compare every output with the rules
      if ({stby, cal, done, railed, trim} !== {expect_stby, expect_cal, expect_done, expect_railed, expect_trim})
        miss($sformatf("stby %b cal %b done %b railed %b trim %0d, expected %b %b %b %b %0d", stby, cal, done, railed,
                       trim, expect_stby, expect_cal, expect_done, expect_railed, expect_trim));

      // Find the start of each run, the fall of CAL and the rise of DONE on the outputs alone
      if (case_rst_n !== 1'b1) word_held = 1'b0;
      if (since_release == 2 || (stby_before === 1'b1 && stby === 1'b0)) run_start = edge_index;
      if (cal_before === 1'b1 && cal === 1'b0) cal_fall = edge_index;
      if (done_before === 1'b0 && done === 1'b1) begin
        done_rises++;
        if (done_rises == 1 && expect_first_done > 0 && edge_index != expect_first_done)
          miss($sformatf("first DONE at edge %0d, not %0d", edge_index, expect_first_done));
        if (word_held) begin
          wakes++;
          if (edge_index - run_start != 6 || edge_index - cal_fall != 1)
            miss($sformatf("wake: CAL fell %0d and DONE rose %0d edges after STBY fell, not 5 and 6",
                           cal_fall - run_start, edge_index - run_start));
          if (trim !== word_before || railed !== railed_before)
            miss($sformatf("wake: code %0d railed %b, before standby %0d and %b", trim, railed, word_before,
                           railed_before));
          if (i_out_ua != iout_before_ua)
            miss($sformatf("wake: IOUT %.6f uA, before standby %.6f uA", i_out_ua, iout_before_ua));
        end else begin
          if (edge_index - run_start != 12 || edge_index - cal_fall != 1)
            miss($sformatf("search: CAL fell %0d and DONE rose %0d edges after its start, not 11 and 12",
                           cal_fall - run_start, edge_index - run_start));
          if (trim !== analog.dc_code(CurrentUa, 0.0) || railed !== (trim == 6'd0 || trim == 6'd63))
            miss($sformatf("search: code %0d railed %b, the model predicts code %0d", trim, railed,
                           analog.dc_code(CurrentUa, 0.0)));
          if (i_out_ua != analog.output_ua(CurrentUa, trim))
            miss($sformatf("search: IOUT %.6f uA, the model predicts %.6f uA", i_out_ua,
                           analog.output_ua(CurrentUa, trim)));
        end
        word_held = 1'b1;
      end
      if (done === 1'b1 && stby === 1'b0) begin
        word_before = trim;
        railed_before = railed;
        iout_before_ua = i_out_ua;
      end

      // Check that nothing flows in standby
      if (stby === 1'b1 && (i_out_ua != 0.0 || i_rcal_ua != 0.0))
        miss($sformatf("standby: %.4f uA into IOUT and %.4f uA into RCAL", i_out_ua, i_rcal_ua));

      stby_before = stby;
      cal_before = cal;
      done_before = done;

      // Compare the counts at the end
      if (edge_index == EndEdge) begin
        if (done_rises != expect_done_rises || wakes != expect_wakes || done !== expect_done_end)
          miss($sformatf("DONE rose %0d times with %0d wakes and ends at %b, expected %0d, %0d and %b", done_rises,
                         wakes, done, expect_done_rises, expect_wakes, expect_done_end));
        cases++;
        en_cases++;
      end
    end
  end

  // Report when every case has run
  initial begin
    #(edge_ns(EndEdge) + 0.5 * PeriodUs * 1.0e3);
    $display("sar_bench: %0d sweep cases, I6 %.3f to %.3f uA, offset +/-%.2f mV", cases - en_cases, CurrentStartUa,
             CurrentStartUa + CurrentStepUa * (Currents - 1), 3.0 * OffsetSigmaMv);
    $display("sar_bench: %0d EN cases", en_cases);
    if (cases != Currents * Offsets + EnCases) begin
      $display("sar_bench: only %0d of %0d cases finished", cases, Currents * Offsets + EnCases);
      $fatal(1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
