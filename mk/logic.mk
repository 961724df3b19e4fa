# sequencer logic sign-off: the benches of rows logic_bench, logic_reset and logic_* (seq_flow).
# Each prints its figures; outside signoff they build in build/seq_bench, build/seq_reset and
# build/seqflow. signoff runs the same commands (signoff/adc.toml) in its own run folders.
.PHONY: seq-bench seq-reset seq-flow

seq-bench:
	python3 tools/seqbench.py bench

seq-reset:
	python3 tools/seqbench.py reset

# the kit's stock ORFS flow ($FLOW_HOME) on two threads, then the timing of each corner
seq-flow:
	python3 tools/seqflow.py
