# the datasheet's plots, outside all, test and CI (matplotlib is needed, and only here):
#   make plots RUN=build/signoff/adc       from the runs of make check
#   make plots RUN="build/signoff/adc.sim.convert build/signoff/adc.sim.loop ..."   from signoff sim runs
# tools/plots.py writes doc/plots/*.png, each captioned with its generator and its run folders; the
# layout is drawn from the GDS that signoff extract writes for build/spice/half_extracted.spice
RUN ?= build/signoff/adc

.PHONY: plots
plots: build/spice/half_extracted.spice
	python3 tools/plots.py $(RUN) doc/plots
