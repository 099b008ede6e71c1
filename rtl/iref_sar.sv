// Trim search for the current reference

module iref_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmpo,
  output logic [5:0] trim,
  output logic       cal,
  output logic       done,
  output logic       railed
);

  localparam logic [2:0] WaitPeriods = 3'd5;
  localparam logic [5:0] ResetCode = 6'b100000;

  logic [1:0] release_sync;
  logic [2:0] wait_count;
  logic [5:0] trial;
  logic       running;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // Wait for the core, then decide one bit a period
  // CMPO high means V(RCAL) above VREF, so the bit under trial is cleared.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= 3'd0;
      trial      <= ResetCode;
      trim       <= ResetCode;
      cal        <= 1'b1;
      done       <= 1'b0;
      railed     <= 1'b0;
    end else if (running) begin
      if (wait_count != WaitPeriods) begin
        wait_count <= wait_count + 3'd1;
      end else if (trial != 6'b000000) begin
        trim  <= (cmpo ? (trim & ~trial) : trim) | (trial >> 1);
        trial <= trial >> 1;
        if (trial == 6'b000001) cal <= 1'b0;
      end else begin
        done <= 1'b1;

        // Flag a word at either end, which only six equal decisions give
        railed <= (&trim) | ~(|trim);
      end
    end
  end

endmodule
