# layout: the half drawn by Magic Tcl scripts, one a leaf and layout/half.tcl joining them; the
# reference netlist for LVS is the half's schematic (build/spice/half.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LEAVES := opamp halfbias mdac comparator

BUILT += build/layout/half.done build/spice/half_extracted.spice

build/layout/half.done: $(LAYOUT_LEAVES:%=build/layout/%.done)

# the netlist that signoff/adc.toml simulates in both halves: signoff's extraction of the drawn half
# with each device's fingers merged back into one (tools/merge_fingers.py); signoff run matches
# this netlist against the schematic as the project's own extraction
build/spice/half_extracted.spice: build/layout/half.done build/spice/half.spice tools/merge_fingers.py
	signoff extract signoff/half.toml half
	python3 tools/merge_fingers.py build/extracted/half.spice $@

# a leaf's folder starts empty: Magic would otherwise load a stale device cell of the same name
build/layout/%.done: layout/%.tcl layout/devices.tcl
	rm -rf build/layout/$*
	@mkdir -p $(@D)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -f build/layout/$*/$*.mag
	touch $@

# the layout plot of the datasheet is drawn with the other plots: make plots (mk/plots.mk)
