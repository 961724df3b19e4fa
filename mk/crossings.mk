# crossings: each block's shortest bench, the stress, residue and convert benches at the crossings of
# mk/crossings.toml, outside CI; tools/crossings.py writes doc/crossings.md from the runs, misses too.
# Each crossing runs in two parts, the block benches (folder build/crossings/CORNER) and the whole
# converter's transient benches (build/crossings/CORNER_converter), one core each, so that either
# part can be run again alone after a change that bears on it alone.
CROSSINGS := ss_bcs_cold ff_wcs_low_hot ff_wcs_cold
CROSSING_BLOCKS := clkgen comparator switch bias startup loop residue
CROSSING_CONVERTER := stress convert
CROSSING_DIRS := $(foreach c,$(CROSSINGS),build/crossings/$(c) build/crossings/$(c)_converter)

.PHONY: crossings crossings-blocks crossings-converter crossings-doc
crossings: all
	$(MAKE) crossings-blocks crossings-converter
	$(MAKE) crossings-doc

crossings-blocks crossings-converter: crossings-%:
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  out=build/crossings/$${corner}$(if $(filter converter,$*),_converter); \
	  signoff sim mk/crossings.toml $(if $(filter converter,$*),$(CROSSING_CONVERTER),$(CROSSING_BLOCKS)) \
	    --corner $$corner --samples 0 -j 1 --out $$out > $$out.log 2>&1 & \
	done; wait

crossings-doc:
	python3 tools/crossings.py $(CROSSING_DIRS) > doc/crossings.md
