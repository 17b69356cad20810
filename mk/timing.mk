# Clock generator and comparator

TIMING_CONFIG := benches/timing.toml
TIMING_CORNERS := tt,ss_cold,ff_hot
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh
CLOCKGEN_NETLISTS := build/xschem/clockgen.spice build/xschem/bias.spice build/xschem/pair_s34.spice

.PHONY: sweep-clockgen crossings-clockgen bench-comparator comparator-offset timing

# Two corners run at once, one ngspice thread each
sweep-clockgen: $(CLOCKGEN_NETLISTS)
	@echo "timing: clockgen_timing at $(TIMING_CORNERS)"
	signoff sim $(TIMING_CONFIG) clockgen_timing --corner $(TIMING_CORNERS) -j 2

crossings-clockgen: $(CLOCKGEN_NETLISTS)
	@echo "timing: clockgen_timing at $(CROSSINGS)"
	signoff sim $(CROSSINGS_CONFIG) clockgen_timing --corner $(CROSSINGS) -j 2

bench-comparator: build/xschem/clockgen.spice build/xschem/interpolator.spice build/xschem/comparator.spice
	@echo "timing: comparator at $(TIMING_CORNERS)"
	signoff sim $(TIMING_CONFIG) comparator --corner $(TIMING_CORNERS) -j 2

# Five fixed-seed mismatch samples a corner, behind the interpolator and alone
comparator-offset: build/xschem/interpolator.spice build/xschem/comparator.spice
	@echo "timing: comparator_offset at $(TIMING_CORNERS), 5 samples"
	signoff sim $(TIMING_CONFIG) comparator_offset --corner $(TIMING_CORNERS) --samples 5 -j 2
	@echo "timing: comparator_alone at $(TIMING_CORNERS), 5 samples"
	signoff sim $(TIMING_CONFIG) comparator_alone --corner $(TIMING_CORNERS) --samples 5 -j 2

timing: sweep-clockgen bench-comparator comparator-offset
