// seq_bench: the sequencer (rtl/sequencer.sv) converting real levels through the real-number
// halves (model/half.sv in model/adc_model.sv), checked code by code against the ideal transfer
// and port by port against the timing in the README. Prints each failure and "failures = N".
//
// Settings of the halves: gain 2, DAC step VR, no residue offset, ideal settling; thresholds at
// VCM +- VR/4 moved by up to 60 mV (just under VR/4 = 62.5 mV): none, all up, all down, A up and
// B down, A down and B up, each half's pair spread apart, and each pair pushed together.
//
// Each setting: reset, the ramp (7 levels a code for codes 0..255: at 0.004 and 0.04 LSB inside
// each edge, 0.02 LSB beyond the 0.25 LSB band at each end, and the centre; plus 4 levels beyond
// each end of the range), then NRAND levels drawn by $urandom from a fixed seed. VIN moves for
// the next conversion at a seeded time between SAMPLE rising and SELIN rising (the README's
// window), both ends of it included.
//
// A code is checked twice:
// - against the ideal transfer, code c for VIN = 0.35 V + [c - 0.25, c + 0.75) LSB: a level
//   within the guard band of an edge may read either of the two codes that meet there. The band
//   is 0.02 LSB with ideal thresholds. With threshold errors under VR/4 every residue stays
//   within VCM +- VR, and a code moves only where the seventh residue lies above 0.75 VR or
//   between D8's lower threshold and its ideal place; both put the level within 0.25 LSB of an
//   edge, so the band is 0.25 LSB when any threshold is moved;
// - exactly, against the conversion worked out here from the same thresholds (eight 1.5-bit
//   stages and the sequencer's sum and shift from architecture.md), so that the levels in the
//   band are judged too; a level within 1 nV of a decision threshold of that working is skipped.
`timescale 1ns / 1ps

module seq_bench;

  localparam real TCLK  = 125.0;        // fast range, 8 MHz
  localparam real VCM   = 0.6;
  localparam real VREFN = 0.35;
  localparam real VR    = 0.25;
  localparam real VX    = 0.7875;
  localparam real LSB   = 0.5 / 256.0;
  localparam real OFS   = 0.060;        // threshold offset, just under VR/4
  localparam int  NSET  = 7;
  localparam int  NRAND = 60;           // random levels a setting, 420 in all
  localparam int  NSHOW = 40;           // failure messages printed

  logic clk = 1'b0, rst_n = 1'b0;
  real  vin = VREFN;
  logic ph, selin, rest, valid, sample;
  logic [7:0] code;

  adc_model dut (.clk, .rst_n, .vin, .ph, .selin, .rest, .valid, .sample, .code);

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;
  int nshown = 0;

  function automatic void fail(input string what);
    failures++;
    if (nshown < NSHOW) begin
      $display("FAIL at %0.1f ns: %s", $realtime, what);
      nshown++;
    end
  endfunction

  // ------------------------------------------------------------ settings: threshold offsets in V
  // {A upper, A lower, B upper, B lower}
  real ofs[NSET][4] = '{
    '{0.0, 0.0, 0.0, 0.0},
    '{OFS, OFS, OFS, OFS},
    '{-OFS, -OFS, -OFS, -OFS},
    '{OFS, OFS, -OFS, -OFS},
    '{-OFS, -OFS, OFS, OFS},
    '{OFS, -OFS, OFS, -OFS},
    '{-OFS, OFS, -OFS, OFS}
  };
  string set_name[NSET] = '{"ideal thresholds", "all thresholds up", "all thresholds down",
                            "A up, B down", "A down, B up", "each pair spread apart",
                            "each pair pushed together"};
  int  setting = 0;
  real guard;                           // LSB either side of an ideal edge

  // ------------------------------------------------------------ expected codes
  // ideal transfer: c = floor((VIN - 0.35 V) / LSB + 0.25), clamped to 0..255
  function automatic int ideal_code(input real v);
    real c;
    c = $floor((v - VREFN) / LSB + 0.25);
    if (c < 0.0) return 0;
    if (c > 255.0) return 255;
    return int'(c);
  endfunction

  // distance in LSB from v to the nearest edge between two codes of the ideal transfer
  function automatic real edge_distance(input real v);
    real u, e;
    u = (v - VREFN) / LSB + 0.25;       // edges at integers 1..255
    if (u < 1.0) return 1.0 - u;
    if (u > 255.0) return u - 255.0;
    e = u - $floor(u);
    return (e < 0.5) ? e : 1.0 - e;
  endfunction

  // the conversion worked out from the thresholds: stage k (A for odd k, B for even k) decides
  // on its residue, CODE = clamp((256 + sum D_k 2^(8-k)) >> 1); tie = 1 when a residue lies within
  // 1 nV of a threshold
  task automatic work_out(input real v, input int s, output int c, output bit tie);
    real r, th, tl;
    int  d, sum;
    r = v;
    sum = 0;
    tie = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      th = VCM + VR / 4 + ofs[s][(k % 2 == 1) ? 0 : 2];
      tl = VCM - VR / 4 + ofs[s][(k % 2 == 1) ? 1 : 3];
      if ((r - th < 1e-9 && th - r < 1e-9) || (r - tl < 1e-9 && tl - r < 1e-9)) tie = 1'b1;
      d = (r > th) ? 1 : (r < tl) ? -1 : 0;
      sum += d * (1 << (8 - k));
      r = VCM + 2.0 * (r - VCM) - d * VR;
    end
    sum = (256 + sum) >>> 1;
    c = (sum < 0) ? 0 : (sum > 255) ? 255 : sum;
  endtask

  // ------------------------------------------------------------ code checks, one at each VALID
  real taken[$];                        // VIN of each conversion sampled and not yet read out
  int  n_read = 0;                      // codes read in this setting (its last level may be
                                        // read more than once before the next reset)
  int  n_codes = 0, n_band = 0, n_band_other = 0;

  always @(posedge clk) if (rst_n && valid === 1'b1) begin : read_code
    real v;
    int  c_ideal, c_work;
    bit  tie;
    #1;
    n_read++;
    n_codes++;
    if (taken.size() == 0) begin
      fail("VALID with no conversion sampled");
    end else begin
      v = taken.pop_front();
      c_ideal = ideal_code(v);
      work_out(v, setting, c_work, tie);
      if (edge_distance(v) < guard) begin
        n_band++;
        if (code != c_ideal) n_band_other++;
        if (!(code == c_ideal || (code == c_ideal - 1 && v - VREFN < (c_ideal - 0.25 + guard) * LSB)
              || (code == c_ideal + 1 && v - VREFN > (c_ideal + 0.75 - guard) * LSB)))
          fail($sformatf("%s: VIN %0.7f V read %0d, ideal %0d (in the %0.2f LSB band)",
                         set_name[setting], v, code, c_ideal, guard));
      end else if (code != c_ideal) begin
        fail($sformatf("%s: VIN %0.7f V read %0d, ideal %0d", set_name[setting], v, code, c_ideal));
      end
      if (!tie && code != c_work)
        fail($sformatf("%s: VIN %0.7f V read %0d, worked out %0d", set_name[setting], v, code,
                       c_work));
    end
  end

  // ------------------------------------------------------------ port timing against the README
  // Phase 1 starts on the rising edge on which REST falls; the bench counts phases itself.
  // Each half clock is checked in its middle: "a" is the half after the rising edge, "b" the half
  // after the falling edge.
  int  phase = 0;                       // 1..8, 0 while waiting
  bit  rest_fell = 1'b0;
  int  done = 0;                        // conversions whose phase 8 has ended since reset
  real t_rise = -1.0, t_fall = -1.0;

  always @(posedge clk) begin
    t_rise = $realtime;
    if (!rst_n) begin
      phase = 0;
      rest_fell = 1'b0;
      done = 0;
    end else if (phase != 0) begin
      if (phase == 8) done++;
      phase = phase % 8 + 1;
    end
  end
  always @(negedge clk) t_fall = $realtime;

  // REST's fall comes after this edge's block above (a flop's output), so phase 1 is counted here
  always @(negedge rest) if (rst_n) begin
    if ($realtime != t_rise) fail("REST fell off a rising edge");
    if (rest_fell) fail("REST fell twice without a reset");
    rest_fell = 1'b1;
    phase = 1;
  end

  function automatic void expect_bit(input logic got, input bit want, input string name,
                                     input string when);
    if (got !== want) fail($sformatf("%s is %b in %s, expected %b", name, got, when, want));
  endfunction

  always @(posedge clk) begin : mid_a
    string when;
    #(TCLK / 4);
    when = $sformatf("phase %0d, first half", phase);
    if (!rst_n) begin
      expect_bit(rest, 1'b1, "REST", "reset");
      expect_bit(valid, 1'b0, "VALID", "reset");
      expect_bit(sample, 1'b0, "SAMPLE", "reset");
    end else if (phase == 0) begin
      expect_bit(valid, 1'b0, "VALID", "the wait for phase 1");
      expect_bit(sample, 1'b0, "SAMPLE", "the wait for phase 1");
      expect_bit(ph, 1'b0, "PH", "the wait for phase 1");
      expect_bit(selin, 1'b1, "SELIN", "the wait for phase 1");
    end else begin
      expect_bit(rest, 1'b0, "REST", when);
      expect_bit(ph, phase % 2, "PH", when);
      expect_bit(selin, phase == 1 || phase == 2, "SELIN", when);
      expect_bit(sample, phase == 3, "SAMPLE", when);
      expect_bit(valid, phase == 2 && done > 0, "VALID", when);
    end
  end

  always @(negedge clk) begin : mid_b
    string when;
    #(TCLK / 4);
    when = $sformatf("phase %0d, second half", phase);
    if (rst_n && phase != 0) begin
      expect_bit(ph, phase % 2, "PH", when);
      expect_bit(selin, phase == 8 || phase == 1, "SELIN", when);
      expect_bit(sample, phase == 2, "SAMPLE", when);
      expect_bit(valid, phase == 2 && done > 0, "VALID", when);
    end
  end

  // edges: PH, VALID and CODE move on rising edges only, SELIN and SAMPLE on falling edges only;
  // CODE moves only where VALID rises
  always @(ph) if (rst_n && $realtime > 0 && $realtime != t_rise) fail("PH moved off a rising edge");
  always @(valid) if (rst_n && $realtime > 0 && $realtime != t_rise)
    fail("VALID moved off a rising edge");
  always @(selin) if (rst_n && $realtime > 0 && $realtime != t_fall)
    fail("SELIN moved off a falling edge");
  always @(sample) if (rst_n && $realtime > 0 && $realtime != t_fall)
    fail("SAMPLE moved off a falling edge");
  always @(code) if (rst_n && $realtime > 0) begin
    #0.5;
    if (t_rise != $realtime - 0.5 || valid !== 1'b1)
      fail($sformatf("CODE moved to %0d without VALID rising", code));
  end

  // ------------------------------------------------------------ stimulus
  real levels[$];
  int unsigned seed = 20240607;         // the one seed of the bench's $urandom draws
  int  n_levels;

  // each conversion's VIN is the level present when SAMPLE rises: it was steady from SELIN
  // rising through A's sample, and moves only after SAMPLE rises
  always @(posedge sample) if (rst_n) taken.push_back(vin);

  // in LSB from the code's value: 0.004 and 0.04 LSB inside each edge, 0.02 LSB beyond the
  // 0.25 LSB band at each end, and the centre
  real ramp_f[7] = '{-0.246, -0.21, 0.02, 0.25, 0.48, 0.71, 0.746};

  task automatic make_levels(input int s);
    levels.delete();
    for (int k = 1; k <= 4; k++) levels.push_back(VREFN - (0.25 + 2.0 * k) * LSB);
    for (int c = 0; c < 256; c++)
      foreach (ramp_f[i]) levels.push_back(VREFN + (c + ramp_f[i]) * LSB);
    for (int k = 1; k <= 4; k++) levels.push_back(VREFN + (255.75 + 2.0 * k) * LSB);
    for (int n = 0; n < NRAND; n++)
      levels.push_back(0.34 + 0.52 * ($urandom(seed) % 1000000) / 1000000.0);
  endtask

  task automatic run_setting(input int s);
    real t_window;
    // reset between settings; the thresholds and the first level are set while in reset (the
    // first setting at time 0, before the halves see their first phase)
    if (s > 0) begin
      @(posedge clk);
      #(0.31 * TCLK);
    end
    rst_n = 1'b0;
    setting = s;
    guard = (ofs[s][0] == 0.0 && ofs[s][1] == 0.0 && ofs[s][2] == 0.0 && ofs[s][3] == 0.0)
            ? 0.02 : 0.25;
    dut.set_half(0, 2.0, VR, 0.0, VCM + VR / 4 + ofs[s][0], VCM - VR / 4 + ofs[s][1], 0.0, VX, VCM);
    dut.set_half(1, 2.0, VR, 0.0, VCM + VR / 4 + ofs[s][2], VCM - VR / 4 + ofs[s][3], 0.0, VX, VCM);
    make_levels(s);
    n_levels = levels.size();
    taken.delete();
    n_read = 0;
    vin = levels[0];
    repeat (3) @(posedge clk);
    #(0.43 * TCLK);
    rst_n = 1'b1;
    // VIN for conversion i + 1 moves between SAMPLE rising (A's sample of conversion i frozen and
    // D1 latched) and SELIN rising in mid phase 8, six clocks later; every 16th at each end
    for (int i = 0; i + 1 < n_levels; i++) begin
      @(posedge sample);
      case (i % 16)
        0:       t_window = 0.1;
        8:       t_window = 6.0 * TCLK - 0.1;
        default: t_window = 0.1 + (6.0 * TCLK - 0.2) * ($urandom(seed) % 10000) / 10000.0;
      endcase
      #(t_window);
      vin = levels[i + 1];
    end
    wait (n_read >= n_levels);
    $display("%s: %0d levels, %0d codes read, %0d within %0.2f LSB of an edge (%0d read %s)",
             set_name[s], n_levels, n_read, n_band, guard, n_band_other,
             "the neighbouring code");
    n_band = 0;
    n_band_other = 0;
  endtask

  initial begin
    for (int s = 0; s < NSET; s++) run_setting(s);
    $display("codes read: %0d", n_codes);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung conversion ends the run with a failure instead of never
  initial begin
    #(40.0e6);
    fail("time-out at 40 ms");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
