// Co-simulation wrapper for the trim search

// The vlnggen build reorders ports, so d_cosim sees one input and one output vector.
module iref_sar_cosim (
  input  logic [3:0] din,
  output logic [9:0] dout
);

  iref_sar search (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .en     (din[3]),
    .cmpo   (din[2]),
    .trim   (dout[5:0]),
    .cal    (dout[6]),
    .stby   (dout[9]),
    .done   (dout[7]),
    .railed (dout[8])
  );

endmodule
