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
| Without the shunt, the pair_trim bench of the sign-off run spent more than 20 min on the first run of each sample at tt (1.18 us of stage 2 behind clockgen), and two samples at ss_cold had not left their first run after 24 min (CI run of commit 6d08f25 in a fresh clone, stopped; `signoff sim signoff/parzel.toml pair_trim --corner ss_cold --samples 2 -j 2`). Its ngspice logs show dynamic and true gmin stepping failing before source stepping. | The node that carries the drive level (position) had no conductance of its own besides its source, which made KLU's Newton iterations slow (16.6 iterations a timepoint against 4.0) and the operating point fail, falling back to a 10 us transient one at ss_cold. | A 1 kohm load on that node in the pair_trim, select_memory, ramp-search and chain decks (trims note, section Stage-2 trim bench). A sample now takes about 2 to 4 min of CPU, and pair_trim is back in the sign-off configuration. |

## Simulation cost

ngspice evaluates every BSIM4 device at every Newton iteration, so the cost of a transient grows with the transistor count. The first cut had about 3000 MOS devices, of which clockgen took 620 and each trimmed pair with its tap selectors about 600. The gain trim at the VDD end of the loads (46 transistors a pair), clockgen's RC-timed stages (320) and offset trims of 54 transistors a cell bring the converter to about 13,900 circuit equations against the first cut's 21,400.

The times below are ngspice's own elapsed times of single-threaded runs, or the CPU time that ps showed at the end, on an 8-core machine running four to six other simulations at once.

| Run | Simulated | Time | Source |
|---|---|---|---|
| scratch deck, 4 levels, tt, nominal devices | 560 ns | 671 s | ngspice rusage |
| convert bench, tt | 1130 ns | about 24 min | ps, before the output reset |
| convert bench, ss_cold | 1130 ns | 30.7 min | ngspice rusage, before the output reset |
| convert bench, tt | 1130 ns | 20.4 min | ngspice rusage |
| pair_trim bench, one sample, tt | three or four runs of stage 2, 1.1 to 1.2 us in all | about 12 min | wall time of the command, before the position node got its load |
| pair_trim bench, one sample, tt, ss_cold, ff_hot | three to five runs, 2.2 to 3.3 us in all | 105, 124 to 128, 210 to 240 s | CPU printed by the bench, two samples a corner (trims note) |
| convert bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1130 ns | 35.8, 37.0 and 36.4 min | ngspice rusage, CI sign-off run of 2026-12-20, eight runs at once |
| convert bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1130 ns | 33.3, 34.3 and 34.2 min | ngspice rusage, CI sign-off run at commit 4e73efa, eight runs at once |
| convert bench, ff_hot, reltol 3e-3 | 1130 ns | 21.8 min | ngspice rusage, the CI sign-off run before it |
| ramp bench, first trim run alone, tt | 1.35 us | about 40 min | ps |
| convert bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1130 ns | 11.9, 12.4 and 12.0 min | ngspice elapsed time, CI sign-off run of commit 5d2febd |
| flash-edge bench, tt, ss_cold, ff_hot, reltol 1e-3 | 1230 ns | 11.3, 12.0 and 11.3 min | same run |
| convert bench, ff_hot, reltol 1e-3 and 3e-4 | 1130 ns | 10.9 and 18.7 min | ngspice elapsed time, scratch copies of the deck run together (decision-error note) |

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
6. Settings on the whole convert deck of commit 53fa130 at tt (schematic, nominal devices), all started together so that each run shared the machine alike (deck made by `signoff sim signoff/parzel.toml convert --corner tt`, each copy run by ngspice in its own folder). A copy with reltol=1e-4, run afterwards while other simulations shared the machine, is the reference. Codes compare the last 15 of the 16 levels, and the residues of stages 2, 4, 6 and 7 are compared 0.1 ns before the edge on which the next stage samples them, over every cycle after the first three (rms over the cycles, worse of H and L).

7. The select arrays on the array tops (sampling note): about 58 and 54 devices a cell in sample_select and sample_select_small against about 114, before the late-phase drivers were widened. `make speed-ratio` on the circuits of commit cf06773 gave 1497 s for the first cut and 596 s for this design, started together on the same machine with two other simulations running, so 2.51 times (12855 circuit equations against 13897, 38623 iterations against 40878).

| Setting | Analysis time (s) | Accepted points | Iterations | Codes against the reference | Residue error at the reads, stages 2 / 4 / 6 / 7 (mV rms) |
|---|---|---|---|---|---|
| reltol=1e-4 (reference, run later) | 1476 | | | | |
| as in sign-off (reltol=1e-3) | 868 | 7585 | 40536 | equal | 0.59 / 0.90 / 1.55 / 2.35 |
| abstol=1e-10 vntol=1e-5 | 867 | 7582 | 40028 | equal | 0.61 / 0.90 / 1.58 / 2.80 |
| bypass=1 | 597 | 7571 | 40390 | three levels 1 LSB off | 2.4 / 112 / 185 / 356 |
| 0.4 ns maximum step | 825 | 5284 | 38551 | twelve levels up to 9 LSB off | 188 / 308 / 687 / 879 |

The errors of 112 mV and more are residues of the other decision. A 300 ns window of the same deck gave 10674 iterations and 202 s as it stands, 10547 and 197 s with the logic's co-simulation replaced by resistors on D, and 10674 and 204 s with itl4=30, so neither the event-driven logic nor Newton failures set the count. Of the 7585 points, 4062 sit at the 0.2 ns cap and the rest cluster at the clock edges (0 to 2, 4 to 6, 8, 15, 25 to 27, 28 to 31, 33 and 40 ns into each period), at about 5 iterations each, and 79 % of the time is device evaluation. The cost therefore follows the count of MOS devices, about 2540 of them (1266 drawn and 1276 inside standard cells, where an inv_4 counts eight), times about 36 iterations a ns. Device bypass is the only setting that saves much, and it changes decisions from stage 3 on, so it is not used. Note that the sign-off setting itself leaves about 0.6 mV rms of numerical error on the stage-2 residues, about 0.3 mV referred to the stage-2 input, against the 0.46 mV sigma that boundary 2 allows; benches that trim to a fraction of a millivolt should tighten reltol in their own sessions.

The remaining cost is spread over the comparators (nine of about 50 transistors), the select arrays (six of about 100) and clockgen, and the step is set by their edges. The item stays open (cpu_time), and the ramp rows stay out of CI. The whole CI run of commit a09f180 (build, unit tests, and the sign-off run of convert and comparator at three corners and the planted fault) took 702 s of wall time and 33 min of CPU on eight cores in a fresh clone. The run of commit 32effa4, on an otherwise idle machine, took 362 s and 17 min of CPU. With pair_trim back in the sign-off run (ten dies at each of three corners), the run of commit 819ed1e took 31.2 min of wall time and 226 min of CPU on eight cores (`time bash .ci/run` in a fresh clone with an empty HOME), over the roughly 200 core-minutes that a 2-core machine allows; its convert runs took 706 to 771 s of ngspice analysis time each, with eight simulations at once. The runs of commits 0b7917d and 1f735ef took 28.1 and 32.2 min and 208 and 235 min of CPU, and printed the same figures. With the select on the array tops, pair_trim at reltol 3e-4 and the drawn stage's configuration added, the run of commit 7943740 took 46.5 min of wall time and 279 min of CPU, most of it in the 30 pair_trim dies (4 to 12 min of CPU each). A run of commit 5213319, with late-phase drivers four times wider, was stopped after its convert bench gave 9 LSB at ff_hot (clockgen note).

## Timestep and decisions

At reltol 1e-3 and the benches' 0.2 ns print step, ngspice takes about six timepoints in the 1.2 ns from 0.2 ns before a comparator strobe. It crosses the StrongARM's regeneration in two or three steps, and a decision on a few mV of M can then follow its truncation error (note on decision errors, section Failures). The settings below were tried on the decks that showed this. Each run is a one-off scratch copy of a bench deck with the header, netlist and netlist order of its bench run, so it holds the same die, with one setting added, run by `ngspice -b deck.sp` with one thread and at most two copies at a time. The copies stay in the build folder and are not part of the repository. They come from the schematic of commit ffe15e6, before stage 2 selected on the array tops, and every figure compares a copy with the same copy at reltol 1e-5. Decisions, thresholds and fits are taken with the benches' own reads (parzel.chain.reads, parzel.pair_trim.stage2_points, threshold and fit_pair in parzel.trim).

| Deck | Die | Simulated | Staircase |
|---|---|---|---|
| chain_s2, search run (benches/chain.toml) | tt, samples 7 and 1 | 780 ns | 11 positions, M from -10 to +10 mV |
| the same, staircase carried on to +21 mV | tt, sample 10 | 1.28 us | 21 positions |
| pair_trim, first run at mid codes (signoff/parzel.toml) | ss_cold, sample 5, at 27 C and 1.8 V | 1.18 us | 13 positions, M from -12 to +12 mV |

The settings are:

- reltol 3e-4 or 1e-4, set by `option reltol` ahead of `tran`.
- trtol 3 or 1 at reltol 1e-3, set by `option trtol`. These decks hold no XSPICE devices, so their trtol is otherwise 7.
- A strobe window at reltol 1e-3. A PWL source drives 1 kohm on a node of its own, with corners 0.2 ns apart from 0.2 ns before to 1.0 ns after every strobe (the rise of STBB, 40.59 ns into each period at tt and 43.90 ns with the ss models at 27 C). ngspice sets a breakpoint at every corner and restarts the step at a tenth of the gap after it, so inside the window no step is longer than about 0.1 ns, and outside it the steps are unchanged. Variants use corners 0.1 ns apart, a window from 0.6 ns before to 1.4 ns after, and a fixed window from 38 to 48 ns of every period, which holds the strobe at tt and ss without knowing it in advance.
- reltol 1e-4 for the staircase only, by `stop when time > T`, `tran`, `option reltol=1e-4`, `delete all` and `resume`, with T after the last read of the fit points.

The table gives the comparator threshold in mV of M where every decision of the staircase equals the one at reltol 1e-5, and what went wrong otherwise. Iterations are ngspice's transient iterations from `rusage`, which do not depend on the load of the machine. CPU is user and system time of the ngspice process, while other simulations kept three to eight of the eight cores busy, so equal work scatters by about 30 % (two runs of the chain deck with 25901 and 25885 iterations took 87 and 65 s). Empty cells were not run.

| Setting | chain, sample 7 | chain, sample 1 | chain, sample 10 | pair_trim, sample 5 | Iterations, chain 7 / pair_trim | CPU, chain 7 / pair_trim (s) |
|---|---|---|---|---|---|---|
| reltol 1e-5 (reference) | +3.48 | -1.21 | +5.27 | +2.50 | / 190561 | 419 / 576 |
| reltol 1e-3 (sign-off) | rises and falls again, no threshold | +8.38, six decisions wrong | +3.64, one decision wrong | falls, no threshold | 25901 / 38653 | 87 / 99 |
| reltol 1e-4 | +3.48 | | +5.27 | +2.49 | | 194 / 389 |
| reltol 3e-4 | +3.48 | -1.22 | +5.28 | +2.51 | 45104 / 70213 | 151 / 181 |
| trtol 3 | +3.49 | | | +2.49 | 39002 / 59804 | 121 / 124 |
| trtol 1 | +3.48 | | | | 57382 / | 207 / |
| window, 0.2 ns | +3.48 | -1.25 | +5.25 | +2.52 | 27134 / 40838 | 88 / 100 |
| window, 0.1 ns | | | | +2.51 | / 42275 | / 116 |
| window, 0.2 ns, 0.6 ns before to 1.4 ns after | | | | +2.52 | / 41684 | / 117 |
| window, 38 to 48 ns of every period | +3.49 | | | +2.52 | 32523 / 49844 | 76 / 115 |
| reltol 3e-4 and window, 0.2 ns | | | | +2.50 | / 72106 | / 259 |
| reltol 1e-4 after stop and resume | as at 1e-3 | | | as at 1e-3, one decision apart | 25885 / 38657 | 65 / 96 |

Every setting but the last gives the decisions of reltol 1e-5 wherever it ran, and the threshold within 0.04 mV. ngspice keeps the tolerances of the analysis that it resumes, so reltol cannot be tightened for part of a transient. With the 0.2 ns window the latch difference (latch_n - latch_p) first reached 0.3 V within 0.13 ns of its time at reltol 1e-5, with the same sign, in every cycle from the first staircase position on, in chain samples 7 and 1 and in pair_trim. On the strobe the window costs 4 to 6 % more iterations than reltol 1e-3 (3.9 % on chain sample 1, 5.6 % on sample 10). It needs the strobe instants, and the fixed window that holds them without knowing them costs 26 % (chain) and 29 % (pair_trim). trtol 3 costs 1.5 times and reltol 3e-4 1.7 to 1.8 times the iterations of reltol 1e-3. trtol 1 costs more than reltol 1e-4, because it rejects 4102 of its 15523 steps.

The second table compares the stage-2 fit of the pair_trim run with reltol 1e-5, at the eight points that the fit uses (H where d = 1, L where d = 0). The reference gives zeros of -0.743 mV (H) and +3.066 mV (L), an offset difference of -3.808 mV and a gain mismatch of +0.400 %. The output error at the same M is the difference of the output less the reference gain times the difference of M, which is the error of the residue itself. The error as read also holds the error of M, which the fit reads too.

| Setting | Output error at the same M, H / L (mV) | Output error as read, H / L (mV) | Zeros moved, H / L (mV) | Offset difference moved (mV) | Gain mismatch moved (points of %) |
|---|---|---|---|---|---|
| reltol 1e-3 (sign-off) | 0.29 / 0.17 | 3.16 / 2.10 | 0.00 / +0.04 | -0.04 | +0.024 |
| reltol 1e-4 | 0.04 / 0.07 | 0.03 / 0.06 | -0.02 / +0.01 | -0.03 | -0.001 |
| reltol 3e-4 | 0.05 / 0.08 | 0.11 / 0.17 | 0.00 / 0.00 | 0.00 | -0.009 |
| reltol 3e-4 and window, 0.2 ns | 0.04 / 0.08 | 0.05 / 0.16 | +0.01 / 0.00 | +0.01 | -0.004 |
| trtol 3 | 0.26 / 0.42 | 0.44 / 0.58 | -0.08 / +0.06 | -0.13 | +0.073 |
| window, 0.2 ns | 0.04 / 0.09 | 1.27 / 1.23 | -0.01 / +0.05 | -0.05 | +0.005 |
| window, 0.1 ns | 0.10 / 0.23 | 1.58 / 1.42 | -0.03 / +0.08 | -0.11 | +0.014 |
| window, 0.2 ns, 0.6 ns before to 1.4 ns after | 0.05 / 0.08 | 1.21 / 1.22 | -0.01 / +0.04 | -0.05 | 0.000 |
| window, 38 to 48 ns of every period | 0.03 / 1.47 | 1.34 / 1.26 | -0.01 / +0.09 | -0.10 | +0.218 |

At reltol 1e-3 every node may be off by about reltol times its voltage, 1.2 mV at 1.2 V, and the stage-2 inputs at their sampling edge are up to 2.8 mV off. The fit takes M as read, so most of that cancels, but what is left depends on the pattern of steps, and the window does not reduce it. In the sign-off run the offset difference moved by 0.04 mV and the gain mismatch by 0.024 points. Over the six runs at reltol 1e-3 (sign-off, trtol 3 and four windows) they moved by up to 0.13 mV and 0.22 points, which is nearly one gain code (0.23 %). The offset-difference figures of pair_trim at reltol 1e-3 can therefore be trusted to about 0.15 mV against their 1.2 mV limit, but the gain mismatch only to about 0.2 points against its 0.5 % limit. Only the first run of this die at 27 C was compared, not the runs at the corner. Note that the fit points at positions 0.48 and 0.52 put M about 9 mV from zero, so their decisions carry the same risk as the staircase.

reltol 3e-4 is the cheapest setting tried that gives both the decisions of reltol 1e-5 on every die and residues within 0.1 mV of it at the same M, with the fitted zeros within 0.01 mV and the gain mismatch within 0.01 points, also with the different steps of the window. Read as the bench reads them, its outputs stay within 0.17 mV. It costs 1.7 to 1.8 times the iterations of reltol 1e-3, where reltol 1e-4 costs 2.4 to 3 times the CPU. In the pair_trim session it would add about 60 core-minutes to a CI run (0.8 times the CPU that the Simulation cost table gives for a pair_trim sample, ten samples at each of three corners). That change has not been made or run. The window alone fixes the decisions at 1e-3 for 4 to 6 %, but leaves the fits at the accuracy of reltol 1e-3. It has not been tried on the convert deck, whose stages strobe on STBA and STBB and whose flash strobes on its own phase.

The pair_trim, select_memory and chain benches now send `option reltol=3e-4` to their own session before the first run (DECISION_RELTOL in parzel/stages.py), and the pair_trim benches have 25 minutes a sample instead of 15. The convert and flash-edge decks set `.option reltol=3e-4` in the deck, since the convert bench gave 8 LSB at ff_hot at 1e-3 on a stage-2 decision of -12 mV (decision-error note, section Failures); that costs them 1.72 times the CPU at ff_hot. The ramp and trim_pins benches still run at the sign-off 1e-3.

## Ramp searches

The ramp testbench (`python3 -m parzel ramp`, bench ramp) finds every trim code on the whole converter and then converts a 128-sample ramp over codes 96 to 159 on the same converter. The search runs in one ngspice session on the bench's deck, after `option temp=27` and with the supply, clock and reset altered to 1.8 V. The ramp then runs in a second ngspice process on the same deck file, at the corner's own temperature and supply, with the trim sources at the chosen codes. The logic's co-simulation (d_cosim) answers only in the first analysis of an ngspice process, which is why the ramp cannot follow the search in the same session. The same deck, seed and netlist order give the same mismatch draw, so the codes trim the die that the ramp measures, as the architecture's trim procedure assumes (section Trim). The bench refuses a ramp whose output codes do not rise by 0.6 to 1.4 codes an LSB of input.

### Search runs

Each search run drives VINP and VINN through 200 ohm with a short list of DC levels, one a cycle, each starting 40 ns into the cycle before the one that samples it, as in the convert bench. For every level the bench reads the input at stage 1's sampling edge, then stage 1's k and residues and each later stage's residues and decision (xdut.dec2 to xdut.dec4) at the edge on which the next stage samples them. Every edge comes from the run's own PH1E and PH2E waveforms, and every read is taken 0.1 ns before it. Every run starts with one warm level at 0 V and then the four end levels, so that stages 1 and 2 are fitted at the same instants in every run. This matters because each run starts from the operating point and the residue span then drifts for microseconds (Results below). The staircases come last, the deepest reads first, and a run stops 40 ns after the last level's deepest read should have started.

| Levels (VINP - VINN) | Runs | What they give |
|---|---|---|
| -0.49 and +0.49 V | every run | stage 1 next to its zero-crossings (H at k = 0, L at k = 2), stages 2 to 4 at about 0.23 V of M on either side |
| -0.28 and +0.28 V | every run | stage 1 at 0.22 V from its zero-crossings, stage 2 at about 30 mV of M, stage 3 at about 0.2 V |
| 0.345 to 0.405 V, 15 mV apart | first | stage 3 around M = 0 (k = 2, d2 = 1), about 30 mV of M apart |
| 0.044 to 0.081 V, 7.5 mV apart | first | stage 4 around M = 0 (k = 1, d2 = 1, d3 = 0), about 33 mV of M apart |
| placed at M = -25 and +25 mV (stage 3), -30 and +30 mV (stage 4) | second and third | stages 3 and 4 next to their zero-crossings |
| staircases, placed | second | the comparator thresholds of stages 2 to 4 |

The grids of the first run are wide because every untrimmed offset ahead of a stage moves its M twice as far at each later stage. An offset of 5 mV at the input moves M4 by about 20 mV. Later runs place their levels from the first. For each of stages 2 to 4, the first-run level with the staircase's k and decisions whose M lies nearest zero is the anchor. A straight-line model of the chain, built from the fitted gains and zero-crossings with the DAC moving both stage-1 residues by 0.25 V a step of k, gives the slope of M against the input and the shift of M that the new codes bring. The staircases lie at these values of M, finest in the middle:

| Stage | Staircase points (mV of M, each sign) |
|---|---|
| 2 | 0.8, 2.4, 4.2, 6.5, 10.0 |
| 3 | 1.3, 3.8, 6.7, 10.4 |
| 4 | 1.8, 5.3, 9.2, 14.3 |

### Figures and codes

Stage 1 fits H through its levels at k = 0 and L through those at k = 2. Stages 2 to 4 fit each amplifier in the configuration that sets its zero-crossing (d = 1 for H, d = 0 for L), from the levels meant for that stage whose M lies within 60 mV of zero or beyond 0.15 V, so H and L come from mirrored points and meet the same compression. Each comparator threshold is the cut between the decisions of every level of the second run whose M lies within 50 mV of zero. A staircase whose decision never changes stops the bench.

| Stage | Figures steered, and their targets | Design step a code |
|---|---|---|
| 1 | L's zero at k = 2 less H's zero at k = 0 less 1 V, to 0 (TRIM_OS1); H/L gain - 1, to 0 (TRIM_G1) | 1.05 mV of input; -0.2 % |
| 2 | H/L gain - 1, to 0 (TRIM_G2); each zero, to the comparator threshold (TRIM_OSH2, TRIM_OSL2) | those of the pair_trim testbench (GAIN_STEP, OFFSET_STEP) |
| 3 | each zero, to the comparator threshold (TRIM_OSH3, TRIM_OSL3) | 1.5 mV of M |
| 4 | each zero, to the comparator threshold (TRIM_OSH4, TRIM_OSL4) | 1.5 mV of M |

Stage 5's trims (TRIM_OSH5, TRIM_OSL5) are not searched here and rest at mid code in every run and in the ramp.

The first run, at the mid codes, gives every figure. All codes are then solved together from the design steps (parzel/production.py, solve_codes), with every zero aimed at M = 0 because the thresholds are not known yet. A code beyond its range is held at the end of the range. The second run, at those codes, adds the staircases. The step that each figure showed between the first two runs replaces its design step where it has the design's sign and lies within a factor of three of it (parzel/trim.py, secant), and the codes are solved again against the thresholds. A third run measures them unless they were run already. The bench keeps the run whose worst figure lies fewest design steps from its target. Stage 2's L code is not moved onto H's zero-crossing afterwards, as the pair_trim testbench does.

The bench prints every code (trim_os1 to trim_osl4) and the searched figures at 27 C and 1.8 V at the mid codes and at the chosen codes (search_s1_offset_diff_mv, search_s2_threshold_mv, search_s2_gain_mismatch, search_s3_offset_h_mv and so on) as soon as the search ends, then inl_lsb and missing_codes of the ramp. `signoff sim benches/ramp_blocks.toml ramp_search --corner tt` runs the search alone on nominal devices (`python3 -m parzel.ramp --search-only`).

The first run holds 16 levels (890 ns simulated), the second 35 (1790 ns) and the third 9 (540 ns), 3.2 us in all. At tt three runs cost about 32 minutes of CPU and two about 19 (Results below), against the 20 minutes aimed at, and the staircases take half of it. Each level left out saves about 30 s, but fewer or coarser staircase points widen the threshold error, which can be up to half the gap around the threshold.

### Results

The search first ran at tt on the schematic, with mismatch samples 1 and 2, as part of `signoff sim benches/converter.toml ramp --corner tt --samples 2 -j 2 --out build/signoff/ramp_tt`. That run still placed the end levels after the grids (positions 12 to 15 of the first run, 1, 2, 15 and 16 of the second and 1, 2, 7 and 8 of the third) and took large fit points beyond 0.17 V. Both samples kept their third run. The offsets are of the zero-crossings against the comparator threshold, at 27 C and 1.8 V.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| codes os1, g1, osh2, osl2, g2, osh3, osl3, osh4, osl4 | 3, 20, -3, 2, 15, -1, 3, 0, 1 | -2, 14, 0, 3, 16, 3, -2, -5, -3 |
| stage 1 offset difference, mid codes and chosen (mV) | -4.64, +0.51 | +1.64, -0.67 |
| stage 1 gain mismatch, mid codes and chosen | +0.85 %, -0.19 % | -0.70 %, +0.40 % |
| stage 2 threshold (mV) | -0.31 | +6.12 |
| stage 2 offsets H and L, mid codes (mV) | +2.46, -0.76 | -0.56, -4.71 |
| stage 2 offsets H and L, chosen (mV) | -1.02, +1.32 | -0.01, -1.72 |
| stage 2 gain mismatch, mid codes and chosen | +0.17 %, +0.02 % | +0.22 %, -0.20 % |
| stage 3 threshold (mV) | +0.03 | +1.03 |
| stage 3 offsets H and L, mid codes and chosen (mV) | +0.48, -3.66; -0.46, +0.78 | -4.56, +2.88; +0.39, -0.22 |
| stage 4 threshold (mV) | -1.65 | -2.64 |
| stage 4 offsets H and L, mid codes and chosen (mV) | +0.66, -1.05; +1.32, -0.07 | +6.80, +5.35; -0.31, -0.45 |
| CPU of ngspice at the end of the search | 1896 s | 1894 s |

Every staircase bracketed its threshold. The staircases landed up to 5 mV of M off their places (stage 2 by -2.3 and -2.5 mV, stage 3 by 0 and +3.4 mV, stage 4 by +1 to +5.5 mV), so sample 2's stage-2 threshold fell in a gap of 4.3 mV. The ramp of sample 1 followed its search in the same session and read code 0 at every sample, which the bench then printed as inl_lsb 0 and missing_codes 64 (failure table below). The ramp of sample 2 was stopped by hand after its search, to free the core for the runs below.

With the end levels at positions 1 to 4, the searches of samples 1 and 2 ran again alone, outside signoff: `python3 -m parzel.ramp --search-only` in build/ramp_dev/tt_sample_1 and tt_sample_2, each with the header and netlist of its sample in the run above copied there and signoff's environment for that sample set by hand. The stage-2 design offset step was 1.27 mV in these runs and 0.9 mV in the run above. Sample 1's refinement solved for the codes of its second run, so its search stopped after two runs. Every staircase bracketed its threshold and landed within 1.2 mV of M of its place in sample 1.

| Figure | Sample 1, end levels first | Sample 2, end levels first |
|---|---|---|
| runs, CPU of ngspice | 2, 1154 s | 3, 1459 s |
| codes os1, g1, osh2, osl2, g2, osh3, osl3, osh4, osl4 | 3, 20, -2, 1, 15, -1, 3, 0, 2 | -2, 17, 2, 5, 15, 4, 0, -5, -3 |
| stage 1 offset difference, mid codes and chosen (mV) | -3.35, +0.29 | +1.48, -0.72 |
| stage 1 gain mismatch, mid codes and chosen | +0.81 %, +0.05 % | +0.11 %, -0.11 % |
| stage 2 threshold; offsets H and L, chosen (mV) | +0.11; -0.28, -0.16 | +8.05; +0.26, -0.93 |
| stage 2 gain mismatch, mid codes and chosen | -0.26 %, +0.13 % | -0.17 %, +0.06 % |
| stage 3 threshold; offsets H and L, chosen (mV) | -0.06; -0.16, +0.55 | +2.76; +0.29, +0.55 |
| stage 4 threshold; offsets H and L, chosen (mV) | -0.53; +0.29, +0.35 | -2.79; -0.44, -0.15 |

Sample 1's codes lie within one of those of the run above. Sample 2's differ by up to three (TRIM_G1 17 against 14), because its stage-1 gain mismatch at the mid codes read +0.11 % with the end levels at positions 1 to 4 and -0.70 % at positions 12 to 15 (failure table below). The ramp in a process of its own has not run to its end. A scratch run of it alone at sample 1's codes above was stopped unfinished after 64 minutes of CPU, so inl_lsb and missing_codes have not been measured on a trimmed die.

| Failure | Cause | Fix |
|---|---|---|
| At equal stage-1 codes (g1 20 in the second and third runs of sample 1) the stage-1 gain mismatch read +0.03 % and -0.19 %, and sample 2 ended at +0.40 % after its refinement had aimed at zero (tt run above). | Every run starts from the operating point, and the span at the stage-2 input then drifts from 494 to 478 mV over the first 15 positions of sample 1's first run (502 to 484 mV in sample 2), and from 500 to 477 mV over the 33 positions of the second run. The end levels sat at different positions in each run. | The end levels sit at positions 1 to 4 of every run, so the runs agree with one another. |
| The ramp of sample 1 in the tt run above read code 0 at all 128 samples, and the bench printed inl_lsb 0 and missing_codes 64. | D0 to D7 come from the logic's co-simulation, which answers only in the first analysis of an ngspice process. In the same session after the search runs it printed "mismatched XSPICE/co-simulator input counts: 11/0" and held its outputs low, and `reset` did not restore it (a deck of the logic alone, `ngspice -p`, two transients with and without `reset`). A constant code also fits a straight line exactly, so inl_lsb read 0. | The ramp runs in its own ngspice process on the same deck, and the bench refuses output codes that do not follow the ramp (parzel/ramp.py, check_ramp, with a test). Two ngspice processes on one scratch deck of two mismatched nfet_01v8 devices under sample 1's header gave the same drain currents to seven digits, and seed 2 gave others, so the second process holds the same die. |
| The searched figures depend on when they are read. In sample 1 the first run gave an offset difference of -4.64 mV with the end levels at positions 12 to 15 and -3.35 mV at positions 1 to 4, stage-1 gains of 0.967 and 0.959 against 0.985 and 0.977, and a stage-2 gain mismatch of +0.17 % against -0.26 %. Sample 2's stage-1 gain mismatch read -0.70 % and +0.11 %. | The drift above. Its cause has not been found. VTOP, held by 8 pF with a low-frequency source resistance of 13 to 20 kohm (bias note), is a candidate. | Not fixed, and open. The figures read at positions 1 to 4 differ from those at 12 to 15 by more than a trim step, and how far either lies from the settled converter that the ramp measures has not been measured. A settled start (the bias and VTOP at their switching steady state) or one transient for all runs, stopped between runs to alter the codes, would remove it. Neither is built. |

### Block-level searches

The block-level searches (parzel/blocks.py, benches ramp_block_s1 to ramp_block_s4 in benches/ramp_blocks.toml) still run one stage alone in its own deck in minutes, at 27 C and 1.8 V. ngspice draws mismatch device by device in the order of the netlist, so a block deck with the same seed holds a different die from the whole converter, and its codes are consistent with the converter's only on nominal devices. The ramp testbench no longer uses them.

The first block searches ran at tt on nominal devices (schematic). Stage 3 ran alone with `signoff sim benches/ramp_blocks.toml ramp_block_s3 --corner tt`, and stage 1 as the first part of `signoff sim benches/ramp_blocks.toml ramp_nominal --corner tt`, whose stage-1 figures were read back from its run tables because the bench stopped in stage 2 (below). Offsets are of the zero-crossings at 27 C and 1.8 V, stage 1's as offset difference and stage 3's against the comparator threshold.

| Stage | Runs | Time | Codes | At the mid codes | At the chosen codes |
|---|---|---|---|---|---|
| 1 | 3, 0.55 us each | 420 s | TRIM_OS1 0, TRIM_G1 19 | 0.474 mV, gain mismatch +0.459 % | 0.420 mV, +0.034 % |
| 3 | 2, 1.38 and 0.58 us | 319 s | TRIM_OSH3 1, TRIM_OSL3 1 | H -1.36 mV, L -0.85 mV (threshold +1.01 mV) | H +0.16 mV, L +0.64 mV |

One stage-3 code moved H's zero by 1.52 mV and L's by 1.50 mV of M, as designed. The stage-3 span at the sampling instant was 0.46 V for 0.5 V driven, and its untrimmed gain mismatch on nominal devices was -1.0 % (gains 1.992 and 2.012). In stage 1 gain code 16 to 18 lowered the mismatch by 0.17 % a code, and 18 to 19 by only 0.08 %. Stage 4 has not run in a block search.

| Failure | Cause | Fix |
|---|---|---|
| Stage 2's search (the pair_trim deck) did not finish its first run of 1.18 us in the ramp_nominal run above after 39 min of CPU, so the run was stopped. A batch copy of the same deck, run for 150 ns in a scratch folder, failed gmin and source stepping at its operating point and had printed nothing after the start of the transient operating point 15 min later. Stages 1 and 3 found their operating points (stage 1 after true gmin stepping). | Not found yet. The stage-2 deck differs from the stage-3 deck in its cells (stage_trim, pair_s2 with its gain trim, offset_trim_s2), not in its drive. | Not fixed. |
| In a mismatch sample the block-level codes trimmed another die than the one that the ramp measured (found by reading the searches, not by a run). | ngspice draws mismatch device by device in netlist order, so a block deck with the same seed is a different die from the whole converter. | The ramp testbench searches on the whole converter, on the deck of its own ramp (Search runs above). |

## Pin-level trim

The production procedure (parzel/production.py) trims through VINP, VINN, the trim pins and D[7:0] only, and its code-density search runs on the model (architecture, section Trim). `make trim-pins` checks it once on transistors. The bench trim_pins (`python3 -m parzel trim-pins`) first finds the codes of the die with the ramp's search on the whole converter at 27 C and 1.8 V. With those codes applied, it then finds through the pins alone the transition levels that the stage-2 figures of the procedure read, and feeds them to the procedure's stage-2 step (stage2_step), which returns the stage-2 codes that it would choose. The architecture requires that no code moves by more than one.

| Stage-2 figure | Trim | Transition levels read (codes) |
|---|---|---|
| H's error at codes 64, 128 and 192 | TRIM_OSH2 | each boundary and the 15 codes above it |
| L's error at codes 64, 128 and 192 | TRIM_OSL2 | each boundary and the 15 codes below it |
| width difference of the two halves of stage 1's outer intervals | TRIM_G2 | 2 to 30 against 34 to 62, and 194 to 222 against 226 to 254 |
| the LSB that scales them | | 32 and 224 |

These are 183 transitions. The bench prints the three figures in LSB (s2_high_error_lsb, s2_low_error_lsb, s2_width_difference_lsb), every stage-2 code from the search and from the pins (trim_osh2_block, trim_osh2_pins and so on), each move (code_move_osh2, code_move_osl2, code_move_g2), the largest move (code_moves_max), and the CPU time of the search, of the longest round and of the whole bench (search_cpu_s, round_cpu_s, cpu_s). It also writes every level to trim_pins_levels.txt in its run folder.

### Bisection

A pipelined converter takes a new sample every cycle, so every transition is bisected in the same transient. Each round converts one DC level a cycle for every transition, timed as in the convert testbench: three warm levels at 0 V, each level from 40 ns into the cycle before the one that samples it, and its code read from D[7:0] five cycles later. The first round converts the nominal level of every wanted code and every whole-LSB point within 3 LSB of it (205 levels). The run stops if any bracket does not hold its transition, and every bracket is then narrowed to the one LSB on which its code is first reached. Each later round converts the midpoint of every interval (183 levels) and halves it.

The levels are wanted to a tenth of the stage-2 offset step referred to the input (1.27 mV of M, 0.325 LSB), so five halvings follow the first round. After six rounds every interval is 1/32 LSB (0.12 mV) wide, and its midpoint is the level. The width figure fits lines through 116 levels, so this resolution also holds its error to about a tenth of a gain step (0.074 LSB).

The logic's co-simulation answers only in the first transient of an ngspice process (Ramp searches above), so every round runs in two new processes on the bench's deck, which hold the same die as the search. The levels alternate between the two, so neighbouring codes sit at the same time in each run. Every process is moved to 27 C and 1.8 V before its transient, as the search is. The bench refuses a round whose input pins, read 20 ns into each cycle, lie more than half an LSB from the applied level, or whose D bits sit between logic levels when read.

The procedure probes its own Jacobian on the model, which would cost three more full bisections here. The stage-2 step therefore solves one correction with the design steps: -0.325 LSB a code for H's and L's errors (one code moves the zero-crossing up by 1.27 mV of M, and the codes beside the boundary then start or end later), and -0.074 LSB a code for the width difference (32 times the gain step of -0.23 %). Stage 1 and stages 3 to 5 keep their codes. Note that a TRIM_G1 code moves the width difference by about half as much as a TRIM_G2 code (on the transfer of the production tests), so a residual stage-1 gain mismatch after the search shows as a TRIM_G2 move.

signoff refuses `--samples 1`, so the target runs samples 1 and 2 one after the other (`signoff sim benches/converter.toml trim_pins --corner tt --samples 2 -j 1 --out build/signoff/trim_pins`), each on two cores.

| Failure | Cause | Fix |
|---|---|---|
| The first `make trim-pins` stopped at the end of the search's second run, on "mismatched XSPICE/co-simulator input counts: 11/0" (tt, sample 1). | The ramp's search runs all its search runs in one ngspice session, and the session refuses every transient after the first because the co-simulation is lost there, although the search reads no logic output. | The trim_pins bench starts a new ngspice process on the same deck for each search run. The ramp testbench still runs its search in one session, with the same code that stopped here, so its second search run stops the same way. That is not fixed. |

### Results

`make trim-pins` ran once at tt on the schematic, after the fix in the table above, and was stopped by hand four minutes into the second round, so sample 2 did not start. The check is not concluded, and code_moves_max has not been measured. The search kept its third run, and the first round found every transition inside its bracket.

| Figure | Sample 1 |
|---|---|
| block-level codes os1, g1, osh2, osl2, g2, osh3, osl3, osh4, osl4 | 2, 22, -1, -2, 11, 2, 1, 0, 0 |
| stage 2 at the chosen codes: threshold, H and L offsets (mV), gain mismatch | +0.23; +0.28, +0.32; +0.04 % |
| search: runs, wall time, CPU | 3, 1933 s, 1918 s |
| first round: levels, simulated time a process, wall time, CPU of both processes | 205, 5.63 us, 3105 s, 6120 s |
| codes read at the nominal levels of the 183 wanted codes | each its own code, except 56 at code 57 |

The first round cost about 0.54 s of CPU for each simulated ns. At that rate each of the five later rounds (183 levels, 5.08 us a process) takes about 2 × 2750 s of CPU and 46 minutes on two cores, so the whole bench needs about 5.3 hours on two cores and 9.9 hours of CPU for one sample.
