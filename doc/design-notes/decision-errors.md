# Decision errors

Stages 2 to 8 have no redundancy, so every boundary that stage j sets moves with its comparator's offset c and with the own offsets of its two amplifiers, each referred to M at the stage input. H's error shows on the side where the stage decides 1 and L's on the other (architecture, section Budgets). The comparator strobes when M has reached a fraction f_s of the value that the stage samples, so its offset counts as c / f_s.

## First estimate at tt

The table combines figures from separate runs at tt on the schematic, not one clocked-chain mismatch run:

- c: 2.96 mV sigma at M, 30 samples (`signoff sim benches/timing.toml comparator_offset --corner tt --samples 30 -j 2`, comparator note).
- f_s: 0.84 at tt, measured on pair_s34 with the stage-3 load at the strobe (`make sweep-clockgen`, clockgen note). Stages 5 to 8 follow a pair with a lighter load (time constant about 1.8 ns), so f_s is taken as 1 there.
- The amplifiers' own offsets: 12 samples at tt at the amplifier input (`signoff sim benches/pairs.toml pair_dc_s1 pair_dc_s2 pair_dc_s34 pair_dc_s57 --corner tt --samples 12 -j 2`, residue-pair note), divided by the stage's alpha (0.804 in stage 2 and 0.776 in stage 5 with their trims, `make trim-offset`; 0.795 in stages 3 and 4 and 0.80 in stages 6 and 7, from the trim benches and `make crossings`).
- The residual after trim: a uniform error of one step, step / sqrt(12), with the steps of `make trim-offset` at tt referred to the stage input.

| Boundary (stage) | Allowed sigma (mV) | c / f_s (mV) | H own (mV) | L own (mV) | Worse side, untrimmed (mV) | Trim step at M (mV) | After trim (mV) | Worse side, 3 sigma, at the amplifier input (mV) | Trim range at the amplifier input (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.46 | 3.52 | 2.00 | 2.77 | 4.48 | 1.27 | 0.37 | 10.8 | -16.34 to +15.32 |
| 3 | 0.9 | 3.52 | 2.26 | 3.33 | 4.85 | 1.52 | 0.44 | 11.6 | -19.37 to +18.16 |
| 4 | 1.8 | 3.52 | 2.26 | 3.33 | 4.85 | 1.52 | 0.44 | 11.6 | -19.37 to +18.16 |
| 5 | 3.7 | 2.96 | 3.44 | 5.00 | 5.81 | 3.15 | 0.91 | 13.5 | -19.55 to +17.11 |
| 6 | 7.3 | 2.96 | 3.34 | 4.85 | 5.68 | untrimmed | 5.68 | | |
| 7 | 15 | 2.96 | 3.34 | 4.85 | 5.68 | untrimmed | 5.68 | | |
| 8 | 29 | 2.96 | | | 2.96 | untrimmed | 2.96 | | |

Stages 2 to 5 meet their allowance after trim at tt, with the residual of one step and no drift, stage 2 with 0.37 mV of its 0.46 mV taken by that residual. Untrimmed, stage 5 misses it (5.8 mV against 3.7 mV), so it now has the 4-bit trims that the architecture holds in reserve. Stage 6 meets it with 1.6 mV to spare. The resized stage-2 trims cover three sigma of the worse side at every corner (+13.35 mV at ff_hot, trims note).

Not yet in the table: the drift of c / f_s and of the own offsets from 27 C, where the codes are found, to each corner; each stage's own f_s behind its own previous pair; and the spread at ss_cold and ff_hot. The clocked-chain bench (`python3 -m parzel chain --stage N`, benches/chain.toml) prints f_s, c / f_s at 27 C and at the corner, and the drift, for each stage behind the pair that drives it, and its full mismatch runs (30 samples at tt, 10 at ss_cold and ff_hot) have not been run.

## Clocked chain at tt, ten samples

Stages 2, 3 and 4 ran at tt with ten samples each (`signoff sim benches/chain.toml chain_s2 chain_s3 chain_s4 --corner tt --samples 10 -j 3`, schematic, with the resized stage-2 trim cell, the strobe-timed deadline and a 1 kohm load on the bench's position node). The threshold is read in terms of M as sampled at the next stage's sampling edge, so it is c / f_s with the stage's real interpolator, strobe and previous pair.

| Stage | Samples that finished | c / f_s, mean (mV) | c / f_s, sigma (mV) | f_s at the probe |
|---|---|---|---|---|
| 2 | 9 | +0.33 | 3.79 | 1.01 to 1.04 |
| 3 | 10 | +0.32 | 4.72 | 1.01 to 1.04 |
| 4 | 10 | +1.02 | 3.72 | 1.02 to 1.04 |

Stages 2 and 4 agree with the 3.52 mV of the table within the spread of ten samples, and stage 3 is a third higher, which the trim ranges of stages 3 and 4 cover (trims note) but which the table's stage-3 row does not yet carry. f_s comes out above 1 because the select takes M down after the strobe (design review R4), so the comparator sees a little more than the sample. An earlier run of the same command without the load on the position node gave thresholds up to 9.7 mV apart for one die between two runs at the same supply and temperature, and is not used.

In stage-2 sample 7 the staircase decided 0 below -4 mV, 1 from -3.3 to +3.1 mV and 0 again from +3.8 mV, which no single threshold explains, and the bench stopped. It did so in both runs. The pair_trim bench showed the same kind of staircase on two of ten dies at ss_cold (trims note). The cause is not found, and it is listed.
