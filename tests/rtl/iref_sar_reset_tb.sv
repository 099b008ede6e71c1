// Reset test of the trim search
`timescale 1ns / 1ps

module iref_sar_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmpo = 1'bx;
  logic [5:0] trim;
  logic       cal;
  logic       done;
  int         unknown_outputs = 0;
  int         wrong_values = 0;

  iref_sar dut (.clk, .rst_n, .cmpo, .trim, .cal, .done);

  always #4000 clk = ~clk;

  // Count unknown outputs at every falling edge once reset has been applied
  task automatic check_known(input string phase);
    if ((^{trim, cal, done}) === 1'bx) begin
      unknown_outputs++;
      $display("sar_reset: unknown output during %s at %0t: trim=%b cal=%b done=%b", phase, $time, trim, cal, done);
    end
  endtask

  // Compare the outputs with the reset word
  task automatic check_reset_values(input string phase);
    if (trim !== 6'b100000 || cal !== 1'b1 || done !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: %s values wrong: trim=%b cal=%b done=%b", phase, trim, cal, done);
    end
  endtask

  initial begin
    // Assert reset from an unknown level, as the power-on reset does, with the comparator unknown
    #1 rst_n = 1'b0;
    #100;
    check_known("reset before any clock");
    check_reset_values("first reset");
    repeat (3) @(negedge clk) check_known("reset");

    // Release and run a search with a known comparator
    cmpo = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (16) @(negedge clk) begin
      check_known("search");
      cmpo = $urandom_range(0, 1);
    end
    if (done !== 1'b1 || cal !== 1'b0) begin
      wrong_values++;
      $display("sar_reset: search did not finish: cal=%b done=%b", cal, done);
    end

    // Reset in the middle of a search, between clock edges
    rst_n = 1'b0;
    cmpo = 1'bx;
    #100;
    check_known("reset after a search");
    check_reset_values("second reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wrong_reset_values = %0d", wrong_values);
    $finish;
  end

endmodule
