# crossings: each block's shortest bench, the stress, residue and convert benches at the crossings of
# mk/crossings.toml, outside CI; tools/crossings.py writes doc/crossings.md from the runs, misses too
CROSSINGS := ss_bcs_cold ff_wcs_low_hot ff_wcs_cold
CROSSING_BENCHES := clkgen comparator switch bias startup loop stress residue convert

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim mk/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	python3 tools/crossings.py $(CROSSINGS:%=build/crossings/%) > doc/crossings.md
