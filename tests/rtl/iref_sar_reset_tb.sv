// Reset test of the trim search
`timescale 1ns / 1ps

module iref_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmpo = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       done;
  logic       railed;
  int         unknown_outputs = 0;
  int         wrong_values = 0;
  int         wrong_flags = 0;

  iref_sar dut (.clk, .rst_n, .cmpo, .trim, .cal, .done, .railed);

  always #4000 clk = ~clk;

  // Count unknown outputs at every falling edge once reset has been applied
  task automatic check_known(input string phase);
    if ((^{trim, cal, done, railed}) === 1'bx) begin
      unknown_outputs++;
      $display("sar_reset: unknown output during %s at %0t: trim=%b cal=%b done=%b railed=%b",
               phase, $time, trim, cal, done, railed);
    end
  endtask

  // Compare the outputs with the reset word
  task automatic check_reset_values(input string phase);
    if (trim !== 6'b100000 || cal !== 1'b1 || done !== 1'b0 || railed !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: %s values wrong: trim=%b cal=%b done=%b railed=%b", phase, trim, cal, done, railed);
    end
  endtask

  // Run one search from reset, the comparator following a pattern, and check the flag at the end
  // Patterns: 0 random, 1 always high, 2 always low, 3 alternating.
  task automatic search(input int pattern);
    logic expected;
    rst_n = 1'b0;
    cmpo = 1'bx;
    #100;
    check_known("reset before a search");
    check_reset_values("reset before a search");
    cmpo = (pattern == 1);
    @(negedge clk) rst_n = 1'b1;
    repeat (16) @(negedge clk) begin
      check_known("search");
      case (pattern)
        0: cmpo = $urandom_range(0, 1);
        1: cmpo = 1'b1;
        2: cmpo = 1'b0;
        default: cmpo = ~cmpo;
      endcase
    end
    if (done !== 1'b1 || cal !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: search did not finish: cal=%b done=%b", cal, done);
    end
    expected = (trim == 6'b000000) || (trim == 6'b111111);
    if (railed !== expected) begin
      wrong_flags++;
      $display("sar_reset: pattern %0d ended at code %0d with railed=%b", pattern, trim, railed);
    end
  endtask

  initial begin
    // Assert reset from an unknown level, as the power-on reset does, with the comparator unknown
    #1 rst_n = 1'b0;
    #100;
    check_known("reset before any clock");
    check_reset_values("first reset");
    repeat (3) @(negedge clk) check_known("reset");

    // Run searches with a known comparator, the railed ones included
    search(0);
    search(1);
    search(2);
    search(3);

    // Reset in the middle of a search, between clock edges
    rst_n = 1'b0;
    cmpo = 1'bx;
    #100;
    check_known("reset after a search");
    check_reset_values("second reset");
    cmpo = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(negedge clk) check_known("search");
    #1000 rst_n = 1'b0;
    cmpo = 1'bx;
    #100;
    check_known("reset during a search");
    check_reset_values("reset during a search");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wrong_reset_values = %0d", wrong_values);
    $display("railed_errors = %0d", wrong_flags);
    $finish;
  end

endmodule
