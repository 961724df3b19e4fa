# Constraints of the sequencer (rtl/sequencer.sv): 8 MHz, both clock edges used.
# PH, the code and VALID change on the rising edge; the decisions, SELIN and SAMPLE are taken on
# the falling edge, so rising-to-falling paths have half a period (62.5 ns).
current_design sequencer

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the clock and every input come through kit buffers (the interface cells of the macro)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {dpa dna dpb dnb rst_n}]

# Decisions: half A's or B's latch is set after PH moves on a rising edge, through clk to PH,
# PH's buffer, clkgen (non-overlap 1 to 4 ns), the comparator (at most 1.5 ns, row
# comparator_decision) and the buffer back: 20 ns allowed for that chain, read at the falling
# edge 62.5 ns after the rising one. A latch clears no earlier than the next rising edge, which
# starts its half's sampling phase, so -min is 0.
set_input_delay -clock clk -max 20.0 [get_ports {dpa dna dpb dnb}]
set_input_delay -clock clk -min 0.0 [get_ports {dpa dna dpb dnb}]

# Reset: from the chip's reset logic on the same clock; 20 ns after a rising edge at the latest.
# It clears the two-flop synchroniser at once, and the recovery and removal checks of those two
# flops are timed with this window.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Outputs: PH, SELIN and REST go to clkgen and the halves, CODE, VALID and SAMPLE to the column
# readout, each through a kit buffer (sg13g2_buf_2, 2.6 fF) and some wire: 10 fF a pin. The
# receiver wants them 20 ns before the next rising edge; no hold requirement beyond 0.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on every cell and net delay, late paths slower and early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05
