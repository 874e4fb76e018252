# LAYOUT OF THE AMPLIFIER CHAIN AND THE SLICER
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LVS_CELLS := ctle limiter offset_injector
LAYOUT_CELLS := amp_chain strongarm

.PHONY: layout test-merge

layout: build/extracted/amp_chain_merged.spice build/extracted/strongarm_merged.spice $(VENV_STAMP)
	$(PY) scripts/plot_layout.py build/layout/amp_chain.gds doc/amp_chain_layout.png
	$(PY) scripts/plot_layout.py build/layout/strongarm.gds doc/strongarm_layout.png

# Magic stays at its prompt after an error in the script, so the GDS is removed first and its
# absence is the failure. Each script writes only its own GDS and log.
$(LAYOUT_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	rm -f $@ build/layout/$*.log
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@if grep -m1 -i '^error' build/layout/$*.log; then rm -f $@; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

# The LVS schematic leaves out the wire-load capacitors, whose place the extracted wiring takes.
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -m1 '^C' $@ || { echo "$@ keeps an ideal capacitor"; exit 1; }

build/lvs/amp_chain.spice: $(LVS_CELLS:%=build/lvs/%.spice) spice/amp_chain.spice
	cat $^ > $@

# EXTRACTED NETLISTS
$(LAYOUT_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds build/lvs/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# Magic's fingers merged into counted devices, which the lane simulates in less time
$(LAYOUT_CELLS:%=build/extracted/%_merged.spice): build/extracted/%_merged.spice: build/extracted/%.spice scripts/merge_extracted.tcl
	tclsh scripts/merge_extracted.tcl $< $@

test-merge:
	tclsh tests/extracted/test_merge.tcl build/tests/extracted
