// Sequencer for ngspice's d_cosim: one input and one output vector, as vlnggen reorders ports.
module sequencer_cosim (
  input  logic [5:0]  pins_in,   // {clk, rst_n, dpa, dna, dpb, dnb}
  output logic [12:0] pins_out   // {ph, selin, rest, valid, sample, code[7:0]}
);

  sequencer u_seq (
    .clk    (pins_in[5]),
    .rst_n  (pins_in[4]),
    .dpa    (pins_in[3]),
    .dna    (pins_in[2]),
    .dpb    (pins_in[1]),
    .dnb    (pins_in[0]),
    .ph     (pins_out[12]),
    .selin  (pins_out[11]),
    .rest   (pins_out[10]),
    .valid  (pins_out[9]),
    .sample (pins_out[8]),
    .code   (pins_out[7:0])
  );

endmodule
