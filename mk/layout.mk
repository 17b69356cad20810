# Drawn stage 2

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := interpolator comparator sample_select offset_trim_s2 pair_s2

BENCH_CELLS := clockgen bias ladder

.PHONY: layout layout-schematic layout-picture

layout: build/layout/stage_trim.gds layout-schematic build/layout/stage_bench_cells.spice

# Magic draws the stage in batch and writes its GDS
build/layout/stage_trim.gds: layout/stage_trim.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/stage_trim.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep "^layout:" build/layout/magic.log
	@test -s $@ || { echo "magic wrote no GDS"; exit 1; }

# LVS schematic: the leaf netlists as subcircuits without their estimated wire loads, then the stage
layout-schematic: build/layout/stage_trim.spice

build/layout/stage_trim.spice: $(LAYOUT_CELLS:%=build/xschem/%.spice) spice/stage_trim.sp
	@mkdir -p build/layout
	@echo "* Stage 2 for LVS" > $@
	@for cell in $(LAYOUT_CELLS); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^CW[0-9]/d' \
	    build/xschem/$$cell.spice >> $@; \
	done
	@cat spice/stage_trim.sp >> $@
	@grep -c "^\.subckt" $@ | grep -qx 6 || { echo "stage_trim.spice: expected 6 subcircuits"; exit 1; }
	@echo "layout-schematic: wrote $@"

# Clock generator, bias and ladder schematics around the drawn stage in its testbench, as subcircuits
# with their estimated wire loads, because these cells have no layout
build/layout/stage_bench_cells.spice: $(BENCH_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/layout
	@echo "* Schematic cells of the stage testbench" > $@
	@for cell in $(BENCH_CELLS); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice >> $@; \
	done
	@grep -c "^\.subckt" $@ | grep -qx 3 || { echo "stage_bench_cells.spice: expected 3 subcircuits"; exit 1; }
	@echo "layout: wrote $@"

# Picture of the drawn stage for the design note
layout-picture: build/layout/stage_trim.gds
	$(PYTHON_EXE) tools/layout_picture.py build/layout/stage_trim.gds doc/stage_trim_layout.png
