# real-number model: compiled with the sequencer RTL in Icarus and linted with Verilator; its runner
# (tools/model.py) and tests (tests/test_model.py) compile their own copy in a work folder
MODEL_SV := model/half.sv model/adc_model.sv

TESTS += test-model

.PHONY: test-model
test-model: build/sim/model_tb.vvp
	verilator --lint-only -Wall -Wno-DECLFILENAME model/half.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module adc_model $(MODEL_SV) rtl/sequencer.sv

build/sim/model_tb.vvp: model/tb.sv $(MODEL_SV) rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s model_tb -o $@ $^
