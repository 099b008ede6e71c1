// Trim search for the current reference

module iref_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmpo,
  output logic [5:0] trim,
  output logic       cal,
  output logic       stby,
  output logic       done,
  output logic       railed
);

  localparam logic [2:0] WaitPeriods = 3'd5;
  localparam logic [5:0] ResetCode = 6'b100000;

  logic [1:0] release_sync;
  logic       en_meta;
  logic       en_sync;
  logic [2:0] wait_count;
  logic [5:0] trial;
  logic       held;
  logic       running;
  logic       sleep;
  logic       wake;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // Synchronise EN
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // Change mode only on two equal samples of EN
  // Both synchronisers fill in two edges, so the reset values of en_meta and en_sync are never read as EN low.
  assign running = release_sync[1];
  assign sleep   = running && !en_meta && !en_sync;
  assign wake    = running && en_meta && en_sync && stby;

  // Wait for the core, then decide one bit a period, or only wait with a word held
  // CMPO high means V(RCAL) above VREF, so the bit under trial is cleared.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stby       <= 1'b0;
      held       <= 1'b0;
      wait_count <= 3'd0;
      trial      <= ResetCode;
      trim       <= ResetCode;
      cal        <= 1'b1;
      done       <= 1'b0;
      railed     <= 1'b0;
    end else if (sleep) begin
      stby       <= 1'b1;
      wait_count <= 3'd0;
      trial      <= ResetCode;
      cal        <= 1'b1;
      done       <= 1'b0;

      // Drop an unfinished word, so the next start searches from the reset code
      if (!held) trim <= ResetCode;
    end else if (wake) begin
      stby <= 1'b0;
    end else if (running && !stby) begin
      if (wait_count != WaitPeriods) begin
        wait_count <= wait_count + 3'd1;

        // Steer a held word into IOUT at the last wait
        if (held && wait_count == WaitPeriods - 3'd1) cal <= 1'b0;
      end else if (!held && trial != 6'b000000) begin
        trim  <= (cmpo ? (trim & ~trial) : trim) | (trial >> 1);
        trial <= trial >> 1;
        if (trial == 6'b000001) cal <= 1'b0;
      end else begin
        done <= 1'b1;
        held <= 1'b1;

        // Flag a word at either end, which only six equal decisions give
        railed <= (&trim) | ~(|trim);
      end
    end
  end

endmodule
