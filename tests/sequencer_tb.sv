// Self-checking bench of the sequencer with behavioural halves that convert a real input.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real TCLK  = 125.0;            // fast range
  localparam real VCM   = 0.6;
  localparam real VREFN = 0.35;
  localparam real VR    = 0.25;             // (VREFP - VREFN) / 2
  localparam real LSB   = 0.5 / 256.0;
  localparam real TDEC  = 2.0;              // clkgen and comparator delay after a PH edge
  localparam real TMUX  = 10.0;             // A's mux settles this long after SELIN or VIN moves
  localparam int  NRAMP = 900;              // 0.34 to 0.867 V in 0.3 LSB steps, past both ends
  localparam int  NRAND = 300;
  localparam int  NSHOW = 20;               // failure messages printed

  logic clk = 1'b0, rst_n;
  logic dpa = 1'b0, dna = 1'b0, dpb = 1'b0, dnb = 1'b0;
  logic ph, selin, rest, valid, sample;
  logic [7:0] code;

  sequencer dut (.*);

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  logic [12:0] unknown_mask = '0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= NSHOW) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic int code_of(input real v);
    real c;
    c = $floor((v - VREFN) / LSB + 0.25);
    if (c < 0.0) return 0;
    if (c > 255.0) return 255;
    return int'(c);
  endfunction

  // ---------------------------------------------------------------- behavioural halves
  // A samples on PH high, B on PH low; each freezes its sample when its phase ends, decides at
  // once (1.5 bits at VCM +- VR/4), holds the decision through the next phase while it amplifies
  // (vo = VCM + 2 (vs - VCM) - D VR), and clears its latch when it samples again.
  real vin = 0.34;
  real voa = VCM, vob = VCM;
  real t_vs = 0.0;                          // last move seen at A's mux output
  real t_d1 = -1.0;                         // when A's D1 of the running conversion appeared
  int  tb_phase = 0;                        // 1..8, 0 until the first phase 1 after reset

  function automatic int decide(input real v);
    if (v > VCM + VR / 4) return 1;
    if (v < VCM - VR / 4) return -1;
    return 0;
  endfunction

  always @(selin) t_vs = $realtime;
  always @(vin) if (selin) t_vs = $realtime;
  always @(vob) if (!selin) t_vs = $realtime;

  always @(negedge ph) begin : half_a_freeze
    real vs;
    int  d;
    vs = selin ? vin : vob;
    if ($realtime - t_vs < TMUX) vs = 0.5 * (vin + vob);  // DR1: the mux was still moving
    d = decide(vs);
    #(TDEC);
    {dpa, dna} = {d == 1, d == -1};
    if (tb_phase == 2) t_d1 = $realtime;
    voa = VCM + 2.0 * (vs - VCM) - d * VR;
  end

  always @(posedge ph) begin : half_b_freeze
    int d;
    d = decide(voa);
    #(TDEC);
    {dpb, dnb} = {d == 1, d == -1};
    vob = VCM + 2.0 * (voa - VCM) - d * VR;
  end

  always @(posedge ph) begin #(TDEC / 2); {dpa, dna} = 2'b00; end
  always @(negedge ph) begin #(TDEC / 2); {dpb, dnb} = 2'b00; end

  // ---------------------------------------------------------------- input: ramp, then random
  real conv_vin[$];                         // VIN meant for each conversion since reset
  real vin_target = 0.34;
  int  n_in = 0;
  int  seed = 7;

  function automatic real next_vin(input int n);
    if (n < NRAMP) return 0.34 + (n * 0.3 + 0.013) * LSB;
    return 0.33 + 0.54 * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  // VIN moves anywhere in its window: from SAMPLE rising to just before SELIN rises (mid phase 8)
  always @(posedge sample) begin : apply_vin
    real v;
    v = next_vin(n_in);
    n_in++;
    vin_target = v;
    conv_vin.push_back(v);
    #(($unsigned($random(seed)) % 1000) / 1000.0 * (5.9 * TCLK));
    vin = v;
  end

  // ---------------------------------------------------------------- timing checks against the ports
  real t_pos = -1.0, t_neg = -1.0;
  real t_rest_fall = -1.0;
  int  done_since_reset = 0;                // conversions with phases 1 to 8 since reset
  int  n_valid = 0;

  always @(posedge clk) begin
    t_pos = $realtime;
    if (rst_n) begin
      if (tb_phase == 8) done_since_reset++;
      if (tb_phase != 0) tb_phase = tb_phase % 8 + 1;
      if (tb_phase == 1) t_d1 = -1.0;
    end
  end
  always @(negedge clk) t_neg = $realtime;

  // phase 1 is the first PH rise after reset; the ports are then checked against tb_phase
  always @(posedge ph) if (rst_n && tb_phase == 0 && $realtime == t_pos) begin
    tb_phase = 1;
    check(selin === 1'b1, "SELIN not high when the first phase 1 starts");
    #1 check(t_rest_fall == t_pos, "REST did not fall on the edge that starts the first phase 1");
  end

  // REST holds both op-amps in unity gain while the sequencer waits, and falls on a rising edge
  always @(negedge rest) begin
    t_rest_fall = $realtime;
    check(rst_n === 1'b1 && $realtime == t_pos, "REST fell off a rising edge or in reset");
  end

  always @(posedge clk) begin
    #1;
    if (!rst_n) check(rest === 1'b1, "REST low in reset");
    else if (tb_phase != 0) check(rest === 1'b0, $sformatf("REST high in phase %0d", tb_phase));
  end

  always @(posedge clk) if (rst_n) begin
    #1;
    if (tb_phase == 0) begin
      check(ph === 1'b0 && selin === 1'b1 && valid === 1'b0 && sample === 1'b0,
            "outputs not at their waiting state before phase 1");
    end else begin
      check(ph === tb_phase[0], $sformatf("PH wrong in phase %0d", tb_phase));
      check(valid === (tb_phase == 2 && done_since_reset > 0),
            $sformatf("VALID = %b in phase %0d after %0d conversions", valid, tb_phase,
                      done_since_reset));
    end
  end

  always @(negedge clk) if (rst_n && tb_phase != 0) begin
    #1;
    check(selin === (tb_phase == 8 || tb_phase == 1),
          $sformatf("SELIN = %b after the falling edge in phase %0d", selin, tb_phase));
    check(sample === (tb_phase == 2),
          $sformatf("SAMPLE = %b after the falling edge in phase %0d", sample, tb_phase));
  end

  // DR1: SELIN moves on a falling edge while A amplifies (PH low), never with PH
  always @(selin) if (rst_n && $realtime > 0)
    check($realtime == t_neg && ph === 1'b0, "SELIN changed off a falling edge with PH low");

  always @(ph) if (rst_n && $realtime > 0)
    check($realtime == t_pos, "PH changed off a rising edge");

  // SAMPLE rises where D1 is captured: mid phase 2, after A put D1 on its latch
  always @(posedge sample) if (rst_n) begin
    check($realtime == t_neg && tb_phase == 2 && t_d1 >= 0.0 && t_d1 < $realtime,
          "SAMPLE rose before D1 was captured (mid phase 2)");
  end

  // CODE moves only with VALID, on the rising edge that ends phase 1
  always @(code) if (rst_n && $realtime > 0)
    check($realtime == t_pos && tb_phase == 2, "CODE changed outside its update edge");

  always @(posedge valid) begin
    int  exp_code;
    real v;
    #1;
    n_valid++;
    if (conv_vin.size() == 0) begin
      check(1'b0, "VALID without a conversion");
    end else begin
      v = conv_vin.pop_front();
      exp_code = code_of(v);
      check(code == exp_code, $sformatf("VIN %0.6f V: CODE %0d, expected %0d", v, code, exp_code));
    end
  end

  // no output unknown from the first reset on
  always @(clk) if ($realtime > 0) begin : unknowns
    logic [12:0] outs;
    #0.5;
    outs = {ph, selin, rest, valid, sample, code};
    for (int i = 0; i < 13; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown_mask[i] = 1'b1;
  end

  task automatic release_reset(input real after);
    #(after);
    rst_n = 1'b1;
    tb_phase = 0;
    done_since_reset = 0;
    t_d1 = -1.0;
    conv_vin.delete();
    conv_vin.push_back(vin_target);
  endtask

  // Icarus 13 reads $isunknown of a concatenation as 1: test a variable
  function automatic bit any_unknown(input logic [12:0] v);
    return $isunknown(v);
  endfunction

  function automatic int popcount13(input logic [12:0] m);
    int n = 0;
    for (int i = 0; i < 13; i++) n += int'(m[i]);
    return n;
  endfunction

  initial begin
    // power-up: rst_n from X to 0 after 1 ns, released off the clock edges after two clocks
    vin = vin_target;
    #1;
    rst_n = 1'b0;
    #1;
    check(!any_unknown({ph, selin, rest, valid, sample, code}), "unknown output during reset");
    release_reset(2.3 * TCLK - 2.0);

    // run half the conversions, then a reset in the middle of a conversion
    wait (n_valid == (NRAMP + NRAND) / 2);
    @(posedge clk);
    #(0.37 * TCLK);
    rst_n = 1'b0;
    #0.1;
    check(ph === 1'b0 && selin === 1'b1 && valid === 1'b0 && sample === 1'b0 && code === 8'd0,
          "outputs not reset at once by rst_n");
    release_reset(10.4 * TCLK);

    wait (n_in >= NRAMP + NRAND);
    repeat (20 * 8) @(posedge clk);

    check(n_valid >= NRAMP + NRAND - 4, $sformatf("only %0d VALIDs", n_valid));
    check(unknown_mask == '0, $sformatf("unknown outputs: %b", unknown_mask));
    $display("conversions = %0d", n_valid);
    $display("unknown_outputs = %0d", popcount13(unknown_mask));
    $display("failures = %0d", failures);
    $display("sequencer_tb: %0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "sequencer_tb: %0d failures", failures);
    $finish;
  end

endmodule
