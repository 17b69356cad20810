# Residue pairs, trims, bias and ladder

PAIRS_CONFIG := benches/pairs.toml
PAIRS_CELLS := bias ladder pair_s1 pair_s2 pair_s34 pair_s57 offset_trim_s1 offset_trim_s2
PAIRS_NETLISTS := $(PAIRS_CELLS:%=build/xschem/%.spice)
PAIRS_CORNERS := tt ss_cold ff_hot
PAIRS_SIM := signoff sim $(PAIRS_CONFIG) -j 2

.PHONY: pairs sweep-pairs pairs-dc pair-gain-trim pair-step bias-op

pairs: sweep-pairs pairs-dc pair-gain-trim pair-step bias-op

# DC sweep of the stage-1 and stage-2 pairs, then the fast corner at low supply
sweep-pairs: $(PAIRS_NETLISTS)
	@for corner in $(PAIRS_CORNERS); do \
	  echo "sweep-pairs: $$corner"; \
	  $(PAIRS_SIM) pair_dc_s1 pair_dc_s2 --corner $$corner || exit 1; \
	done
	@echo "sweep-pairs: ff_hot at vdd 1.62"
	$(PAIRS_SIM) pair_dc_s1 pair_dc_s2 --corner ff_hot --at vdd=1.62

# DC sweep of the untrimmed pairs
pairs-dc: $(PAIRS_NETLISTS)
	@for corner in $(PAIRS_CORNERS); do \
	  echo "pairs-dc: $$corner"; \
	  $(PAIRS_SIM) pair_dc_s34 pair_dc_s57 --corner $$corner || exit 1; \
	done

# Gain ratio at codes 0, 16 and 31
pair-gain-trim: $(PAIRS_NETLISTS)
	@for corner in $(PAIRS_CORNERS); do \
	  echo "pair-gain-trim: $$corner"; \
	  $(PAIRS_SIM) pair_gain_trim_s1 pair_gain_trim_s2 --corner $$corner || exit 1; \
	done

# Output time constants and settling with the next stage as load
pair-step: $(PAIRS_NETLISTS)
	@for corner in $(PAIRS_CORNERS); do \
	  echo "pair-step: $$corner"; \
	  $(PAIRS_SIM) pair_step_s1 pair_step_s2 pair_step_s34 pair_step_s57 --corner $$corner || exit 1; \
	done

# Tail currents, VTOP and the ladder levels
bias-op: $(PAIRS_NETLISTS)
	@for corner in $(PAIRS_CORNERS); do \
	  echo "bias-op: $$corner"; \
	  $(PAIRS_SIM) bias_op --corner $$corner || exit 1; \
	done
