// One half of the cyclic converter: sampling mux, 1.5-bit decision and flip-around MDAC, in reals.
`timescale 1ns / 1ps

module half_model (
  input  logic ps,        // high while the half samples (half A: PH; half B: not PH)
  input  logic selin,     // input mux: 1 takes vin_ext, 0 takes vin_loop
  input  real  vin_ext,
  input  real  vin_loop,
  output real  vo,        // op-amp output: VX while the half samples, its residue while it amplifies
  output logic dp,        // decision latch D = +1
  output logic dn         // decision latch D = -1
);

  // The op-amp leaves its residue this long after ps rises, so the other half, whose sample
  // freezes on that very edge, reads the residue and not VX. With the release in the same time
  // step, Icarus froze VX in the other half and the ideal staircase read 127, 191 and 255.
  localparam real T_RELEASE = 1.0;  // ns

  real gain;    // interstage gain
  real dac;     // V, residue step for D = +-1
  real offset;  // V, residue at vs = vcm and D = 0, less vcm
  real vthh;    // V, upper threshold at vs
  real vthl;    // V, lower threshold at vs
  real settle;  // fraction of the step from VX left as the other half's sample freezes
  real vx;      // V, op-amp output while sampling
  real vcm;     // V, signal ground
  bit  ready = 1'b0;

  real vs;      // the sample: the mux output, frozen when ps falls
  real r;       // settled residue
  int  d;       // decision, -1 0 +1

  task automatic set_params(input real gain_in, dac_in, offset_in, vthh_in, vthl_in, settle_in,
                            vx_in, vcm_in);
    gain   = gain_in;
    dac    = dac_in;
    offset = offset_in;
    vthh   = vthh_in;
    vthl   = vthl_in;
    settle = settle_in;
    vx     = vx_in;
    vcm    = vcm_in;
    ready  = 1'b1;
    vo     = vx;
  endtask

  initial begin
    dp = 1'b0;
    dn = 1'b0;
  end

  // HOLD AND DECIDE when ps falls, SAMPLE while it is high
  always @(ps)
    if (ps === 1'b0) begin
      if (!ready) $fatal(1, "%m: set_params was not called before the first sample");
      vs = selin ? vin_ext : vin_loop;
      d  = (vs > vthh) ? 1 : (vs < vthl) ? -1 : 0;
      r  = vcm + gain * (vs - vcm) - d * dac + offset;
      dp = (d == 1);
      dn = (d == -1);
      vo = r - settle * (r - vx);
    end else if (ps === 1'b1) begin
      dp = 1'b0;
      dn = 1'b0;
      #(T_RELEASE);
      vo = vx;
    end

endmodule
