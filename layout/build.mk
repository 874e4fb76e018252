# LAYOUT OF THE AMPLIFIER CHAIN
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LVS_CELLS := ctle limiter offset_injector

.PHONY: layout test-merge

layout: build/extracted/amp_chain_merged.spice $(VENV_STAMP)
	$(PY) scripts/plot_layout.py build/layout/amp_chain.gds doc/amp_chain_layout.png

# Magic stays at its prompt after an error in the script, so the GDS is removed first and its
# absence is the failure.
build/layout/amp_chain.gds: layout/amp_chain.tcl
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 < /dev/null
	@if grep -m1 -i '^error' build/layout.log; then rm -f $@; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@; see build/layout.log"; exit 1; }

# The LVS schematic leaves out the wire-load capacitors, whose place the extracted wiring takes.
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -m1 '^C' $@ || { echo "$@ keeps an ideal capacitor"; exit 1; }

build/lvs/amp_chain.spice: $(LVS_CELLS:%=build/lvs/%.spice) spice/amp_chain.spice
	cat $^ > $@

# EXTRACTED NETLIST
build/extracted/amp_chain.spice: build/layout/amp_chain.gds build/lvs/amp_chain.spice signoff/amp_chain.toml
	signoff extract signoff/amp_chain.toml amp_chain
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Magic's fingers merged into counted devices, which the lane simulates in less time
build/extracted/amp_chain_merged.spice: build/extracted/amp_chain.spice scripts/merge_extracted.tcl
	tclsh scripts/merge_extracted.tcl $< $@

test-merge:
	tclsh tests/extracted/test_merge.tcl build/tests/extracted
