# Decision errors

Stages 2 to 8 have no redundancy, so every boundary that stage j sets moves with its comparator's offset c and with the own offsets of its two amplifiers, each referred to M at the stage input. H's error shows on the side where the stage decides 1 and L's on the other (architecture, section Budgets). The comparator strobes when M has reached a fraction f_s of the value that the stage samples, so its offset counts as c / f_s.

## First estimate at tt

The table combines figures from separate runs at tt on the schematic, not one clocked-chain mismatch run:

- c: 2.96 mV sigma at M, 30 samples (`signoff sim benches/timing.toml comparator_offset --corner tt --samples 30 -j 2`, comparator note).
- f_s: 0.84 at tt, measured on pair_s34 with the stage-3 load at the strobe (`make sweep-clockgen`, clockgen note). Stages 5 to 8 follow a pair with a lighter load (time constant about 1.8 ns), so f_s is taken as 1 there.
- The amplifiers' own offsets: 12 samples at tt at the amplifier input (`signoff sim benches/pairs.toml pair_dc_s1 pair_dc_s2 pair_dc_s34 pair_dc_s57 --corner tt --samples 12 -j 2`, residue-pair note), divided by the stage's alpha (0.82 in stage 2, 0.795 in stages 3 and 4, 0.80 in stages 5 to 7, from the trim benches and `make crossings`).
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

Stages 2 to 4 meet their allowance after trim at tt, with the residual of one step and no drift. Stage 5 misses it untrimmed (5.7 mV against 3.7 mV), so it needs the 4-bit trims that the architecture holds in reserve. Stage 6 meets it with 1.6 mV to spare. The stage-2 range covers three sigma of the worse side only just at tt, and not at ff_hot, where the step is smaller (+9.3 mV).

Not yet in the table: the drift of c / f_s and of the own offsets from 27 C, where the codes are found, to each corner; each stage's own f_s behind its own previous pair; and the spread at ss_cold and ff_hot. The clocked-chain bench (`python3 -m parzel chain --stage N`, benches/chain.toml) prints f_s, c / f_s at 27 C and at the corner, and the drift, for each stage behind the pair that drives it, but its mismatch runs (30 samples at tt, 10 at ss_cold and ff_hot) have not been run.
