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

Stages 2, 3 and 4 first ran at tt with ten samples each (`signoff sim benches/chain.toml chain_s2 chain_s3 chain_s4 --corner tt --samples 10 -j 3`, schematic, with the resized stage-2 trim cell, the strobe-timed deadline and a 1 kohm load on the bench's position node) at the sign-off reltol of 1e-3. At that tolerance ngspice's own error decides comparator inputs of a few mV (section Failures), so those thresholds are not used. The runs below at reltol 1e-4 were made on the circuits of commit 6709b28, with the earlier two-array select, and have not been repeated with the select on the array tops. The bench now runs its session at reltol 3e-4 (integration notes, section Timestep and decisions). Stage 2 was run again with `signoff sim benches/chain.toml chain_s2 --corner tt --samples 10 -j 2 --out build/signoff/staircase_chain` (schematic), which took 44 min of wall time and 84 min of CPU. Stages 3 and 4 have not been run again. The threshold is read in terms of M as sampled at the next stage's sampling edge, so it is c / f_s with the stage's real interpolator, strobe and previous pair.

The staircases below list the decisions at the eleven positions from 0.48 to 0.52 of the span, in rising order, from the search run of each sample.

| Sample | Staircase at 1e-3 | c / f_s at 1e-3 (mV) | Staircase at 1e-4 | c / f_s at 1e-4 (mV) | f_s at 1e-4 |
|---|---|---|---|---|---|
| 1 | 0 1 0 0 0 0 0 1 0 0 1 | +8.38 | 0 0 0 0 1 1 1 1 1 1 1 | -1.21 | 1.030 |
| 2 | 0 0 0 0 1 1 1 1 1 1 1 | -0.83 | 0 0 0 0 1 1 1 1 1 1 1 | -0.83 | 1.033 |
| 3 | 0 0 0 0 0 1 1 0 1 1 1 | -2.57 | 0 0 0 0 0 0 1 1 1 1 1 | -0.93 | 1.024 |
| 4 | 0 0 0 0 0 0 1 1 1 1 1 | +0.02 | 0 0 0 0 0 0 1 1 1 1 1 | +0.02 | 1.034 |
| 5 | 0 0 0 0 0 1 1 1 1 1 1 | -1.17 | 0 0 0 0 0 1 1 1 1 1 1 | -1.15 | 1.015 |
| 6 | 0 0 0 1 1 1 1 1 1 1 1 | -4.35 | 0 0 0 0 1 1 1 1 1 1 1 | -2.74 | 1.028 |
| 7 | 0 0 1 1 1 1 1 0 0 0 0 | stopped | 0 0 0 0 0 0 0 1 1 1 1 | +3.48 | 1.024 |
| 8 | 0 0 0 0 1 1 1 1 1 1 1 | -1.60 | 0 0 0 0 1 1 1 1 1 1 1 | -1.59 | 1.032 |
| 9 | 0 0 0 0 0 0 0 1 1 1 1 | +1.42 | 0 0 0 0 0 0 0 1 1 1 1 | +1.41 | 1.035 |
| 10 | 0 0 0 0 0 0 0 0 0 0 1 | +3.64 | 0 0 0 0 0 0 0 0 0 0 0 | stopped | |

At reltol 1e-4 every staircase that changes rises once, and no decision disagrees with the threshold. The nine samples that finished give a mean of -0.39 mV and a sigma of 1.84 mV. Sample 10 stopped because its staircase, which spans M from -12.3 to +3.9 mV on this die, decided 0 throughout. Its pair_s1 puts M 4.2 mV below zero at the middle position, so the fixed window of positions missed a threshold above +3.9 mV. A copy of its deck with the staircase carried on to +21 mV (scratch folder, same header and netlist, not kept) rises once, at +5.27 mV, with the same decisions at reltol 1e-4 and 1e-5. With that value the ten samples give a mean of +0.17 mV and a sigma of 2.50 mV, against the 3.52 mV of the first estimate, which ten samples neither confirm nor rule out. f_s comes out above 1 because the select takes M down after the strobe (design review R4), so the comparator sees a little more than the sample.

An earlier run of the first command without the load on the position node gave thresholds up to 9.7 mV apart for one die between two runs at the same supply and temperature. It ran at reltol 1e-3 and is not used.

## Failures

| What failed | Cause | Fix |
|---|---|---|
| chain_s2 at tt, sample 7: the staircase decided 0 below M = -4 mV, 1 from -3.3 to +3.1 mV and 0 again from +3.8 mV, in two runs, and the bench stopped. pair_trim at ss_cold, samples 5 and 9, stopped in the same way at 27 C and 1.8 V (trims note). | The cause is ngspice's time step, not the circuit. At reltol 1e-3 the transient took 6 or 7 timepoints in the 1.2 ns from 0.2 ns before each strobe, so the regeneration, about 0.5 ns long, was crossed in two or three steps of 0.2 ns and the sign of the latch difference followed the truncation error. In sample 7 at M = +7.5 mV (+6.1 mV at the comparator input before the strobe), the timepoints at 1e-3 fell 0.16, 0.36 and 0.56 ns after the strobe, where latch_n - latch_p was +1.1, -12.3 and +92 mV, and the comparator gave DN. At 1e-4 the same cycle took 29 timepoints, the difference turned negative 0.40 ns after the strobe and grew steadily from there, and the comparator gave DP. The deadline came 2.5 ns after the strobe (3.0 ns in pair_trim sample 5) and every DP or DN 0.7 to 1.5 ns after it. All four StrongARM nodes were within 0.5 mV of 1.80 V 0.3 ns before every strobe, and d was at a rail 13.9 ns after the strobe, when it is read. Neither the deadline, a memory of the last cycle nor the read-out takes part. | The chain bench sets reltol 1e-4 in its own session (parzel/chain.py). Sample 7 then rises once, with 0 up to +2.16 mV and 1 from +4.81 mV, and gives +3.48 mV, and reltol 1e-5 gives the same decisions with every M within 3 uV. The first run of pair_trim sample 5 rises once at 1e-4, with 0 up to +0.99 mV and 1 from +3.99 mV (threshold +2.49 mV), where 1e-3 gave the failing staircase again. Sample 9 was not run again. |
| chain_s2 at tt at reltol 1e-3: samples whose staircase passed had thresholds up to 9.6 mV from those at 1e-4 (sample 1: +8.38 mV from a scattered staircase, against -1.21 mV). | The same numerical error. threshold() averages the cuts that misread the fewest decisions, so a scattered staircase still gives a number. | The bench at 1e-4 (table above). threshold() now prints how many decisions disagree with its cut, which was 2 of 11 for sample 1 at 1e-3 and 0 for every sample at 1e-4. |
| chain_s2 at tt at reltol 1e-4, sample 10: the staircase decided 0 throughout and the bench stopped. | The staircase spans plus or minus 10 mV of the position, and pair_s1's offset moved it to -12.3 to +3.9 mV of M on this die, below the threshold at +5.27 mV. | Not fixed. The window must cover the offsets of the previous pair and the comparator together, for example plus or minus 16 mV, which adds six cycles to each run. |
| The convert bench at ff_hot gave 8 LSB at +220.7 mV (192 against 184) at reltol 1e-3, in the sign-off run of commit 5d2febd, after the comparator gained its hold gate; the same deck on the comparator before the gate gave at most 1 LSB. | ngspice, not the circuit: stage 2's comparator had -12 mV at its input when its strobe rose, and at 1e-3 the latch was crossed in 0.17 to 0.2 ns steps, so its nodes swapped order between two steps and it decided DP. At 3e-4 the same strobe takes 0.03 to 0.05 ns steps and the latch resolves low. The hold gate loads nothing of the latch but moved the time steps. | The convert and flash-edge decks set reltol 3e-4: the same die gives 0 LSB at ff_hot, at 1.72 times the CPU (1125 s against 653 s), in scratch copies of the convert deck that saved stage 2's comparator nodes (`signoff sim` at ff_hot, schematic). |

The figures of this table come from the schematic. The waveforms of chain sample 7 come from the deck of the first ten-sample command above, and those of pair_trim sample 5 from the deck of `signoff sim benches/converter.toml pair_trim --corner ss_cold --samples 10 -j 2` (trims note). Each deck was copied to a scratch folder with the header, netlist and spinit of its run, the StrongARM nodes were saved, reltol was set ahead of the transient, and the copy was run by `ngspice -b`. The copies are not kept. The same header and netlist order give the same die, and each copy at 1e-3 repeated the decisions of its bench exactly. The comparator_offset testbench, which gives c in the first table and steps at most 0.05 ns, is not affected. Its five tt samples (`signoff sim benches/timing.toml comparator_offset --corner tt --samples 5 -j 1`, with copies of the five decks run again with `option reltol=1e-4` in their control blocks) moved by 0.07 mV at most, from +3.93, -3.84, +1.36, -7.46 and -1.18 mV to +4.00, -3.81, +1.34, -7.44 and -1.17 mV. One search run of the chain deck (780 ns) took 82 s of CPU at 1e-3, 194 s at 1e-4 and 418 s at 1e-5, and the first pair_trim run (1.18 us, ss models at 27 C) 127 s at 1e-3 and 389 s at 1e-4.

## Open items

- The chain bench's staircase must be widened (sample 10 above), and stages 3 and 4, ss_cold and ff_hot have not been run at 1e-4.
- pair_trim, select_memory, the chain, and the convert and flash-edge decks run at reltol 3e-4. comparator_alone, the comparator bench, the ramp and trim_pins, like every other bench that reads decisions of a few mV, still run at 1e-3 and have not been checked at a tighter tolerance.
