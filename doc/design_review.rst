Design review
=============

The plan of PARZEL was reviewed before any circuit was drawn. The reviewers had only the specification and the plan, worked concrete cases through it by hand and with short behavioural runs of its transfer function, and simulated no circuit. A second review of the plan added three cases (S1 to S3). The first transistor cut was then measured (M1 to M8), the plan was revised, and the revision was reviewed again by reading and hand calculation (T1 to T5). The table keeps each finding with its failing case, its severity, what was changed, and the test or run that covers it. Figures come from the schematics with estimated wire loads; none is from an extracted layout yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and whether it exists
   * - R1
     - 50 fF halves against 30 to 90 fF of amplifier input give alpha 0.5 to 0.6, so the span shrinks toward 0.02 V by stage 8.
     - blocks DNL, ramp, ENOB
     - 200 fF halves in stages 2 to 4 and 60 fF in 5 to 7, sized against the pairs' input capacitance (pair_s1 150 fF, pair_s2 52 fF, pair_s34 50 fF, pair_s57 23 fF at tt). Alpha of the select arrays is 0.81 to 0.82 at the three corners.
     - The convert bench prints the span at each stage input (exists; figures in the README). The pair benches print each input capacitance (``make pairs-dc``, exists). A stage-chain bench printing alpha with the real pairs is not written.
   * - R2
     - Stages 2 to 8 have no redundancy, so the stage-2 comparator offset and every later amplifier's own offset move the boundaries at codes 64, 128 and 192.
     - blocks DNL, ramp, ENOB
     - Stages 2, 3 and 4 have one 5-bit offset trim for each amplifier, and the searches put each zero-crossing on its comparator's threshold (M4, T2).
     - pair_trim prints each amplifier's own offset against the threshold (exists). The model's DNL at seeded dies and a transistor ramp across codes 96 and 128 at ss_cold are not built.
   * - R3
     - A 0.5 V span swings 0.56 Iq, so matched compression is 2 to 4 % and makes a step at each flash threshold; a fixed VTOP leaves the tail without headroom at ss_cold.
     - blocks ramp, agreement
     - Iq times RL is 0.82 V and VTOP comes from a replica. At tt, ss_cold and ff_hot compression at full residue is at most 0.42 % in pair_s1 and 0.79 % in the others, and the tail keeps at least 0.150 V at ss_cold. At ff, 85 C and 1.62 V pair_s1 compresses 0.665 % and pair_s2 1.308 %, over their limits: still open, and listed.
     - ``make sweep-pairs`` (exists). The crossings other than ff at 1.62 V are not run.
   * - R4
     - One output of a pair carries three halves and the other one after the select, and a tap selector on one load only shifts one time constant.
     - blocks ramp missing codes, DNL
     - The select arrays are three arrays that track H, M and L for the whole track phase, so H and L carry three halves each from the start and nothing is switched onto them after the decision. The decision connects two of the array tops to the amplifier inputs (sampling note, section sample_select and sample_select_small). This replaces the plan's dummies and selectable halves, which kicked H1 by 133 mV about 4 ns before the sample at ss_cold and moved the untrimmed offset difference of stage 2 by -1.5 to -3.0 mV from 27 C to ss_cold. Both amplifiers carry the same gain-trim section. The arrays short their bottoms for the first 2.4 to 3.3 ns of each track phase while their tops return to VTOP, so the last sample does not reach the previous stage.
     - ``make stage12-settling`` (stage 1 and 2 transient at ss_cold with both gain trims at either end code, nominal devices, schematic) still fails the review's test. At the sampling instant H1 and L1 hold 0.961 to 0.972 of their settled values, against 0.9985 asked, because pair_s1 settles from zero each phase with one time constant that the phase does not cover. The two fractions no longer depend on the decision (H 0.9607 after DP and 0.9611 after DN at gain code 0). They differ by up to 0.61 % with the gain code, in opposite signs at codes 0 and 31, as a load trim that changes H's time constant would. With the earlier select the fractions were 0.780 to 0.813 and differed by up to 1.86 % with the decision. ``make select-memory CORNER=ss_cold`` gives 0.69 mV (0.18 LSB) between opposite histories. Both runs are of the circuits of commit cf06773, at reltol 1e-3. Open, and listed.
   * - R5
     - Standard-cell delays are 1.9 times slower at ss_cold, so the planned deadline fell after the sampling instant.
     - blocks function and ramp at ss_cold
     - Every delay is one timed stage (M2). The strobes are RC-timed and the deadlines follow them through a starved PMOS that tracks the comparator, 1.18 to 1.65 times its decision time at every corner and crossing. At ss_cold the strobes come 12.4 ns and the deadlines 17.6 ns into the phase, and 4.5 ns remain before the sampling edge; the deadline is later than the plan's 15 ns, listed.
     - ``make sweep-clockgen`` and ``make crossings-clockgen`` (exist).
   * - R6
     - Each amplifier's own offset clips the zero-crossing at every interval edge from stage 2 on.
     - blocks DNL
     - Merged with R2.
     - The model's planted case of 2 mV on both stage-2 amplifiers is not built.
   * - R7
     - An offset trim made as a fixed current drifts with temperature in proportion to its correction.
     - blocks offset_difference
     - Charge-domain trims: binary MIM units switched between VTL and VTH, 50 mV apart from the ladder. Steps are 0.49, 0.54 and 0.44 mV in stage 1 and 0.98, 1.05 and 0.91 mV in stage 2 at tt, ss_cold and ff_hot.
     - ``make trim-offset`` (exists). ``make planted-offset-trim`` (pair_trim with 12 mV planted on each stage-2 amplifier, either way round, trimmed at 27 C and 1.8 V and measured at ss_cold and ff_hot) ran on nominal devices. With the earlier two-array select and reltol 1e-3 the gain mismatch missed at ss_cold both ways round (0.565 % and 0.781 %), as did the offset difference with the high plant (1.65 mV). With the select on the array tops and pair_trim at reltol 3e-4 every case meets both rows: at most 0.093 % and 0.77 mV at ss_cold and 0.076 % and 0.28 mV at ff_hot, with codes no further than -13 and +14 of the -16 to +15 available (trims note). The crossings were not run.
   * - R8
     - The noise budget of 0.3 mV rms is below the kT/C of the capacitors alone.
     - costs about 0.1 bit
     - Budget 0.6 mV rms. Hand estimates of kT/C at each network's input are 0.16 to 0.29 mV rms.
     - .noise of each network and the model's noise are not built.
   * - R9
     - Planted faults on a ramp row would take about an hour each in CI.
     - costs CI time
     - Faults are to aim at the comparator and model rows.
     - One circuit fault is planted: the comparator's latch restore pair at L = 3 um, aimed at the comparator row, which catches it at ss_cold (5.44 ns against 5 ns).
   * - R10
     - Kind models runs no DRC, LVS or extraction, so the drawn core would never be checked.
     - blocks sign-off of the drawn core
     - The core gets its own analog configuration when it is drawn.
     - Not built: the core is not drawn.
   * - R11
     - Two capacitors and VREFP/VREFN cannot make +-0.125 V without moving the common mode.
     - minor
     - Four units a side, one on a reference and three on VCM. The thresholds are +-124.5, +-140.7 and +-125.0 mV at the tt strobe time (tt, ss_cold, ff_hot) and +-125.6 mV at ss_cold when read at its own strobe time.
     - ``make sweep-flash`` (exists).
   * - R12
     - At ss_cold and 1.62 V a transmission gate may have a dead zone near 0.9 to 1.0 V.
     - may block ss_cold
     - The dead zone is real: a plain 1/2 um gate reaches 1.03 Mohm near 0.9 V at ss_cold. Every switch uses low-threshold devices; a 4/8 um gate stays under 3.35 kohm.
     - ``make sweep-switches`` (exists).
   * - S1
     - The production trim reads H2 and L2 and drives stage 2 directly, which a finished die cannot; its 7.3 bits depend on those codes.
     - blocks the product's trim
     - The production procedure (parzel.production) uses only VINP, VINN, the trim pins and D[7:0]: transition levels by bisection, one figure for each trim from the code widths at the boundaries, and a joint solve. The benches still search with block-level decks.
     - Unit tests against a behavioural transfer with planted offsets and gain mismatch of either sign, a trim out of range and a dead trim (exist). The transistor check ``make trim-pins`` exists with its unit tests. Its one run at tt (sample 1) finished the block-level search and the first of six bisection rounds, in which every one of the 183 transitions lay inside its bracket, and was stopped there: a round costs about 1.5 hours of CPU, the whole check about 10 (integration notes, section Pin-level trim). Listed.
   * - S2
     - The select logic sees only latched comparator outputs, so it first acts on the previous decision.
     - blocks DNL at ss_cold
     - Already handled in the circuit: the comparator brings out its gated return-to-zero decision (DP, DN), the select arrays connect only on it and keep the selectable halves and dummies on VCM until then, the deadline forces DN, and the latch that the logic reads is set from the same DP and DN.
     - ``make select-memory CORNER=ss_cold`` (exists): stage 2 alone, nominal devices, fed the same DC input after a cycle of each decision. The outputs differ by at most 0.36 mV referred to the stage input (0.09 LSB) at ss_cold, against the 3 LSB that acting on the previous decision would give. The bench is not in the sign-off configuration.
   * - S3
     - The error budget leaves each boundary from stage 2 to stage 4 at 0.25 to 0.28 LSB sigma, so DNL under 0.5 LSB fails on about a quarter of dies, and three seeded dies can hide it.
     - blocks dnl
     - Not built yet: the model must carry every amplifier's and comparator's offset from block runs, and its 200-die yield run must show the summed 3-sigma error at each boundary under 0.5 LSB before release. Listed.
     - Not built.
   * - M1
     - The 32-tap Kelvin gain trim put about 0.7 pF behind the load of pair_s1 and pair_s2, so their outputs settled with an 11 ns time constant (14 ns at ss_cold), and it took half of every Newton iteration of the whole converter.
     - blocks the span rule and the CPU budget
     - A trim section from an inner node of each load to VDD: a base resistor and five binary branches switched by PMOS at their VDD end, 46 transistors a pair instead of 578. The time constant is within 9 % of pair_s34's with the same load at every corner, the step is at most 0.243 % and the range at least 3.04 % each way at tt, ss_cold and ff_hot.
     - ``make pair-gain-trim`` and ``make pair-step`` (exist). The range below mid code is 2.96 % at ff, 85 C, 1.62 V and 2.98 % at ff, 85 C, 1.98 V with high passives (``make crossings``), listed.
   * - M2
     - The 33-stage tapped delay line of clockgen alone needed 8.5 timepoints a ns at 6.8 iterations each.
     - blocks the CPU budget
     - Nine RC-timed stages (res_high_po into cap_mim_m3_1, then a restoring inverter), 320 transistors instead of 642; the clockgen bench runs 2.7 to 3.3 times faster than with the old line.
     - ``make sweep-clockgen`` and ``make crossings-clockgen`` (exist).
   * - M3
     - The stage-3 span was 0.36 V at tt.
     - blocks the span rule
     - Follows from M1: 0.46 to 0.48 V from stage 2 to stage 8 at tt on the convert bench (CI run of commit a09f180). The stage-8 span is 0.37 V at ff_hot, under 0.4 V, listed.
     - The convert bench prints every span (exists).
   * - M4
     - Comparator offset about 3 mV sigma at M and untrimmed pair offsets of 1.6 to 3.9 mV sigma exceed the boundary budgets from stage 3 on.
     - blocks DNL
     - Per-amplifier 5-bit trims in stages 2, 3 and 4. The first estimate of the decision-error table (decision-error note) leaves stage 5 at 5.7 mV sigma against 3.7 mV, so stage 5 needs trims; not built, listed.
     - The clocked-chain bench and ``make chain-offset`` exist; its mismatch runs have not been made.
   * - M5
     - The 3-sigma offsets exceed the 4-bit trim ranges.
     - blocks DNL
     - 5-bit trims: stage 1 -8.7 to +8.2 mV, stage 2 -11.8 to +11.0 mV, stages 3 and 4 -19.4 to +18.2 mV at the amplifier input at tt. Stage 2 reaches only +9.3 mV at ff_hot, short of three sigma with the comparator at its strobe; listed.
     - ``make trim-offset`` (exists).
   * - M6
     - One step of the first cut's stage-2 L trim moved L's output by 4.3 mV at 0.23 V of residue and 2.3 mV near zero, so the gain match broke.
     - blocks gain_mismatch
     - Differential injection, so no step moves the common mode. The step at 0.23 V of residue is within 0.5 % of the step near zero at every corner. A rerun of the first cut's cell in the same bench showed the two within 1 %, so the first cut's figure came from something that the bench does not reproduce. The zero-matching step of pair_trim now keeps its run only when the gain match gets no worse.
     - ``make trim-offset`` prints both steps and their ratio (exists); tests of the matching step (exist).
   * - M7
     - The whole converter needed 1.8 s of CPU for each simulated ns at tt.
     - blocks CI time and the ramp rows
     - M1, M2 and offset trims of 54 transistors a cell. Device bypass gave a false operating point and a 1 ns maximum step lost the residues, so neither is used. The speed-up is below the five times asked for; listed (cpu_time).
     - ``make speed-ratio`` (exists) runs the convert deck of the first cut and of this tree together at tt.
   * - M8
     - The benches searched the trims at each corner's own temperature and supply.
     - blocks the trim rows as specified
     - pair_trim and the ramp's block searches run at 27 C and 1.8 V, then the corner is restored and the same netlist and mismatch draw are measured.
     - pair_trim and the ramp bench (exist, run by ``make pair-trim`` and ``make ramp``); both are out of the sign-off run and their rows are listed.
   * - T1
     - The comparators strobed 4 ns into the hold, when M had reached only about half its value, so c counted as c / f_s.
     - blocks ramp rows and DNL
     - Strobes at f_s of at least 0.8 at every corner and crossing (0.815 to 0.877); the block-level searches drive each stage from a source that is zero in the previous stage's track phase and steps through 7 kohm at its hold.
     - ``make sweep-clockgen`` prints f_s (exists); the clocked-chain bench prints c / f_s at 27 C and at the corner (exists, mismatch runs not made).
   * - T2
     - 4-bit trims with steps of up to 1.5 mV do not reach three sigma in stage 3, and stage 5 untrimmed needs 3.5 times its area.
     - DNL and ramp on a few percent of dies
     - 5-bit per-amplifier trims in stages 2 to 4; stage 5 is not trimmed yet and misses its budget in the first estimate; listed.
     - Decision-error note (first estimate from block runs); the clocked-chain mismatch runs are not made.
   * - T3
     - Trim arrays of minimum MIM units pull alpha under 0.75.
     - blocks the span rule
     - Differential units with a ladder span of 6/22 of VREFP - VREFN, so the arrays stay at 24 fF (stage 2) and 41 fF (stages 3 and 4) a top plate; alpha 0.81 to 0.83 in stage 2 and 0.79 to 0.80 in stages 3 and 4 at the three corners.
     - ``make trim-offset`` prints alpha with the real pair (exists).
   * - T4
     - A stage-1 gain mismatch leaves no step at the flash thresholds.
     - blocks the pin-level trim of stage 1
     - The production procedure reads it from the mean code widths on either side of code 128, solved together with stage 2's gain, which shows there too.
     - Unit tests with planted gain mismatch of either sign (exist).
   * - T5
     - A code-density search through the pins on transistors would take days.
     - the pin-level target never ends
     - The procedure runs on behavioural transfers in its tests, and on the model's dies once the model exists.
     - ``make trim-pins`` exists; its one run stopped after the first of six bisection rounds (integration notes, section Pin-level trim). Listed.
   * - C1
     - A flash decision forced at the deadline flipped when its strobe fell: 29 LSB at ss_cold.
     - blocks function
     - A hold gate keeps DN until the latch resets.
     - Flash-edge and comparator-hold rows (exist, sign-off run).
