// Sequencer of the cyclic ADC: phase clock, input select, decision capture and the code sum.
module sequencer (
  input  logic       clk,    // one period a phase: 8 MHz fast, 2 MHz slow
  input  logic       rst_n,  // asynchronous, active low
  input  logic       dpa,    // half A's latch: D = +1 (decisions D1 D3 D5 D7)
  input  logic       dna,    // half A's latch: D = -1
  input  logic       dpb,    // half B's latch: D = +1 (decisions D2 D4 D6 D8)
  input  logic       dnb,    // half B's latch: D = -1
  output logic       ph,     // high in phases 1 3 5 7 (ck1), low in 2 4 6 8 (ck2)
  output logic       selin,  // A's mux on VIN: from mid phase 8 to mid phase 2
  output logic       rest,   // both op-amps in unity gain: high in reset, falls on the edge that starts phase 1
  output logic [7:0] code,   // result of the previous conversion
  output logic       valid,  // one clock, phase 2, on the rising edge that updates code
  // One clock from the falling edge in mid phase 2 (D1 captured, SELIN falls) to mid phase 3.
  // VIN may change from the rising edge of SAMPLE until mid phase 8 (SELIN rises); it must be
  // steady from mid phase 8 through the end of phase 1, when A's sample freezes.
  output logic       sample
);

  // phase k + 1 is idx == k: phase 1 is idx 0, phase 8 is idx 7
  logic [2:0] idx;
  logic [1:0] rst_sync;
  logic       rst_q_n;
  logic       full;  // the conversion in progress had its phase 1
  logic signed [9:0] acc;
  logic signed [9:0] sum_next;
  logic signed [9:0] half;
  logic        [7:0] code_next;
  logic signed [9:0] d;
  logic              dp, dn;

  // reset asserts at once and releases through two flops: rst_q_n rises on the second rising
  // edge after rst_n, and the edge after that starts phase 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_q_n = rst_sync[1];

  // a half that waits in its amplify state has a summing node with no DC path, and its op-amp
  // would rail; rest holds both summing switches closed through the wait in phase 8 and falls on
  // the edge that starts phase 1. Released a clock earlier, the wait's ck1e fall let A's
  // comparators fire on the open mux's floating vs, A's DAC took D = -1 and its op-amp railed,
  // leaving 0.6 mV in the first residue (DR23, doc/failures.md).
  // rest is a flop on rst_q_n's own reset, so rst_q_n is never also sampled as data
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) rest <= 1'b1;
    else          rest <= 1'b0;

  // rising edge: phase count, PH, and the result of the conversion that ended with phase 8
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      idx   <= 3'd7;  // wait in phase 8 with SELIN high
      ph    <= 1'b0;
      full  <= 1'b0;
      valid <= 1'b0;
      code  <= 8'd0;
    end else begin
      idx   <= idx + 3'd1;
      ph    <= idx[0];  // the next phase is odd
      if (idx == 3'd6) full <= 1'b1;
      valid <= (idx == 3'd0) && full;
      if (idx == 3'd0 && full) code <= code_next;
    end

  // D_k is held by the half that sampled in phase k; it is read in mid phase k + 1:
  // A's latch in phases 2 4 6 8, B's in 3 5 7 and 1 (D8, of the previous conversion).
  // dp and dn both high (not a legal latch state) counts as D = 0.
  assign dp = idx[0] ? dpa : dpb;
  assign dn = idx[0] ? dna : dnb;
  assign d  = (dp && !dn) ? 10'sd1 : (dn && !dp) ? -10'sd1 : 10'sd0;

  // 256 + sum of D_k * 2^(8 - k); D1 in phase 2 starts the sum, D8 in phase 1 ends it
  always_comb
    case (idx)
      3'd1:    sum_next = 10'sd256 + (d <<< 7);
      3'd0:    sum_next = acc + d;
      default: sum_next = acc + (d <<< (4'd8 - {1'b0, idx}));
    endcase

  // |sum| <= 255 keeps (256 + sum) >> 1 in 0..255; the saturation guards the arithmetic anyway
  assign half = acc >>> 1;
  assign code_next = (half < 10'sd0) ? 8'd0 : (half > 10'sd255) ? 8'd255 : half[7:0];

  // falling edge: decisions, SELIN and SAMPLE, half a clock away from every PH edge
  always_ff @(negedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      acc    <= 10'sd0;
      selin  <= 1'b1;
      sample <= 1'b0;
    end else begin
      acc    <= sum_next;
      selin  <= (idx == 3'd7) || (idx == 3'd0);  // rises mid phase 8, falls mid phase 2
      sample <= (idx == 3'd1);                   // mid phase 2 to mid phase 3
    end

endmodule
