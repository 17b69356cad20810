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

Each cell has two arrays of two halves a side, plus two dummy halves a side. Halves are 200 fF (9.85 um square) in sample_select and 60 fF (5.3 um square) in sample_select_small. When PH rises, H-array half 1 tracks H and L-array half 2 tracks L. The selectable halves (H-array half 2, L-array half 1) and the dummies wait on VCM until a decision:

| Decision | Selectable halves | Dummies | Held pair on the tops |
|---|---|---|---|
| DP (d = 1) | on L | on H | (M, L), inverted |
| DN (d = 0) | on H | on L | (H, M), inverted |

H and L therefore always carry three halves each. In HOLD each half's P bottom is shorted to its N bottom, so each array's top differential is -alpha times the mean of its two halves' sampled differentials. The dummy tops are tied to VTOP through an always-on gate equal to the top-plate gate.

DP and DN are gated with PH in the cell, in the order a decision needs. RESET = NOR(PHB, DP, DN) releases the selectable halves from VCM one gate after the decision. SELP = NOR(DPB, PHB, RESET) waits for RESET to fall, and SELPB follows through an inverter. PARK = O21AI(DP, DN, PH) releases the dummies from VCM ahead of SELP. At tt the p gates of the select switch 0.8 ns after DP crosses mid-supply, and 1.5 ns after at ss_cold, in both cases after the VCM gates are off. When PH falls the dummies return to VCM while SELP is still releasing. This happens after PHE has fallen, so it cannot disturb the sample.

The select acts only on the gated decision, never on the held one. `make select-memory CORNER=ss_cold` feeds stage 2 alone (PWL phases timed as clockgen makes them at ss_cold, nominal devices, schematic) the same DC input after a cycle of each decision: positions 0.25 and 0.75 of the span, each after d = 1 and after d = 0. Each output is referred to the stage input through its amplifier's gain from the same run (1.72 and 1.76), and every residue is read 0.1 ns before the edge that samples it. The four differences were +0.16, +0.36, -0.17 and -0.26 mV, at most 0.09 LSB (run build/signoff/converter.sim.select_memory, ss_cold, reltol 1e-3). The same run shows that the input does not settle through the 7 kohm that stands for stage 1: H1 is kicked when the track phase starts and again when the halves are selected, and at the sampling edge it is 412 mV against the 450 mV of its source. This is common to H and L, so it scales the stage's gain rather than moving a zero-crossing. Halves that charged from the previous decision's residue for 3.5 ns, as a select driven by the held latch would, would have moved the outputs by about 23 mV (3 LSB).

Gates are 4 / 8 um for track, select, hold and top plate, and 2 / 4 um for the VCM reset in sample_select. In sample_select_small each is half as wide.

## Loads for the integration

| Cell | Top-node parasitic (tt, ss_cold, ff_hot) | Load assumed on each top node |
|---|---|---|
| sample_dac | 9.6, 10.0, 9.2 fF | 200 fF pair input and 60 fF offset trim |
| flash | 4.5 fF at tt | 5 fF comparator input |
| sample_select | 9.6, 10.0, 9.1 fF | 60 fF pair input |
| sample_select_small | 6.0, 6.2, 5.6 fF | 20 fF pair input |

With a pair input capacitance Cin on each top node, alpha is 2 Ch / (2 Ch + Cin + Cp) in sample_select and sample_select_small (Ch is one half, Cp the parasitic), and 400 fF / (400 fF + 219 fF + Cin + Ctrim + Cp) in sample_dac. The flash value is worked out by hand from its alpha.

Charge drawn from each phase per edge, divided by VDD, was measured once at tt by integrating each phase source's current over one edge, in a copy of the residue testbenches that is not kept:

| Cell | Input and equivalent load |
|---|---|
| sample_dac | PH1 55 fF, PH1B 120 fF, PH1E 13 fF, PH1EB 35 fF, PH2 45 fF, PH2B 45 fF, A 14 fF |
| sample_select | PH 14 fF, PHB 42 fF, PHE 13 fF, PHEB 35 fF, HOLD 13 fF, HOLDB 35 fF, DP 6 fF |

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
| sample_select_residue.alpha / alpha_stiff | 0.820 / 0.852 | 0.810 / 0.867 | 0.816 / 0.835 |
| sample_select_residue.error_dn_mv / error_dp_mv | 0.27 / 0.29 | 0.90 / 0.87 | 0.13 / 0.25 |
| sample_select_residue.error_stiff_mv | 0.006 | 0.005 | 0.013 |
| sample_select_small_residue.alpha / alpha_stiff | 0.810 / 0.821 | 0.820 / 0.840 | 0.793 / 0.799 |
| sample_select_small_residue.error_dn_mv / error_dp_mv | 0.26 / 0.17 | 0.42 / 0.28 | 0.17 / 0.11 |
| sample_select_small_residue.error_stiff_mv | 0.008 | 0.005 | 0.022 |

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

The release check was a one-off run of a copy of sample_dac_residue that measured the gate edges. That copy is not kept.

## Open items

- sample_select through the pair's output resistance shows errors up to 0.9 mV at ss_cold, against 0.006 mV with a stiff source. The select kick settles for 18 ns in these benches. At ss_cold the decision comes by 17 ns and the sample at 21 ns, which leaves about one time constant. Design review R4 treats this as a common gain of H and L, and the stage benches must show that it is.
- These were not run: the phases from clockgen, the ss_cold timing stretched 1.9 times (apart from the flash late-strobe figure), mismatch at ss_cold and ff_hot, the crossings (apart from switch_ron at 1.62 V), VTOP other than 1.0 V, comparator kickback, input-tracking distortion with a 1.9 MHz sine, .noise and leakage at ff_hot.
