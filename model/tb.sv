// Testbench of the converter model: one conversion a level of +levels, one code a line in +codes.
`timescale 1ns / 1ps

module model_tb;

  localparam real TCLK  = 125.0;  // ns, fast range
  localparam int  RESET = 4;      // clocks with RST_N low at the start

  logic clk = 1'b0;
  logic rst_n;
  real  vin;
  logic ph, selin, rest, valid, sample;
  logic [7:0] code;

  adc_model dut (.*);

  always #(TCLK / 2) clk = ~clk;

  real levels[$];
  int  n_applied = 0;
  int  n_codes = 0;
  int  codes_fd;

  // PARAMETERS
  // every value must be on the command line; a missing one stops the run
  function automatic real param(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_tb: parameter +%s= is missing", name);
    if (value != value) $fatal(1, "model_tb: parameter +%s= is not a number", name);
    return value;
  endfunction

  function automatic string path(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value)) $fatal(1, "model_tb: +%s= is missing", name);
    return value;
  endfunction

  task automatic set_half(input int which, input string prefix, input real vcm);
    dut.set_half(which, param({prefix, ".gain"}), param({prefix, ".dac"}), param({prefix, ".offset"}),
                 param({prefix, ".vthh"}), param({prefix, ".vthl"}), param({prefix, ".settle"}),
                 param({prefix, ".vx"}), vcm);
  endtask

  task automatic read_levels(input string name);
    int  fd, line;
    real value;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", name);
    line = 0;
    while ($fscanf(fd, "%f", value) == 1) begin
      levels.push_back(value);
      line++;
    end
    if (!$feof(fd)) $fatal(1, "model_tb: %s: level %0d is not a number", name, line + 1);
    $fclose(fd);
    if (levels.size() == 0) $fatal(1, "model_tb: %s holds no level", name);
  endtask

  // RUN
  initial begin
    real vcm;
    vcm = param("vcm");
    set_half(0, "a", vcm);
    set_half(1, "b", vcm);
    read_levels(path("levels"));
    codes_fd = $fopen(path("codes"), "w");
    if (codes_fd == 0) $fatal(1, "model_tb: cannot write the codes file");

    vin = levels[0];
    n_applied = 1;
    rst_n = 1'b0;
    repeat (RESET) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // every conversion takes 8 clocks; reset and the first VALID take 4 more
    #((levels.size() + 4) * 8 * TCLK);
    $fatal(1, "model_tb: %0d codes after %0d levels, no VALID since", n_codes, levels.size());
  end

  // VIN moves on SAMPLE's rising edge, which follows A's first decision of the conversion
  always @(posedge sample)
    if (n_applied < levels.size()) begin
      vin = levels[n_applied];
      n_applied++;
    end

  // CODE is read half a clock after the edge that raises VALID
  always @(negedge clk) if (valid === 1'b1) begin
    if ($isunknown(code)) $fatal(1, "model_tb: conversion %0d gave an unknown code", n_codes);
    $fdisplay(codes_fd, "%0d", code);
    n_codes++;
    if (n_codes == levels.size()) begin
      $fclose(codes_fd);
      $display("model_tb: %0d conversions", n_codes);
      $finish;
    end
  end

endmodule
