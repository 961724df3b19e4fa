// The cyclic converter in reals: the sequencer RTL and two half models that pass the residue.
`timescale 1ns / 1ps

module adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,
  output logic       ph,
  output logic       selin,
  output logic       rest,
  output logic       valid,
  output logic       sample,
  output logic [7:0] code
);

  logic dpa, dna, dpb, dnb;
  real  voa, vob;

  sequencer sequencer (
    .clk, .rst_n, .dpa, .dna, .dpb, .dnb,
    .ph, .selin, .rest, .code, .valid, .sample
  );

  // A samples VIN or B's residue on PH; B samples A's residue on not PH
  half_model a (
    .ps(ph), .selin(selin), .vin_ext(vin), .vin_loop(vob),
    .vo(voa), .dp(dpa), .dn(dna)
  );

  half_model b (
    .ps(~ph), .selin(1'b0), .vin_ext(0.0), .vin_loop(voa),
    .vo(vob), .dp(dpb), .dn(dnb)
  );

  task automatic set_half(input int which, input real gain, dac, offset, vthh, vthl, settle,
                          vx, vcm);
    case (which)
      0:       a.set_params(gain, dac, offset, vthh, vthl, settle, vx, vcm);
      1:       b.set_params(gain, dac, offset, vthh, vthl, settle, vx, vcm);
      default: $fatal(1, "%m: half %0d does not exist (0 is A, 1 is B)", which);
    endcase
  endtask

endmodule
