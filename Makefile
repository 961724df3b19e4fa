# souffle-cyclic build: netlists of the xschem leaves, the co-simulation library, tests and sign-off
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

# each block area adds its leaves, built files and tests in mk/*.mk
LEAVES := ladder half
BUILT :=
TESTS :=
include $(sort $(wildcard mk/*.mk))

NETLISTS := $(LEAVES:%=build/spice/%.spice)
STIMULI := $(addprefix build/benches/,staircase.spice edges.spice residue.spice ready.spice power.spice)

.PHONY: all netlists test check clean convert-tt
.DELETE_ON_ERROR:

all: netlists $(STIMULI) $(BUILT)

netlists: $(NETLISTS)

# xschem comments out the top .subckt; it is put back so that plain decks can include the file
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt ' $@

build/benches/%.spice: tools/stimulus.py
	@mkdir -p $(@D)
	python3 tools/stimulus.py $* $@

test: test-tools $(TESTS)

.PHONY: test-tools
test-tools:
	python3 -m unittest discover -s tests -p 'test_*.py'

# every configuration in signoff/, whole; the pending list and the run time of each bench are printed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  python3 tools/runtimes.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep . || true; \
	exit $$status

# the main job: the 32-step staircase through the whole converter at typical, fast range
convert-tt: all
	signoff sim signoff/adc.toml convert --corner tt --at fast=1
	@cat build/signoff/adc.sim.convert/spec/convert/tt_fast_1*/command.log

clean:
	rm -rf build
