# Whole converter

CORNER ?= tt
CONVERTER_NETLISTS := $(NETLISTS) build/rtl/align_correct_cosim

.PHONY: convert pair-trim ramp select-memory stage12-settling planted-offset-trim speed-ratio chain-offset trim-pins

# Convert 16 DC levels at one corner and list the codes
convert: $(CONVERTER_NETLISTS)
	signoff sim signoff/parzel.toml convert --corner $(CORNER)
	$(PYTHON) -m parzel convert --table build/signoff/parzel.sim.convert/spec/convert/$(CORNER)/convert.txt

# Stage-2 trim search and pair figures, on the row's mismatch samples
pair-trim: $(NETLISTS)
	signoff sim benches/converter.toml pair_trim --corner $(CORNER) -j 2

# Trim search of stages 1 to 4 and the 128-sample ramp, both on the whole converter of each sample
ramp: $(CONVERTER_NETLISTS)
	signoff sim benches/converter.toml ramp --corner $(CORNER)

# Stage 2: the same input after opposite decisions, at one corner
select-memory: $(NETLISTS)
	signoff sim benches/converter.toml select_memory --corner $(CORNER)

# Stages 1 and 2 at ss_cold with both gain trims at either end code
stage12-settling: $(NETLISTS)
	signoff sim benches/converter.toml stage12_settling --corner ss_cold

# Stage 2 with offsets planted either way round, trimmed at 27 C and 1.8 V, measured at the extreme corners
planted-offset-trim: $(NETLISTS)
	signoff sim benches/converter.toml pair_trim_planted_high pair_trim_planted_low --corner ss_cold,ff_hot -j 2

# Convert deck of the first transistor cut and of this tree at tt, started together
SPEED_BASE ?= d1cfe6a
SPEED_DIR := build/speed
speed-ratio: $(CONVERTER_NETLISTS)
	rm -rf $(SPEED_DIR) && git worktree prune
	git worktree add --force --detach $(SPEED_DIR)/base $(SPEED_BASE)
	$(MAKE) -C $(SPEED_DIR)/base netlist rtl
	(cd $(SPEED_DIR)/base && signoff sim signoff/parzel.toml convert --corner tt > ../base.log 2>&1) & \
	signoff sim signoff/parzel.toml convert --corner tt > $(SPEED_DIR)/new.log 2>&1; \
	wait
	$(PYTHON) -m parzel speed-ratio $(SPEED_DIR)/base/build/signoff/parzel.sim.convert/spec/convert/tt/run.log \
	  build/signoff/parzel.sim.convert/spec/convert/tt/run.log

# Each stage's comparator behind the pair that drives it, with mismatch: 30 samples at tt, 10 at the extremes
CHAIN_BENCHES := chain_s2 chain_s3 chain_s4 chain_s5 chain_s6 chain_s7 chain_s8
chain-offset: $(NETLISTS)
	signoff sim benches/chain.toml $(CHAIN_BENCHES) --corner tt --samples 30 -j 2 --out build/signoff/chain_tt
	signoff sim benches/chain.toml $(CHAIN_BENCHES) --corner ss_cold,ff_hot --samples 10 -j 2 --out build/signoff/chain_corners

# Stage-2 codes through the pins against the block-level search at tt. signoff takes no single sample, so
# samples 1 and 2 run one after the other, each on two ngspice processes.
trim-pins: $(CONVERTER_NETLISTS)
	signoff sim benches/converter.toml trim_pins --corner tt --samples 2 -j 1 --out build/signoff/trim_pins
