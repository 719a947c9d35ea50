MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := lift_geomean lift_output lift_biquad
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

# Magic reads a cell from its working folder before it generates one, so the folder starts empty
$(LAYOUT_GDS) &: $(LAYOUT_SCRIPTS) layout/fix_gds.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lift_biquad.tcl) > magic.log 2>&1
	@for cell in $(LAYOUT_CELLS); do test -f build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds, see build/layout/magic.log"; exit 1; }; done
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/fix_gds.py build/layout/$$cell.gds build/layout/$$cell.gds || exit 1; done

# The leaf netlists carry estimated wire loads (Cw_ and cw_), which are ideal capacitors that
# LVS refuses. They are left out here because the extraction replaces them.
build/netlist/lift_biquad.spice: build/netlist/lift_geomean.spice build/netlist/lift_output.spice spice/lift_biquad.spice
	@mkdir -p $(@D)
	cat $^ | grep -vi '^cw_' > $@

doc/lift_biquad_layout.png: build/layout/lift_biquad.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
