# Sampling networks

The sampling networks are bottom-plate sampled MIM arrays (cap_mim_m3_1) with low-threshold transmission gates. In every network the top plates leave VTOP on the early phase, and the bottoms move 0.2 ns later, so the sampled charge does not depend on the bottom switches. Each network inverts: a positive input gives a negative top differential. The ports, their order and the phases are exactly those of Blocks, ports and timing, section Leaf cells. The switch sizes and the dead zone at ss_cold are covered in the switches' own notes.

Note that the kit adds 0.15 um to each side of a MIM capacitor, so a 6.92 um square is 100 fF at tt. Every drawn size below includes that edge.

## sample_dac

The stage-1 hold has two arrays, H and L, each of four 100 fF units a side. While PH1 is high the bottoms track VINP (P side) and VINN (N side), and the tops sit on VTOP through PH1E. While PH2 is high each bottom goes to VREFP or VREFN:

| Array, unit | P side | N side |
|---|---|---|
| H, unit 0 | VREFP if A, else VREFN | the opposite |
| H, unit 1 | VREFP if B, else VREFN | the opposite |
| H, units 2 and 3 | VREFN | VREFP |
| L, units 0 and 1 | VREFP | VREFN |
| L, unit 2 | VREFP if A, else VREFN | the opposite |
| L, unit 3 | VREFP if B, else VREFN | the opposite |

The held tops give TOPHP - TOPHN = -alpha1 (Vin - Qlow) and TOPLP - TOPLN = -alpha1 (Vin - Qlow - 0.5), with Qlow = -0.5 + 0.25 k and k = A + B. Units with the same connections share one bottom node and one double-width gate.

A and B are gated with PH2 by one gate each (SA = NOR(AN, PH2B), SAB = NAND(A, PH2), and likewise for the complements). Every select therefore turns on one gate delay after PH2 and releases one fast gate delay after PH2 falls, so no bottom meets two levels. A and B must be settled before PH2 rises and held until PH2 falls.

| Part | Size |
|---|---|
| Units | 16 x 100 fF (6.92 um square) |
| Top-plate capacitors to VSS | 4 x 219 fF (10.32 um square) |
| Input gates | 4 / 8 um a unit |
| Reference gates | 2 / 4 um a unit |
| Top-plate gates | 4 / 8 um |
| Select logic | inv_1 x 2, nor2_2 x 4, nand2_4 x 4 |

## flash

Each flash network has four 27 fF units a side (3.5 um square). While FT is high the bottoms track VINP and VINN, and the tops sit on VTOP through FTE. While FH is high the P-side unit 0 goes to RA, the N-side unit 0 to RB and the other six units to VCM. The output is OUTP - OUTN = -alpha (Vin - (RA - RB) / 4), so the threshold is +125 mV with RA = VREFP, RB = VREFN, and -125 mV with the two swapped. The output should be read at the strobe, 0.5 ns after FH rises at tt and 0.95 ns at ss_cold.

Input gates are 1 / 2 um a unit, RA and RB gates 2 / 4 um, the VCM gates of the three shared units 6 / 12 um, and the top-plate gates 1 / 2 um.

## sample_select and sample_select_small

Each cell has three arrays of two halves a side, H, M and L. Halves are 200 fF (9.85 um square) in sample_select and 60 fF (5.3 um square) in sample_select_small. While PH is high, both halves of the H array track H, both halves of the L array track L, and the M array tracks H with one half and L with the other. H and L therefore carry three halves each for the whole phase, and nothing is switched onto them after the decision. In HOLD each array's P bottoms are shorted to its N bottoms, so each array top holds -alpha times the mean of its two halves' sampled differentials: -alpha H, -alpha M and -alpha L.

The decision picks which array tops reach the two amplifier inputs (TOPHP, TOPHN, TOPLP, TOPLN), through p switches:

| Decision | H amplifier input | L amplifier input | Held pair on the amplifier inputs |
|---|---|---|---|
| DP (d = 1) | M array | L array | (M, L), inverted |
| DN (d = 0) | H array | M array | (H, M), inverted |

DP sets and DN clears a NOR latch in the cell (SEL, SELB), which holds the selection through the hold phase until the next decision. While the stage tracks, every array top and every amplifier input sits on VTOP through its own gate, so a change of selection during the track phase moves no sampled charge, and the selection before the decision does not matter. Every amplifier input and every array top in sample_select carries one junction more through an always-off switch, so that H and L see the same parasitic in either configuration. sample_select_small leaves these switches out, because the 0.3 % of alpha that H and L then differ in one configuration is worth 0.01 LSB from stage 5 on.

The tops return to VTOP on PHE (PH2E) about 2.4 ns (tt) and 3.3 ns (ss_cold) before the bottoms leave their short on PH (PH2L). The shorts are three times as wide as the charge alone needs (twice in sample_select_small), so that more of the last sample has left the arrays when the bottoms reach H and L. Each amplifier input also has its own small reset gate to VTOP, so its last held value does not have to leave through the select switch.

| Gate | sample_select | sample_select_small |
|---|---|---|
| track, one half (n / p) | 4 / 8 um | 2 / 4 um |
| track, two halves | 8 / 16 um | 4 / 8 um |
| hold short, one half | 12 / 24 um | 4 / 8 um |
| hold short, two halves | 24 / 48 um | 8 / 16 um |
| array top | 4 / 8 um | 2 / 4 um |
| amplifier input reset | 1 / 2 um | 0.42 / 0.84 um |
| select (p only) | 1 um | 0.42 um |

### Why the select moved to the tops

The earlier cell had two arrays and two dummy halves a side. The selectable halves and dummies waited on VCM until the decision and were then switched onto H and L. At ss_cold that switching took 133 mV off H1 about 4 ns before stage 2 sampled it, and H1 and L1 held only 0.78 to 0.81 of their settled values (design review, R4). The halves that joined late also sampled a little differently from those that had tracked all phase. On a die without mismatch the tops of the H array then held M + 0.4 mV and those of the L array M - 0.5 mV at ss_cold, with 2.2 and 3.0 mV of lag in the tracking and late halves. Together with the rest of that kick's settling, the untrimmed difference of H's and L's zero-crossings moved by -2.0 mV from 27 C and 1.8 V to ss_cold, and frozen trim codes cannot follow that. That is the drift of the trims note (section Stage-2 trim bench). With the three arrays the same die gives zero-crossings within 0.12 mV of each other under every supply and temperature (table below).

| Stage 2, nominal devices, ss models, trims at mid code | H's zero (mV) | L's zero (mV) | alpha, H and L |
|---|---|---|---|
| two arrays and dummies, 1.8 V, 27 C | -0.15 | +0.21 | 0.786, 0.786 |
| two arrays and dummies, 1.62 V, -40 C | -1.20 | +1.19 | 0.763, 0.764 |
| three arrays, 1.8 V, 27 C | +0.28 | +0.29 | 0.797, 0.793 |
| three arrays, 1.62 V, -40 C | +0.33 | +0.22 | 0.798, 0.791 |

These come from the schematic, in a one-off session of the pair_trim bench's deck (stage 2 behind clockgen, nominal devices, `option temp` and the supplies altered in one process, positions 0.02 to 0.98 of the span), with the top differentials saved. It is not kept. The three-array rows were run before the top gates and shorts were widened. The alpha of the two rows differs because each is fitted on the three small points nearest the threshold, of which the first follows a change of decision.

### Memory of the last sample

`make select-memory CORNER=ss_cold` feeds stage 2 alone (clockgen's phases, nominal devices, schematic, at reltol 1e-3) the same DC input after a cycle of each decision: positions 0.25 and 0.75 of the span, each after d = 1 and after d = 0. Each output is referred to the stage input through its amplifier's gain from the same run, and every residue is read 0.1 ns before the edge that samples it.

| Cell | memory_mv (worst of four) |
|---|---|
| two arrays and dummies | 0.36 |
| three arrays, shorts as the track gates, no reset gate on the amplifier inputs | 1.52 |
| three arrays, shorts as the track gates | 1.19 |
| three arrays, shorts three times as wide (the cell as drawn, circuits of commit cf06773) | 0.69 |
| three arrays, top p gates 16 um | 0.27 |
| three arrays, top p gates 16 um, shorts three times as wide | 0.12 |

With the first three-array sizes the previous cycle's top charge had not left the bottoms when the short opened, and all three halves on each input carried it, where the earlier cell reset two of them to VCM. The rows with wider shorts or top gates were first run in scratch copies with only the netlist's widths changed, which are not kept. Top p gates of 16 um (8 um in sample_select_small) took the memory down to 0.12 mV, but with them the convert bench gave 9 and 25 LSB at single levels at ff_hot, where a stage-3 decision fell the wrong way on a large M (failures below). The cause was not found, so the cell keeps 8 um top gates and the memory of the row marked as drawn.

## Loads for the integration

| Cell | Top-node parasitic (tt, ss_cold, ff_hot) | Load assumed on each top node |
|---|---|---|
| sample_dac | 9.6, 10.0, 9.2 fF | 200 fF pair input and 60 fF offset trim |
| flash | 4.5 fF at tt | 5 fF comparator input |
| sample_select | 19.5, 20.3, 18.6 fF | 60 fF pair input |
| sample_select_small | 9.6, 10.1, 9.2 fF | 20 fF pair input |

With a pair input capacitance Cin on each top node, alpha is 2 Ch / (2 Ch + Cin + Cp) in sample_select and sample_select_small (Ch is one half, Cp the parasitic), and 400 fF / (400 fF + 219 fF + Cin + Ctrim + Cp) in sample_dac. The flash value is worked out by hand from its alpha.

Charge drawn from each phase per edge, divided by VDD, was measured once at tt by integrating each phase source's current over one edge, in a copy of the residue testbenches that is not kept:

| Cell | Input and equivalent load |
|---|---|
| sample_dac | PH1 55 fF, PH1B 120 fF, PH1E 13 fF, PH1EB 35 fF, PH2 45 fF, PH2B 45 fF, A 14 fF |
| sample_select (the two-array cell) | PH 14 fF, PHB 42 fF, PHE 13 fF, PHEB 35 fF, HOLD 13 fF, HOLDB 35 fF, DP 6 fF |

The flash and sample_select_small phase loads were not measured. They are roughly a quarter and a half of those of sample_dac and sample_select.

## Testbenches

All benches are listed in benches/sampling.toml and run through signoff's simulator. Phases are PWL sources through 50 ohm with 0.2 ns edges in the tt timing of Blocks, ports and timing, with CLK rising at 0. Inputs come through 200 ohm with 1 ns edges. VREFP, VREFN and VCM come through 50 ohm, and VTOP is 1.0 V through 50 ohm at every corner.

| Target | Bench | What it prints |
|---|---|---|
| `make sweep-switches` | switch_ron | on-resistance against voltage and its worst |
| `make sweep-flash` | flash_threshold | both thresholds at the tt strobe (pos_mv, neg_mv), at the ss_cold strobe (pos_late_mv, neg_late_mv) and at the end of FH (pos_settled_mv, neg_settled_mv), and alpha |
| `make sample-dac` | sample_dac_residue | alpha1 fitted to both residues, the worst error against -alpha1 (Vin - Qlow) and -alpha1 (Vin - Qlow - 0.5), the span and the top-node parasitic |
| `make sample-select` | sample_select_residue, sample_select_small_residue | alpha and the worst error for DN and DP through the pair's output resistance, alpha and error with a stiff source, and the top-node parasitic |

flash_threshold steps the input by 25 mV a cycle from -250 to +250 mV, moving it while the networks hold, and finds each zero-crossing by linear interpolation. A record that crosses zero other than once prints an error and no figure. sample_dac_residue runs k = 0, 1 and 2, each at two inputs. sample_select_residue runs DP and DN at four inputs, plus both decisions at M = 0. H and L sit at VDD - 0.8 V (0.82 to 1.18 V), driven through 7.3 kohm (16 kohm in the small cell), the load resistance of the previous pair at 110 uA (50 uA). A second copy of the network is driven through 200 ohm and gives the stiff-source figures.

The benches read values from linearized vectors, not with .meas, because a control-mode .meas prints its own `name = value` line, which signoff would take as a figure. An index outside a vector stops the run with an error.

## Results

Every figure below comes from the schematic with estimated wire loads. Commands are `make sweep-flash`, `make sample-dac` and `make sample-select`, which run `signoff sim benches/sampling.toml BENCH --corner CORNER` for tt, ss_cold and ff_hot in turn.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| flash_threshold.pos_mv / neg_mv | 124.53 / -124.53 | 140.66 / -140.66 | 124.98 / -124.98 |
| flash_threshold.pos_late_mv / neg_late_mv | 124.98 / -124.98 | 125.63 / -125.63 | 124.98 / -124.98 |
| flash_threshold.pos_settled_mv / neg_settled_mv | 124.98 / -124.98 | 125.01 / -125.01 | 124.98 / -124.98 |
| flash_threshold.alpha | 0.918 | 0.923 | 0.906 |
| sample_dac_residue.alpha1 | 0.450 | 0.469 | 0.429 |
| sample_dac_residue.span_mv | 225.0 | 234.4 | 214.6 |
| sample_dac_residue.error_high_mv / error_low_mv | 0.0007 / 0.0007 | 0.0014 / 0.0016 | 0.0009 / 0.0009 |
| sample_select_residue.alpha / alpha_stiff | 0.819 / 0.834 | 0.824 / 0.850 | 0.807 / 0.816 |
| sample_select_residue.error_dn_mv / error_dp_mv | 0.52 / 0.49 | 3.52 / 3.23 | 0.09 / 0.03 |
| sample_select_residue.error_stiff_mv | 0.033 | 0.009 | 0.050 |
| sample_select_small_residue.alpha / alpha_stiff | 0.797 / 0.800 | 0.814 / 0.820 | 0.775 / 0.778 |
| sample_select_small_residue.error_dn_mv / error_dp_mv | 0.31 / 0.07 | 0.81 / 0.58 | 0.35 / 0.05 |
| sample_select_small_residue.error_stiff_mv | 0.26 | 0.20 | 0.32 |

The sample_select rows above come from the three-array cell (circuits of commit cf06773, `signoff sim benches/sampling.toml sample_select_residue sample_select_small_residue --corner tt,ss_cold,ff_hot`), with the bench's bottoms leaving their short 1 ns after the tops return to VTOP, as PH2L follows PH2E in the stages. The mismatch, crossing and kT/C figures below for sample_select and sample_select_small were run on the two-array cell and have not been rerun.

Mismatch, five samples at tt, from `signoff sim benches/sampling.toml BENCH --corner tt --samples 5`:

| Figure | Range |
|---|---|
| flash_threshold.pos_mv / neg_mv | 124.82 to 125.27 / -125.30 to -124.19 |
| sample_dac_residue.error_high_mv / error_low_mv | 0.04 to 0.14 / 0.09 to 0.16 |
| sample_select_residue.error_stiff_mv | 0.04 to 0.37 |
| sample_select_small_residue.error_stiff_mv | 0.19 to 0.75 |

The errors with mismatch are offsets at the top plates, mostly from unequal charge injection of the top-plate gates.

## kT/C

ngspice devices are silent in transient, so the sampled noise is a hand estimate of the top-plate gate's kT/C on the whole top node, at 300 K:

| Network | Top node a side | Differential at the tops | At the network input |
|---|---|---|---|
| sample_dac | 0.89 pF | 96 uV rms | 0.21 mV rms |
| flash | 0.12 pF | 0.27 mV rms | 0.29 mV rms |
| sample_select | 0.47 pF | 0.13 mV rms | 0.16 mV rms |
| sample_select_small | 0.15 pF | 0.24 mV rms | 0.29 mV rms |

## Crossings

The crossings are ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures come from the schematic with `make crossings-flash`, `make crossings-sample-dac` and `make crossings-sample-select`, which run `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2` with flash_threshold, sample_dac_residue, and sample_select_residue with sample_select_small_residue (`make crossings` runs them with every other block). The phases are the testbenches' own PWL sources in the tt timing.

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| flash_threshold.alpha | | 0.929 | 0.905 | 0.898 | 0.930 |
| flash_threshold.pos_mv / neg_mv, read at 0.5 ns | | 124.29 / -124.29 | 124.89 / -124.89 | 134.65 / -134.65 | 124.98 / -124.98 |
| flash_threshold.pos_late_mv / neg_late_mv, read at 0.95 ns | +-125 within 9 | 125.00 / -125.00 | 124.93 / -124.93 | 125.19 / -125.19 | 124.99 / -124.99 |
| flash_threshold.pos_settled_mv / neg_settled_mv | +-125 within 9 | 125.00 / -125.00 | 124.93 / -124.93 | 125.01 / -125.01 | 124.99 / -124.99 |
| sample_dac_residue.alpha1 | | 0.469 | 0.429 | 0.429 | 0.469 |
| sample_dac_residue.span_mv | | 234.5 | 214.5 | 214.4 | 234.6 |
| sample_dac_residue.error_high_mv / error_low_mv | | 0.0002 / 0.0002 | 0.0034 / 0.0034 | 0.0004 / 0.0005 | 0.0008 / 0.0008 |
| sample_dac_residue.top_parasitic_ff | | 9.7 | 9.5 | 10.0 | 9.2 |
| sample_select_residue.alpha | at least 0.75 | 0.825 | 0.813 | 0.805 | 0.830 |
| sample_select_residue.alpha_stiff | | 0.867 | 0.834 | 0.833 | 0.868 |
| sample_select_residue.error_dn_mv / error_dp_mv | | 0.33 / 0.47 | 0.27 / 0.16 | 0.45 / 0.34 | 0.23 / 0.36 |
| sample_select_residue.error_stiff_mv | | 0.002 | 0.017 | 0.003 | 0.011 |
| sample_select_small_residue.alpha | at least 0.75 | 0.824 | 0.791 | 0.788 | 0.828 |
| sample_select_small_residue.alpha_stiff | | 0.840 | 0.798 | 0.796 | 0.843 |
| sample_select_small_residue.error_dn_mv / error_dp_mv | | 0.34 / 0.21 | 0.21 / 0.13 | 0.21 / 0.13 | 0.25 / 0.17 |
| sample_select_small_residue.error_stiff_mv | | 0.001 | 0.039 | 0.006 | 0.018 |

The flash limit is three times the comparator's own offset sigma (2.78 mV at its input, Comparator and interpolator design notes, section Results), referred to the network input through alpha, about 9 mV. The alpha limit is that of stages 2 to 7 in the architecture (section Levels). Every limit is met at every crossing.

The flash reads are taken 0.5 ns and 0.95 ns after FH starts to rise. At the crossings clockgen strobes the flash comparators 0.84 to 1.18 ns after FH crosses mid-supply (Clock generator design notes, section Results), which is never more than 0.01 ns before the 0.95 ns read, so the thresholds at the strobe lie between the 0.95 ns and the settled figures. The 0.5 ns read comes before every strobe of the present clock generator. At ss_rclow it gives 134.65 mV because the VCM units settle slowly at ss and -40 C, as at ss_cold (section Failures met).

sample_dac has no limit of its own. With the pair_s1 gain at the same crossing (residue-pair note, section Crossings), a1 = alpha1 times the gain is 1.101 at ss_cold_1v98, 0.899 at ff_hot_1v62, 0.937 at ss_rclow and 1.063 at ff_rchigh, against 0.900 to 1.103 at tt, ss_cold and ff_hot. The select errors through the pair's output resistance stay below the 0.90 mV of ss_cold.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| Plain gates at ss_cold peaked at 1.03 Mohm near 0.9 V | dead zone of design review R12 | low-threshold gates everywhere |
| alpha1 was 0.462 at tt | the first top-plate capacitor was sized without the kit's 0.15 um edge | 219 fF plates, alpha1 0.450, and every MIM now drawn with the edge included |
| At ss_cold with the tt non-overlap, the reference selects released their p gates 80 ps after PH1B started to fall | nand2_2 too slow on 50 fF | nand2_4, which releases 20 ps before |
| Flash thresholds at ss_cold read at the tt strobe are 140.7 mV | the VCM units settle slowly at ss_cold | None. Read at the ss_cold strobe they are 125.6 mV, and the flash tolerance is 125 mV either way |
| The untrimmed offset difference of stage 2 moved by -1.5 to -3.0 mV from 27 C and 1.8 V to ss_cold on every die, so codes frozen at 27 C missed the row there (trims note) | the two-array select switched halves reset to VCM onto H and L after the decision; the kick and the late halves' own settling left H's and L's zero-crossings apart by an amount that grows at low supply and cold | three arrays that track H, M and L for the whole phase, and the select moved to the array tops |
| select memory 1.52 mV at ss_cold with the first three-array cell, against 0.36 mV before | the last sample's top charge had not left the bottoms of all three halves on each input when the short opened | shorts three times as wide and a reset gate on each amplifier input, 0.69 mV (see the table above for the figure as drawn) |
| with top p gates of 16 um the convert bench gave 9 and 25 LSB at single levels at ff_hot (codes that show one decision in stage 3 or 4 falling the wrong way and the later stages saturating), and 1 LSB with 8 um | not found | 8 um top gates kept, the memory stays at the as-drawn figure |

The release check was a one-off run of a copy of sample_dac_residue that measured the gate edges. That copy is not kept.

## Open items

- sample_select through the pair's output resistance (sample_select_residue, with DC sources that do not reset each phase) shows errors up to 3.8 mV at ss_cold, against 0.015 mV with a stiff source, because all three halves on each input now settle from their short through the source's 7.3 kohm. In the stages the source starts from zero each phase and every half settles with it, so this is a common gain, and the stage benches (pair_trim, select_memory, stage12_settling) are the ones that show the zero-crossings.
- Why 16 um top gates broke single conversions at ff_hot is not known.
- These were not run: the phases from clockgen, the ss_cold timing stretched 1.9 times (apart from the flash late-strobe figure), mismatch at ss_cold and ff_hot, the crossings (apart from switch_ron at 1.62 V), VTOP other than 1.0 V, comparator kickback, input-tracking distortion with a 1.9 MHz sine, .noise and leakage at ff_hot.
