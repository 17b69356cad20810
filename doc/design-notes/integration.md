# Integration notes

These notes cover the stage subcircuits in spice/, the top cell and the whole-converter benches. Each failure below was met while the cells were first assembled, at tt on the schematic.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Stage-2 decisions and output bits D2 to D7 disturbed each other, and the stage-2 decision node could not be probed. | The top cell named its internal decision nets d2 to d7, and SPICE names are not case-sensitive, so each was shorted to the output pin of the same name. | The decision nets are dec2 to dec8. |
| Near M = 0 the stage-2 decision alternated from cycle to cycle, whatever the sign of M (run 1 of the pair_trim testbench, `signoff sim` at tt). | At the start of a track phase the select array's tops returned to VTOP while its bottoms were already on H1 and L1. The charge of the last sample then flowed into the stage-1 outputs and moved M by 10 to 20 mV at the strobe, with the sign of the last decision. | clockgen makes late track phases PH1L and PH2L, 2.5 ns after PH1 and PH2. The select arrays keep their bottoms shorted P to N until then, with their tops on VTOP, so the last sample is cleared before the bottoms reach H and L. The same testbench then gave one clean threshold. |
| On the whole converter the stage-2 decision still changed three times over a 2 mV staircase near M = 0 (ramp testbench, first trim run, tt, nominal devices). | pair_s1 settles with an 11 ns time constant, so 25 ns of track left 4 to 10 mV of the last residue on H1 and L1, and the next hold started from there instead of from zero. At the strobe only 30 % of M had built up, so that memory decided. | Every pair shorts each amplifier's outputs through the stage's track phase (ports RST, RSTB), so each hold starts from zero. |
| With the outputs reset, the stage-2 decisions over the same staircase still disagreed within about 3 mV of M on the whole converter, though stage 2 alone fed from DC levels gave one clean threshold. | pair_s1 settles with an 11 ns time constant, so at the strobe only 30 % of M has built up, and every small disturbance of the comparator counts three times over. | Not fixed. The trim search takes the threshold in the middle of the uncertain region. The pairs must settle faster, for instance with the gain trim moved off the output node; the item is listed. This run used reltol 3e-3, which later proved too loose for decisions of a few mV (see below), and it has not been rerun at 1e-3, so part of the spread may have been ngspice's error. |
| The first whole-converter run was stopped by its 10-minute limit. | A 3000-transistor transient in ngspice takes about 1.2 s for each ns simulated, and XSPICE devices lower trtol from 7 to 1. | `set xtrtol=7` and `reltol=3e-3` in the sign-off settings, KLU, a 0.2 ns print step, and a longer limit for the benches. reltol went back to 1e-3 after the next failure. |
| At ff_hot the convert bench gave codes up to 40 LSB off (max_error_lsb 40), and pair_trim stopped at 9 of 10 samples because the stage-2 decision fell where M rose (first CI run of the sign-off configuration, schematic). | ngspice's error, not the circuit: with reltol=3e-3 the tolerance on each node is about 3.6 mV at the comparator's 1.2 V inputs, larger than the input it must resolve. Stage 2 alone at ff_hot (the pair_trim deck in a scratch folder, nominal devices, M of +-2.9 mV after a large M of the other sign) decided all four small inputs the wrong way at reltol 3e-3, with trtol 7 and with trtol 1, and all of them right at reltol 1e-3 and 1e-4. The comparator's internal nodes were fully reset before every strobe in each run. | reltol=1e-3, ngspice's default, in every configuration. The stage-2 run took 113 s against 104 s (trtol 1) and 183 s at 1e-4. |

| pair_trim at ss_cold, mismatch sample 5, ended with a gain mismatch of 0.54 % against the 0.5 % limit (first CI run, reltol 3e-3). | The search made one secant correction and stopped: from -1.02 % at gain code 16 it moved to 20 by the design step and then to 18 by the step seen between the two runs. | The search goes on correcting until it solves for codes it has already run, at most five runs, and keeps the run nearest its targets (parzel/trim.py, with tests of an overshooting correction, the run limit and a worse first move). |
| pair_trim, select_memory and ramp read the stage-2 residues at fixed times, found when the benches were read again after the CI runs: the outputs 26.5 ns into the period, 2.5 ns (tt) to 5.1 ns (ss_cold) before stage 3 samples them, and in the ramp the stage-1 residues 1 ns before the period ends, 5 ns before stage 2 samples them while pair_s1 is still settling. | Read times written by hand in three places, not taken from the clock timing of the corner. | One function (parzel/stages.py, stage2_reads) reads each residue 0.1 ns before the edge that samples it, from the same clock timing as the phase sources, with a test against those sources at ss_cold. |
| With the residues read at their sampling edges, pair_trim at ss_cold left the offset difference at 1.28 mV (sample 3) and 1.22 mV (sample 8) against 1.2 mV (CI sign-off run after that change, stopped once these were seen). | The search sets each zero-crossing on the comparator threshold, so the two can end a whole offset step apart, and at ss_cold a step is about 1.28 mV at the sampling edge. | After the search, one more run moves the L offset code onto H's zero-crossing when they lie more than half a step apart, and keeps whichever run has the smaller difference (parzel/pair_trim.py, match_zeros, with tests). The ramp's search does not do this yet. |
| After that step, pair_trim at tt, mismatch sample 6, ended at a gain mismatch of 0.67 % against 0.5 %, although its fifth run had reached 0.07 % (CI sign-off run of the commit that added the step). | Moving the L offset code by one moved L's output by 4.3 mV at the 0.23 V fit points and by 2.3 mV near zero, so the fitted L gain changed by 0.6 %: the offset trim's charge meets a top plate that includes the pair's gate capacitance, which changes with the signal, so offset and gain codes are not independent. The step kept its run on the offset difference alone. | Not fixed, and listed (gain_mismatch). The step should keep its run only when no figure of the search gets worse, and the trim's step should not depend on the signal (a larger fixed top-plate capacitance, or a joint search); neither is built or run yet. |
| The stage-2 gain mismatch read from points within 30 mV of zero was 3 % off, and the search ran the gain code to its end. | A straight line through points 20 mV apart carries their 1 to 2 mV of offset error into the slope. | Each amplifier's gain comes from points up to 0.24 V in the configuration that sets its zero-crossing (d = 1 for H, d = 0 for L), and its zero from the points within 50 mV, moved back along that gain. |
| With `bypass=1` in the sign-off settings, the stage-2 pair_trim bench read both amplifiers' outputs as zero through the hold (first try of the bench at 27 C and 1.8 V, tt, two samples). | ngspice's operating point with device bypass left the bias cell at VBN 0.20 V instead of 0.69 V after gmin stepping, so the pairs had no tail current for more than 100 ns. A scratch copy of the same deck without bypass found VBN 0.69 V at 1 ns. | Device bypass is not used. |
| With a 1 ns maximum time step the convert bench gave codes 25 LSB (tt) and 57 LSB (ff_hot) off, and the span fell to 0.018 V at the stage-8 input at tt (`signoff sim signoff/parzel.toml convert --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/opt_convert`). The same deck with the 0.2 ns step gives 0 and 1 LSB. | Steps of up to 1 ns pass over the edges of the clock lines and the select and reset switches inside a phase, so later stages hold wrong residues. | The convert bench keeps `tran 0.2n`, which caps the step at 0.2 ns. |
| The gated drive of the pair_trim bench (B sources that divide by the supply node) made gmin and source stepping fail at the operating point, and in one block search the first run did not finish (integration notes, Ramp searches). | Source stepping takes the supply node through zero, where the division has no value. | The drive divides by max(v(vdd), 0.5). |
| With a 1 Tohm shunt on every node (`rshunt=1e12`), added because some codes of the pair_trim deck made gmin and source stepping fail, the convert bench gave a code 3 LSB off at ss_cold, the tt spans grew from 0.46 to 0.48 V to 0.51 to 0.66 V and the power from 5.08 to 5.70 mW, and pair_trim at ss_cold stopped on 9 of its 10 samples because the stage-2 decisions of its staircase did not rise with M (CI run of commit 6e335b9 in a fresh clone). | Not found. The shunt was the only change: the same tree without it gave the old spans and 5.08 mW at tt, and a scratch copy of the failing ss_cold deck with the shunt showed VCM drifting by 12 mV over the first 300 ns. | The shunt is not used. With the offset trims of 54 transistors the pair_trim deck that had failed at its operating point converges by true gmin stepping without it. |
| Without the shunt, the pair_trim bench of the sign-off run spent more than 20 min on the first run of each sample at tt (1.18 us of stage 2 behind clockgen), and two samples at ss_cold had not left their first run after 24 min (CI run of commit 6d08f25 in a fresh clone, stopped; `signoff sim signoff/parzel.toml pair_trim --corner ss_cold --samples 2 -j 2`). Its ngspice logs show dynamic and true gmin stepping failing before source stepping. | Not found. The whole converter and the first cut's stage-2 bench, with PWL phases and no gated drive, find their operating points at once. | Not fixed. pair_trim is out of the sign-off configuration (`make pair-trim` runs it), and its rows are listed. |

## Simulation cost

ngspice evaluates every BSIM4 device at every Newton iteration, so the cost of a transient grows with the transistor count. The first cut had about 3000 MOS devices, of which clockgen took 620 and each trimmed pair with its tap selectors about 600. The gain trim at the VDD end of the loads (46 transistors a pair), clockgen's RC-timed stages (320) and offset trims of 54 transistors a cell bring the converter to about 13,900 circuit equations against the first cut's 21,400.

The times below are ngspice's own elapsed times of single-threaded runs, or the CPU time that ps showed at the end, on an 8-core machine running four to six other simulations at once.

| Run | Simulated | Time | Source |
|---|---|---|---|
| scratch deck, 4 levels, tt, nominal devices | 560 ns | 671 s | ngspice rusage |
| convert bench, tt | 1130 ns | about 24 min | ps, before the output reset |
| convert bench, ss_cold | 1130 ns | 30.7 min | ngspice rusage, before the output reset |
| convert bench, tt | 1130 ns | 20.4 min | ngspice rusage |
| pair_trim bench, one sample, tt | three or four runs of stage 2, 1.1 to 1.2 us in all | about 12 min | wall time of the command |
| convert bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1130 ns | 35.8, 37.0 and 36.4 min | ngspice rusage, CI sign-off run of 2026-12-20, eight runs at once |
| convert bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1130 ns | 33.3, 34.3 and 34.2 min | ngspice rusage, CI sign-off run at commit 4e73efa, eight runs at once |
| convert bench, ff_hot, reltol 3e-3 | 1130 ns | 21.8 min | ngspice rusage, the CI sign-off run before it |
| ramp bench, first trim run alone, tt | 1.35 us | about 40 min | ps |

At reltol 3e-3 the convert bench took about five times the 4 minutes of the architecture's CPU budget (section Budgets), and about nine times at reltol 1e-3, which the comparator decisions need; a whole ramp (about 9 us of simulated time with its trim search) would take about five hours, and has never run to its end, against the 15 minutes that the budget allows at ss_cold. The CI configuration gives the ramp bench those 15 minutes, so its rows are reported as not measured; `make ramp` runs it with a ten-hour limit.

## Speed against the first cut

`make speed-ratio` checks out the first cut (commit d1cfe6a) in build/speed/base, builds it, and starts its convert bench and this tree's together at tt, one ngspice process each, then prints ngspice's own rusage of both. It ran once, on the circuits of commit 6e335b9 and with a 1 Tohm shunt on every node that was later taken out again (failure table above), while other simulations, a CI run of that commit among them, shared the eight cores. The same convert run without the shunt, later and on a busier machine, needed 7585 timepoints and 40536 iterations, within 0.8 % of the run in the table, so the ratio holds for the settings in use.

| Figure | First cut | This design | Ratio |
|---|---|---|---|
| analysis time (s) | 1489.5 | 626.1 | 2.38 |
| accepted timepoints | 9035 | 7615 | 1.19 |
| transient iterations | 60655 | 40878 | 1.48 |
| circuit equations | 21401 | 13897 | 1.54 |

The convert bench is 2.38 times faster, against the five times that the architecture asks (section Budgets) and the ten that a 2-core machine needs. The time step is still held at 0.2 ns by the bench's print step, and each iteration costs about 15 ms against 25 ms.

## Attempts at the CPU budget

The architecture allows 10 minutes of CPU for the convert bench and 45 minutes for a ramp at ss_cold, and asks for at least five times the first cut's speed. The attempts so far:

1. KLU, `set xtrtol=7`, a 0.2 ns print step and reltol 3e-3 (first cut): the convert bench at tt took 20.4 min, and reltol went back to 1e-3 after it decided comparator inputs of a few mV wrongly (failure table above).
2. The gain trim as a trim section off the output node and clockgen with RC-timed stages (M1, M2): 861 s at tt (`signoff sim signoff/parzel.toml convert --corner tt`, six other simulations running), against 1997 s for the first cut in its CI run.
3. `bypass=1`: 18 % less time on a 300 ns window of the convert deck, but a false operating point in the stage-2 bench (failure table above), so it is not used.
4. A 1 ns maximum step: 19 % less time on the same window, and 36 % less with bypass, but the residues were lost from stage 6 on (failure table above), so it is not used.
5. Offset trims of 54 transistors a cell instead of 152 (trims note): with attempt 2, the 2.38 times of the table above.

The remaining cost is spread over the comparators (nine of about 50 transistors), the select arrays (six of about 100) and clockgen, and the step is set by their edges. The item stays open (cpu_time), and the ramp rows stay out of CI. The whole CI run of commit a09f180 (build, unit tests, and the sign-off run of convert and comparator at three corners and the planted fault) took 702 s of wall time and 33 min of CPU on eight cores in a fresh clone. The run of commit 32effa4, on an otherwise idle machine, took 362 s and 17 min of CPU.

## Ramp searches

The ramp testbench (`python3 -m parzel ramp`, bench ramp) finds every trim code with block-level searches at 27 C and 1.8 V, one stage at a time, and then converts a 128-sample ramp over codes 96 to 159 on the whole converter at the corner's own supply and temperature with the codes frozen. Each search is its own ngspice session on a deck that holds only its stage, with bias, ladder and clockgen, so a search costs minutes where a run of the whole converter costs an hour. Every deck includes the bench's netlist, sets `option temp=27` and alters the supply to 1.8 V before the first run. Clock, reset, drive and trim levels follow the supply node.

Each stage is driven as the chain drives it. Stage 1 takes VINP and VINN through 200 ohm, with each level starting 40 ns into the cycle before the one that samples it, as in the convert bench. Stages 2 to 4 take H = f S and L = (f - 1) S (S = 0.5 V) from sources gated by the previous stage's hold phase, so the drive is zero while the previous stage tracks and its outputs are reset, and steps to the level when its hold starts. The sources reach the stage through 7 kohm, the previous pair's output resistance, so the comparator sees M rise as it does in the chain and its threshold includes c/f_s.

Every residue is read 0.1 ns before the falling edge of the early phase on which the next stage samples it, and every input 0.1 ns before the stage's own sampling edge. Both edges are taken from the run's own PH1E and PH2E waveforms. Stage 1's k is read at the same instant as its residues, while the DAC still holds it.

| Stage | Deck | Drive gated by | Output load | Figures steered, and their targets | Design step a code |
|---|---|---|---|---|---|
| 1 | stage_conv | none (200 ohm from the input) | 660 fF | L's zero at k = 2 less H's zero at k = 0 less 1 V, to 0 (TRIM_OS1); H/L gain - 1, to 0 (TRIM_G1) | 1.05 mV of input; -0.2 % |
| 2 | stage_trim, the pair_trim testbench's deck and search | PH2 | 660 fF | H/L gain - 1, to 0 (TRIM_G2); each zero, to the comparator threshold (TRIM_OSH2, TRIM_OSL2) | those of the pair_trim testbench |
| 3 | stage_dual_trim | PH1 | 660 fF | each zero, to the comparator threshold (TRIM_OSH3, TRIM_OSL3) | 1.5 mV of M |
| 4 | stage_dual_trim | PH2 | 260 fF | each zero, to the comparator threshold (TRIM_OSH4, TRIM_OSL4) | 1.5 mV of M |

Stage 1 fits H through four inputs at k = 0 (-0.49 to -0.20 V) and L through four at k = 2. Stages 2 to 4 fit each amplifier in the configuration that sets its zero-crossing, through M of 10 and 30 mV and of 0.22 and 0.24 V on its own side of zero. The comparator threshold comes from a staircase of M in the first run only: 2 mV steps over plus or minus 12 mV (stage 2), 16 mV (stage 3) and 24 mV in 3 mV steps (stage 4). A staircase whose decision never changes stops the bench. Each search starts at the mid codes, moves by the design steps, then by the step seen between its last two runs, and stops when it solves for codes it has already run or after five runs, keeping the run nearest its targets (parzel/trim.py). Stage 2 then moves its L code onto H's zero-crossing where that brings them closer.

The bench prints every code (trim_os1 to trim_osl4), the searched figures at 27 C and 1.8 V at the mid codes and at the chosen codes (search_s1_offset_diff_mv, search_s2_gain_mismatch, search_s3_offset_h_mv and so on), then inl_lsb and missing_codes of the ramp. `signoff sim benches/ramp_blocks.toml ramp_block_s3 --corner tt` runs one stage's search alone (ramp_block_s1 to ramp_block_s4), and ramp_nominal runs the whole bench once on nominal devices.

Note that ngspice draws mismatch device by device in the order of the netlist, so a block deck with the same seed does not hold the same die as the whole converter. In a mismatch sample the block codes therefore trim a different die from the one that the ramp measures, and only runs on nominal devices are consistent. This is open.

The first searches ran at tt on nominal devices (schematic). Stage 3 ran alone with `signoff sim benches/ramp_blocks.toml ramp_block_s3 --corner tt`, and stage 1 as the first part of `signoff sim benches/ramp_blocks.toml ramp_nominal --corner tt`, whose stage-1 figures were read back from its run tables because the bench stopped in stage 2 (below). Offsets are of the zero-crossings at 27 C and 1.8 V, stage 1's as offset difference and stage 3's against the comparator threshold.

| Stage | Runs | Time | Codes | At the mid codes | At the chosen codes |
|---|---|---|---|---|---|
| 1 | 3, 0.55 us each | 420 s | TRIM_OS1 0, TRIM_G1 19 | 0.474 mV, gain mismatch +0.459 % | 0.420 mV, +0.034 % |
| 3 | 2, 1.38 and 0.58 us | 319 s | TRIM_OSH3 1, TRIM_OSL3 1 | H -1.36 mV, L -0.85 mV (threshold +1.01 mV) | H +0.16 mV, L +0.64 mV |

One stage-3 code moved H's zero by 1.52 mV and L's by 1.50 mV of M, as designed. The stage-3 span at the sampling instant was 0.46 V for 0.5 V driven, and its untrimmed gain mismatch on nominal devices was -1.0 % (gains 1.992 and 2.012). In stage 1 gain code 16 to 18 lowered the mismatch by 0.17 % a code, and 18 to 19 by only 0.08 %. Stage 4 and the ramp itself have not run.

| Failure | Cause | Fix |
|---|---|---|
| Stage 2's search (the pair_trim deck) did not finish its first run of 1.18 us in the ramp_nominal run above after 39 min of CPU, so the run was stopped. A batch copy of the same deck, run for 150 ns in a scratch folder, failed gmin and source stepping at its operating point and had printed nothing after the start of the transient operating point 15 min later. Stages 1 and 3 found their operating points (stage 1 after true gmin stepping). | Not found yet. The stage-2 deck differs from the stage-3 deck in its cells (stage_trim, pair_s2 with its gain trim, offset_trim_s2), not in its drive. | Not fixed. |
