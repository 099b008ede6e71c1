// Reset test of the trim search
`timescale 1ns / 1ps

module iref_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'bx;
  logic       cmpo = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       stby;
  logic       done;
  logic       railed;
  int         unknown_outputs = 0;
  int         wrong_values = 0;
  int         wrong_flags = 0;

  iref_sar dut (.clk, .rst_n, .en, .cmpo, .trim, .cal, .stby, .done, .railed);

  always #4000 clk = ~clk;

  // Count unknown outputs at every falling edge once reset has been applied
  task automatic check_known(input string phase);
    if ((^{trim, cal, stby, done, railed}) === 1'bx) begin
      unknown_outputs++;
      $display("sar_reset: unknown output during %s at %0t: trim=%b cal=%b stby=%b done=%b railed=%b",
               phase, $time, trim, cal, stby, done, railed);
    end
  endtask

  // Compare the outputs with the reset word
  task automatic check_reset_values(input string phase);
    if (trim !== 6'b100000 || cal !== 1'b1 || stby !== 1'b0 || done !== 1'b0 || railed !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: %s values wrong: trim=%b cal=%b stby=%b done=%b railed=%b",
               phase, trim, cal, stby, done, railed);
    end
  endtask

  // Check that the synchronisers and the held flag are cleared, which the outputs only show later
  task automatic check_inner_flops(input string phase);
    if ({dut.release_sync, dut.en_meta, dut.en_sync, dut.held} !== 5'b0) begin
      wrong_values++;
      $display("sar_reset: %s left inner flops at release_sync=%b en_meta=%b en_sync=%b held=%b", phase,
               dut.release_sync, dut.en_meta, dut.en_sync, dut.held);
    end
  endtask

  // Assert reset between clock edges with EN at the given level and the comparator unknown
  task automatic apply_reset(input logic en_level, input string phase);
    rst_n = 1'b0;
    en = en_level;
    cmpo = 1'bx;
    #100;
    check_known(phase);
    check_reset_values(phase);
    check_inner_flops(phase);
  endtask

  // Run one search from reset, the comparator following a pattern, and check the flag at the end
  // Patterns: 0 random, 1 always high, 2 always low, 3 alternating. EN rises with the release.
  task automatic search(input int pattern, input logic en_in_reset);
    logic expected;
    apply_reset(en_in_reset, $sformatf("reset before a search, EN %b", en_in_reset));
    repeat (2) @(negedge clk) begin
      check_known("reset with the clock running");
      check_reset_values("reset with the clock running");
    end
    cmpo = (pattern == 1);
    @(negedge clk) begin
      rst_n = 1'b1;
      en = 1'b1;
    end
    repeat (16) @(negedge clk) begin
      check_known("search");
      case (pattern)
        0: cmpo = $urandom_range(0, 1);
        1: cmpo = 1'b1;
        2: cmpo = 1'b0;
        default: cmpo = ~cmpo;
      endcase
    end
    if (done !== 1'b1 || cal !== 1'b0 || stby !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: search did not finish: cal=%b stby=%b done=%b", cal, stby, done);
    end
    expected = (trim == 6'b000000) || (trim == 6'b111111);
    if (railed !== expected) begin
      wrong_flags++;
      $display("sar_reset: pattern %0d ended at code %0d with railed=%b", pattern, trim, railed);
    end
  endtask

  // Release reset with EN low and check that the logic goes to standby at the third edge
  task automatic release_into_standby();
    int edge_count;
    apply_reset(1'b0, "reset with EN low");
    @(negedge clk) rst_n = 1'b1;
    for (edge_count = 1; edge_count <= 8; edge_count++) begin
      @(negedge clk);
      check_known("standby after reset");
      if (stby !== (edge_count >= 3) || trim !== 6'd32 || cal !== 1'b1 || done !== 1'b0 || railed !== 1'b0) begin
        wrong_values++;
        $display("sar_reset: edge %0d after a release with EN low: trim=%b cal=%b stby=%b done=%b railed=%b",
                 edge_count, trim, cal, stby, done, railed);
      end
    end
  endtask

  initial begin
    // Assert reset from an unknown level, as the power-on reset does, with EN and the comparator unknown
    #1 rst_n = 1'b0;
    #100;
    check_known("reset before any clock");
    check_reset_values("first reset");
    check_inner_flops("first reset");
    repeat (3) @(negedge clk) begin
      check_known("reset");
      check_reset_values("reset with EN unknown");
    end

    // Run searches with a known comparator, the railed ones included, from each EN level in reset
    $display("sar_reset: searches");
    search(0, 1'b1);
    search(1, 1'b1);
    search(2, 1'b1);
    search(3, 1'b1);
    search(0, 1'b0);
    search(0, 1'bx);

    // Release with EN low, then reset in standby between clock edges
    $display("sar_reset: standby");
    release_into_standby();
    #1000;
    apply_reset(1'b0, "reset in standby");
    repeat (2) @(negedge clk) check_reset_values("reset in standby");
    apply_reset(1'bx, "reset in standby with EN unknown");

    // Check that reset drops a held word, so the next rise of EN searches rather than wakes
    $display("sar_reset: word dropped by reset");
    search(2, 1'b1);
    release_into_standby();
    cmpo = 1'b0;
    en = 1'b1;
    repeat (3) @(negedge clk) check_known("start after reset");
    if (stby !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: EN high did not leave standby: stby=%b", stby);
    end
    repeat (7) @(negedge clk) check_known("search after reset");
    if (done !== 1'b0 || cal !== 1'b1 || trim !== 6'b111000) begin
      wrong_values++;
      $display("sar_reset: the start after a reset was not a search: trim=%b cal=%b done=%b", trim, cal, done);
    end
    repeat (5) @(negedge clk) check_known("search after reset");
    if (done !== 1'b1 || trim !== 6'b111111 || railed !== 1'b1) begin
      wrong_values++;
      $display("sar_reset: the search after a reset did not finish: trim=%b done=%b railed=%b", trim, done, railed);
    end

    // Reset in the middle of a search, between clock edges
    $display("sar_reset: reset during a search");
    apply_reset(1'b1, "reset after a search");
    cmpo = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(negedge clk) check_known("search");
    #1000;
    apply_reset(1'b1, "reset during a search");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wrong_reset_values = %0d", wrong_values);
    $display("railed_errors = %0d", wrong_flags);
    $finish;
  end

endmodule
