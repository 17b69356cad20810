# Offset trims

TRIMS_CONFIG := benches/trims.toml
TRIMS_CELLS := bias ladder pair_s1 pair_s2 pair_s34 pair_s57 sample_dac sample_select sample_select_small \
  offset_trim_s1 offset_trim_s2 offset_trim_s34 offset_trim_s5
TRIMS_NETLISTS := $(TRIMS_CELLS:%=build/xschem/%.spice)
TRIMS_CORNERS := tt ss_cold ff_hot
TRIMS_SIM := signoff sim $(TRIMS_CONFIG) -j 2

.PHONY: trim-offset

# Offset-trim step, its signal dependence and alpha with the trims in place
trim-offset: $(TRIMS_NETLISTS)
	@for corner in $(TRIMS_CORNERS); do \
	  echo "trim-offset: $$corner"; \
	  $(TRIMS_SIM) trim_offset_s1 trim_offset_s2 trim_offset_s34 trim_offset_s5 --corner $$corner || exit 1; \
	done
