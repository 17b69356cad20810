# Comparator and interpolator design notes

Every dual-residue stage from stage 2 on reads the sign of the midpoint M = (H + L) / 2 of the residues it receives. The interpolator forms M on two pairs of capacitors and the comparator decides its sign. One size of each cell serves every stage in this cut. Ports and phases are in Blocks, ports and timing (sections Clock phases and Leaf cells).

## Interpolator

Each output has two equal 32 fF cap_mim_m3_1 capacitors (4 um by 4 um), AP and BP to OUTP, AN and BN to OUTN. While RST is high the top plates are held at VTOP. The bottom plates rest on VCM whenever EVAL is low and move to the inputs while EVAL is high, so OUTP - OUTN = alpha ((AP - AN) + (BP - BN)) / 2. The bottoms leave VCM only when EVAL rises, after the tops have opened with RST, so the charge injected by the bottom switches never reaches the stored top-plate charge.

| Devices | Size | Reason |
|---|---|---|
| C1 to C4 | 4 um x 4 um, 32 fF | alpha near 0.8 with the comparator input, small load on the amplifier |
| input switches, EVAL | nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35 | low threshold against the dead zone at ss_cold, low and well-matched Ron for the kickback |
| VCM switches, EVAL low | nfet_01v8_lvt 0.5/0.15, pfet_01v8_lvt 1/0.35 | the bottoms rest on VCM for 20 ns |
| VTOP switches, RST | nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.84/0.35 | little charge injection |

All four inputs see the same switch and capacitor, so the loads on A and B are equal.

## Comparator

The comparator is a StrongARM latch with an NMOS input pair, held in reset while STB is low. A local two-inverter buffer gives the tail and the reset devices one sharp strobe edge. The latch nodes each drive one inv_1, so the sensing logic loads both sides equally. The gated outputs are cross-coupled:

- DP = (resolved high) and not DN, by a nor2_2;
- DN = (resolved low, or DL while STB is high, or held) and not DP, by an a31oi_2;
- held = DN and (latch resolved high), by a nand2_1 (hold_n).

Whichever comes first wins, and an unresolved decision is forced to DN at the deadline. A forced DN can meet a latch that goes on to resolve high after the deadline. The hold keeps DN up for as long as the latch shows high, so that DN falls only after the strobe has reset the latch: the reset lowers high, then hold_n rises and DN falls, while DP's input high_n has already risen one gate earlier. Without the hold, the falling STB released the forced DN at once, through the NAND of DL and STB, while the latch still showed high for the two inverters of the local strobe buffer, and DP pulsed and set Q the other way. Both outputs return to zero when STB falls and the latch resets. A NOR set-reset latch, set by DP and cleared by DN, gives Q and QB, which hold the last decision through the next reset. The select and the logic therefore see the same gated decision.

| Devices | Size | Reason |
|---|---|---|
| input pair M2, M3 | nfet_01v8 6/1, nf=3 | offset near 2.8 mV sigma at the comparator input, gate small enough for alpha 0.8 |
| tail M1 | nfet_01v8 2/0.15 | fast common-mode discharge |
| latch M4 to M7 | 2/0.3 each | matching, and still 3.4 ns at ss_cold |
| reset M8 to M11 | pfet_01v8 0.5/0.5 | the reset lasts more than 15 ns |
| M12, M13 | nfet_01v8 1/0.15 | defined start of the set-reset latch |

M12 pulls Q low while QB is high and is off in either held state, and M13 gives Q the same gate load. A cold start (all nodes at zero) then settles with Q low at every corner. An operating point can still land on the metastable state (Q = 0.79 V and QB = 0.74 V were seen at tt), so every testbench must add `.nodeset v(Q)=0 v(QB)={vdd}` for each comparator instance, with the hierarchical names of its Q and QB.

## Testbenches

benches/comparator.sp is the decision-time testbench of the specification's row. The stage-2 interpolator (RST = PH1, EVAL = PH2) feeds the comparator (STB = STBB, DL = DLB), and every clock comes from clockgen, driven by a 20 MHz CLK with 1 ns edges through 50 ohm and loaded as in the clock generator notes. The four inputs come through 7 kohm, each loaded with 200 fF, with H = 0.25 V + M and L = -0.25 V + M around a common mode of VDD - 0.8 V, and M alternates between +1 mV and -1 mV every period. The testbench measures five decisions from the STBB rise to the Q crossing, both edges, and counts a decision as an error if Q has the wrong level 8 ns after the strobe or never crosses. VTOP is 1.0 V and VCM is (VREFP + VREFN) / 2, each through 1 kohm with 2 pF. DP and DN are loaded with 20 fF, Q and QB with 5 fF.

benches/comparator_hold.sp is the testbench of the comparator_hold row, a row of the project's own. The comparator alone, driven from ideal sources at a common mode of 1.08 V, sees +1 mV (INP above INN) in three decisions 50 ns apart, with the strobe high for 22 ns. In the first two the deadline rises 0.3 ns after the strobe, before the latch can resolve, so DN is forced while the latch goes on to resolve high. The figure forced_flips counts DP rising over mid-supply from the deadline to the next strobe, and Q high before the next strobe, in those two decisions. The third decision has its deadline 5 ns after the strobe and must give Q high. If that decision fails, if the latch has not resolved high before the strobe falls, or if a measure is missing, the bench prints no figure and the row fails. The loads are those of the comparator bench.

benches/comparator_offset.sp finds the value of M at which the decision flips, by bisection over 14 trials between -30 mV and +30 mV after checking both ends. It uses the same interpolator, inputs and loads, but drives RST, EVAL, STB (4 ns into EVAL) and DL (9 ns into EVAL) from sources through 50 ohm with 1 ns edges, because clockgen would make each trial several times slower. It also prints alpha_interpolator, from the top-plate difference just before the strobe at M = +30 mV and -30 mV. benches/comparator_alone.sp does the same search on the comparator alone, driven from ideal sources at a common mode of 1.08 V, and gives its offset at its own input.

## Results

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| decision_ns (row: at most 5) | 1.652 | 3.371 | 1.119 | `make bench-comparator` |
| decision_rise_ns | 1.652 | 3.371 | 1.119 | same |
| decision_fall_ns | 1.429 | 2.973 | 0.964 | same |
| forced_flips (row comparator_hold: 0) | 0 | 0 | 0 | `signoff sim signoff/parzel.toml comparator_hold --corner tt,ss_cold,ff_hot -j 3` |
| decision_errors | 0 | 0 | 0 | same |
| offset_mv at M, no mismatch | 0.002 | 0.049 | 0.002 | `signoff sim benches/timing.toml comparator_offset --corner tt,ss_cold,ff_hot -j 2` |
| alpha_interpolator, no mismatch | 0.791 | 0.818 | 0.757 | same |
| offset_mv at M, sigma of 5 samples | 4.44 | 3.75 | 4.97 | `make comparator-offset` |
| offset_mv at M, range of 5 samples | -7.5 to 3.9 | -6.1 to 3.9 | -8.2 to 4.2 | same |
| offset_mv at the comparator input, sigma of 5 samples | 3.86 | 3.77 | 3.98 | same |
| offset_mv at M, sigma of 30 samples | 2.96 | | | `signoff sim benches/timing.toml comparator_offset --corner tt --samples 30 -j 2` |
| offset_mv at the comparator input, sigma of 30 samples | 2.78 | | | `signoff sim benches/timing.toml comparator_alone --corner tt --samples 30 -j 2` |

`make bench-comparator` runs `signoff sim benches/timing.toml comparator --corner tt,ss_cold,ff_hot -j 2`, and `make comparator-offset` runs both offset testbenches with `--samples 5` at the same corners. All figures are from the schematic. The 5-sample offset rows were run again with the hold gate and gave the same figures to the digits shown; the 30-sample rows and the rows without mismatch behind the interpolator were run before it. The samples are the same dies at every corner. The offset at M is referred to M, and a positive offset means that M must exceed it for DP. Five samples give sigma only within about 40 %, so use the 30-sample figures for the budgets.

Nothing was run at the crossings, on an extracted layout, or with 30 samples at ss_cold and ff_hot.

## Crossings

The crossings are ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures come from the schematic with `make crossings-comparator`, which runs `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2 comparator_alone comparator` (`make crossings` runs the same with every other block). Neither run has mismatch.

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| comparator.decision_ns (row) | at most 5 | 1.465 | 1.904 | 3.574 | 1.101 |
| comparator.decision_rise_ns | | 1.465 | 1.904 | 3.574 | 1.101 |
| comparator.decision_fall_ns | | 1.241 | 1.668 | 3.181 | 0.946 |
| comparator.decision_errors | 0 | 0 | 0 | 0 | 0 |
| comparator_alone.offset_mv | | -0.005 | -0.013 | 0.013 | -0.035 |
| comparator_alone.search_failures | 0 | 0 | 0 | 0 | 0 |

Every limit is met. The slowest decision is at ss_rclow (3.57 ns), slower than at ss_cold (3.37 ns), and there the deadline is close. clockgen's RC stages are fast with low R and C, so the deadline comes only 3.18 ns after the strobe (Clock generator design notes, section Results). A scratch copy of the testbench that also timed DP, DN and DLB (not kept) shows DP and DN crossing mid-supply 2.91 ns after the strobe at ss_rclow for 1 mV at M, 0.27 ns before the deadline. At ss_cold they cross 2.71 ns after the strobe, 2.57 ns before the deadline. At ss_rclow an input much smaller than 1 mV at M was therefore likely to be taken as DN at the deadline. The deadline now follows the strobe through a stage that tracks the transistors and comes 4.22 ns after it at ss_rclow and 5.19 ns at ss_cold (clock generator notes), so DP and DN cross 1.3 ns and 2.5 ns before it there in that scratch timing, which was run before the hold gate; the hold gate makes the decision 0.04 to 0.07 ns slower (the tables above). No change to the comparator was needed for the deadline.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The offset at M was 5.6 mV sigma (5 samples) with a 3/0.5 input pair and 1/0.15 latch devices. | The kit's mismatch model is far larger than the 3.36 mV um assumed in the design review: a pair of 1/0.15 nfet_01v8 differ by 30.7 mV sigma in gate voltage at 20 uA, a 3/0.5 pair by 6.4 mV and a 6/1 pair by 2.2 mV (20 samples each, in a scratch testbench that was not kept). | Input pair 6/1 and latch devices 2/0.3. With 1/0.15 latch and 0.5/0.15 reset devices the comparator alone had 4.5 mV sigma, with 2/0.5 and 1/0.5 devices 2.6 mV (30 samples each, scratch runs). |
| Behind the interpolator the offset at M was 6.9 mV sigma, twice the comparator's own (30 samples). | The comparator's kickback returns to the inputs through the interpolator's input switches, and the mismatch of 1/0.15 switches made it differential. The interpolator's own part, read from the top plates before the strobe, was only about 0.3 mV. | Input switches 4/0.15 and 8/0.35. |
| At ss_cold the comparator never resolved 1 mV, and DN came only at the deadline. | The plain interpolator switches barely conduct near 0.8 to 1 V at 1.62 V and -40 C, so the tops settled low and the comparator's input common mode was 0.76 V, and 2/0.5 latch devices had too little gain there. | Low-threshold switches in the interpolator (input common mode 0.94 V) and 2/0.3 latch devices. With 2/0.5 latch devices the decision took 3.6 ns with ideal drive, too close to the row. |
| The set-reset latch started at Q = 0 at tt and at Q = VDD at ss_cold, and once on its metastable point. | A symmetric latch has three operating points. | M12 and M13 for a cold start, and a nodeset in every testbench. |
| Inputs within a few mV of the stage-1 flash thresholds converted 20 to 30 LSB off: in the flash-edge bench at reltol 1e-3, 29 LSB at ss_cold (-119 and +119 mV gave 126 and 131 against 97 and 158), before the hold gate (`signoff sim signoff/parzel.toml flash_edges --corner tt,ss_cold,ff_hot -j 3` on the circuits of commit beff468, schematic). | A flash decision forced to DN at the deadline met a latch that went on to resolve high. When the strobe fell, the NAND of DL and STB released DN at once, while the latch still showed high for two more inverters, so DP = NOR(high_n, DN) pulsed and set Q the other way; the logic had taken k = 1 while the stage-1 DAC followed the new Q. | A nand2_1 holds DN while the latch shows high, and the a21oi_2 became an a31oi_2 (section Comparator). The flash-edge bench gave 1, 1 and 2 LSB at tt, ss_cold and ff_hot at reltol 1e-3, and gives 0, 1 and 0 LSB at 3e-4 in the sign-off run of commit 22b8482, where the comparator hold bench counts no flip (4 before). A three-input NOR with strobe_n on DP also took the pulse away in an earlier trial, but it puts a third series PMOS in every DP path. |
| The first offset search stepped the wrong way, and vectors set inside the loop vanished. | In an ngspice control line, `>` and `<` redirect output, and a vector made after a run belongs to that run's plot. | The testbenches compare with `gt`, `lt` and `eq`, and make every loop vector before the first run. |

## Open items

- The offset at M, about 3 mV sigma, is twice the 1.5 mV decision budget of stage 3 (architecture, section Budgets), and its 3-sigma value uses all of the plus or minus 8 steps of the stage-2 offset trims. Reaching about 1.5 mV needs an input pair near 20 um2 a device, which with 32 fF capacitors gives alpha near 0.35, so the interpolator capacitors, the stage hold capacitance and the trims have to be revisited together.
- The decision at ss_cold takes 3.4 ns of the 5 ns row.
- The thermal noise of the interpolator is not estimated. The kT/C of a top plate alone (about 80 fF) is about 0.23 mV rms a side.
- VTOP is a fixed 1.0 V in the testbenches, and the input common mode follows VDD - 0.8 V. A VTOP of 0.95 V with a low amplifier common mode at ss_cold was not run.
