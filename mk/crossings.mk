# Crossings of every block

CROSSINGS_SIM := signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2
CROSSINGS_CELLS := clockgen bias ladder pair_s1 pair_s2 pair_s34 pair_s57 flash sample_dac sample_select sample_select_small interpolator comparator

CROSSINGS_BIAS := bias_op
CROSSINGS_PAIRS := pair_dc_s1 pair_dc_s2 pair_dc_s34 pair_dc_s57
CROSSINGS_GAIN_TRIM := pair_gain_trim_s1 pair_gain_trim_s2
CROSSINGS_SWITCHES := switch_ron
CROSSINGS_FLASH := flash_threshold
CROSSINGS_SAMPLE_DAC := sample_dac_residue
CROSSINGS_SAMPLE_SELECT := sample_select_residue sample_select_small_residue
CROSSINGS_COMPARATOR := comparator_alone comparator
CROSSINGS_BENCHES := clockgen_timing $(CROSSINGS_BIAS) $(CROSSINGS_PAIRS) $(CROSSINGS_GAIN_TRIM) \
  $(CROSSINGS_SWITCHES) $(CROSSINGS_FLASH) $(CROSSINGS_SAMPLE_DAC) $(CROSSINGS_SAMPLE_SELECT) \
  $(CROSSINGS_COMPARATOR)

.PHONY: crossings crossings-bias crossings-pairs crossings-gain-trim crossings-switches \
  crossings-flash crossings-sample-dac crossings-sample-select crossings-comparator

# One signoff call, so that make -j never runs more than two simulations
crossings: $(CROSSINGS_CELLS:%=build/xschem/%.spice)
	@echo "crossings: every block at ss_cold_1v98, ff_hot_1v62, ss_rclow and ff_rchigh"
	$(CROSSINGS_SIM) $(CROSSINGS_BENCHES)

# Tail currents, VTOP and the ladder levels
crossings-bias: build/xschem/bias.spice build/xschem/ladder.spice build/xschem/pair_s1.spice \
  build/xschem/pair_s2.spice build/xschem/pair_s34.spice build/xschem/pair_s57.spice
	@echo "crossings: $(CROSSINGS_BIAS)"
	$(CROSSINGS_SIM) $(CROSSINGS_BIAS)

# DC sweep of every residue pair
crossings-pairs: build/xschem/bias.spice build/xschem/pair_s1.spice build/xschem/pair_s2.spice \
  build/xschem/pair_s34.spice build/xschem/pair_s57.spice
	@echo "crossings: $(CROSSINGS_PAIRS)"
	$(CROSSINGS_SIM) $(CROSSINGS_PAIRS)

# Gain ratio over the trim codes of pair_s1 and pair_s2
crossings-gain-trim: build/xschem/bias.spice build/xschem/pair_s1.spice build/xschem/pair_s2.spice
	@echo "crossings: $(CROSSINGS_GAIN_TRIM)"
	$(CROSSINGS_SIM) $(CROSSINGS_GAIN_TRIM)

# Transmission-gate on-resistance
crossings-switches:
	@echo "crossings: $(CROSSINGS_SWITCHES)"
	$(CROSSINGS_SIM) $(CROSSINGS_SWITCHES)

# Flash thresholds
crossings-flash: build/xschem/flash.spice
	@echo "crossings: $(CROSSINGS_FLASH)"
	$(CROSSINGS_SIM) $(CROSSINGS_FLASH)

# Stage-1 hold and DAC
crossings-sample-dac: build/xschem/sample_dac.spice
	@echo "crossings: $(CROSSINGS_SAMPLE_DAC)"
	$(CROSSINGS_SIM) $(CROSSINGS_SAMPLE_DAC)

# Select arrays of stages 2 to 7
crossings-sample-select: build/xschem/sample_select.spice build/xschem/sample_select_small.spice
	@echo "crossings: $(CROSSINGS_SAMPLE_SELECT)"
	$(CROSSINGS_SIM) $(CROSSINGS_SAMPLE_SELECT)

# Comparator alone, then behind the interpolator with clockgen's strobes
crossings-comparator: build/xschem/clockgen.spice build/xschem/interpolator.spice build/xschem/comparator.spice
	@echo "crossings: $(CROSSINGS_COMPARATOR)"
	$(CROSSINGS_SIM) $(CROSSINGS_COMPARATOR)
