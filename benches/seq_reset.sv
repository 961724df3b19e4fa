// seq_reset: the sequencer (rtl/sequencer.sv) in Icarus's four-state simulation, every flop X at
// time 0. RST_N is X until 1 ns, then asserted before the first clock edge, again 0.5 ns before
// and 0.5 ns after the rising edge that ends a conversion's phase 8, and in the middle of phase 5;
// each time it is released off the clock edges, once 0.5 ns before a rising edge, and four
// conversions run after it. From the first assertion on, PH, SELIN, REST, CODE, VALID and SAMPLE
// are sampled at every clock edge (the values a flop there would capture) and 1 ns after it.
// Prints each output found X or Z, with its first time, and "unknown_outputs = N", the number of
// such outputs (CODE counts once). The figure is printed only if every reset was applied and
// VALID was seen after each release.
//
// Decision inputs: a driver of its own (no model), known from time 0. As the halves' latches do,
// A's pair is cleared while PH is high and takes a new decision 2 ns after PH falls, B's pair
// the reverse; each decision is +1, 0 or -1, and now and then both lines high (no legal latch
// state), drawn by $urandom from a fixed seed.
`timescale 1ns / 1ps

module seq_reset;

  localparam real TCLK = 125.0;
  localparam real TDEC = 2.0;

  logic clk = 1'b0, rst_n = 1'bx;
  logic dpa = 1'b0, dna = 1'b0, dpb = 1'b0, dnb = 1'b0;
  logic ph, selin, rest, valid, sample;
  logic [7:0] code;

  sequencer dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // ------------------------------------------------------------ decision driver
  int unsigned seed = 31415;

  function automatic logic [1:0] decision();
    int unsigned r;
    r = $urandom(seed) % 16;
    if (r < 5) return 2'b10;             // D = +1
    if (r < 10) return 2'b01;            // D = -1
    if (r < 15) return 2'b00;            // D = 0
    return 2'b11;                        // both lines high: read as 0 by the sequencer
  endfunction

  always @(posedge ph) begin
    {dpa, dna} = 2'b00;
    #(TDEC);
    {dpb, dnb} = decision();
  end
  always @(negedge ph) begin
    {dpb, dnb} = 2'b00;
    #(TDEC);
    {dpa, dna} = decision();
  end

  // ------------------------------------------------------------ sampling
  bit  armed = 1'b0;                     // from the first assertion of RST_N on
  int  n_samples = 0;
  bit  seen[6];
  string out_name[6] = '{"ph", "selin", "rest", "code", "valid", "sample"};

  task automatic take(input string when);
    logic [7:0] v[6];
    int w;
    bit unknown;
    v = '{{7'b0, ph}, {7'b0, selin}, {7'b0, rest}, code, {7'b0, valid}, {7'b0, sample}};
    n_samples++;
    for (int i = 0; i < 6; i++) begin
      w = (i == 3) ? 8 : 1;
      unknown = 1'b0;
      for (int b = 0; b < w; b++) if (v[i][b] !== 1'b0 && v[i][b] !== 1'b1) unknown = 1'b1;
      if (unknown && !seen[i]) begin
        seen[i] = 1'b1;
        if (i == 3) $display("unknown: code is %b at %0.1f ns (%s)", v[i], $realtime, when);
        else $display("unknown: %s is %b at %0.1f ns (%s)", out_name[i], v[i][0], $realtime, when);
      end
    end
  endtask

  always @(clk) if (armed) begin
    take("at the edge");
    #1;
    take("1 ns after the edge");
  end

  // ------------------------------------------------------------ phases, as the README gives them
  // phase 1 starts on the rising edge on which REST falls (counted where REST falls, after the
  // edge's block below)
  int  phase = 0;
  int  conversions = 0;                  // phase 8 ended since the last release
  bit  rest_fell = 1'b0;
  int  n_valid = 0;                      // VALIDs since the last release

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      phase = 0;
      rest_fell = 1'b0;
    end else if (phase != 0) begin
      if (phase == 8) conversions++;
      phase = phase % 8 + 1;
    end
    if (rst_n === 1'b1 && valid === 1'b1) n_valid++;
  end
  always @(negedge rest) if (rst_n === 1'b1) begin
    rest_fell = 1'b1;
    phase = 1;
  end

  int  n_resets = 0;
  int  n_unknown;
  bit  stimulus_ok = 1'b1;

  task automatic release_and_run(input real before_edge);
    // release RST_N 'before_edge' ns ahead of a rising edge, then run four conversions
    @(negedge clk);
    #(TCLK / 2 - before_edge);
    rst_n = 1'b1;
    conversions = 0;
    n_valid = 0;
    wait (conversions == 4);
    if (n_valid == 0) begin
      stimulus_ok = 1'b0;
      $display("ERROR: no VALID in four conversions after release %0d", n_resets);
    end
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    n_resets++;
    $display("reset %0d at %0.1f ns: %s", n_resets, $realtime, where);
    repeat (3) @(posedge clk);
  endtask

  initial begin
    #1;
    armed = 1'b1;
    assert_reset("before the first clock edge");
    release_and_run(0.43 * TCLK);

    // between two conversions: 0.5 ns before the rising edge that ends phase 8
    wait (phase == 8);
    @(negedge clk);
    #(TCLK / 2 - 0.5);
    assert_reset("0.5 ns before the rising edge that ends phase 8");
    release_and_run(0.5);

    // between two conversions: 0.5 ns after that edge
    wait (phase == 8);
    @(posedge clk);
    #0.5;
    assert_reset("0.5 ns after the rising edge that ends phase 8");
    release_and_run(0.21 * TCLK);

    // in the middle of a conversion: 0.37 of a clock into phase 5
    wait (phase == 5);
    #(0.37 * TCLK);
    assert_reset("0.37 of a clock into phase 5");
    release_and_run(0.43 * TCLK);

    if (n_resets != 4) begin
      stimulus_ok = 1'b0;
      $display("ERROR: %0d resets applied, 4 planned", n_resets);
    end
    $display("samples taken: %0d", n_samples);
    if (stimulus_ok) begin
      n_unknown = 0;
      foreach (seen[i]) n_unknown += int'(seen[i]);
      $display("unknown_outputs = %0d", n_unknown);
    end
    $finish;
  end

  initial begin
    #(1.0e6);
    $display("ERROR: time-out at 1 ms");
    $finish;
  end

endmodule
