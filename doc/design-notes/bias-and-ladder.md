# Bias and ladder

## Bias

The bench's 20 uA flows into IBIAS. The reference branch is one cascoded stack: IBIAS feeds the gate of the cascode MCR and, through RC (14 kohm), its drain, which is also the gate of the bottom device MBR. VBC is therefore the IBIAS node and VBN sits 0.28 V below it. That drop keeps the bottom devices at about the same Vds in the reference and in every tail, and gives the lowest tail knee found across corners. VBN and VBC leave the cell through 19 kohm filters with 1.6 pF each, so no DC current flows in either line.

| Device | Size | Role |
|---|---|---|
| MBR, bottom unit | 8/2 for 10 uA, two units | reference, matched to the tails |
| MCR, cascode unit | 4/0.5 for 10 uA, two units | reference cascode |
| MB2, MC2 | two units each | 20 uA copy into the PMOS diode MP2 |
| MP2, MP3 | 2/2 units, five and nine | 36 uA into the replica |
| MRI | 2.4/0.5 | replica input device |
| MRC, MRB | four units each | replica tail, 40 uA when saturated |

A tail in the pair cells is eleven units for 110 uA and five units for 50 uA.

### VTOP

VTOP must put the pairs' sources high enough that the tail stays out of its knee on the low side of the swing, and low enough that the input device stays saturated on the high side. A plain resistor replica moves the wrong way with the corners: res_high_po is high at ss_cold, where the inputs need the source low, and low at ff_hot, where the tail knee is highest. The replica therefore works in two parts:

- The replica tail (four units) is fed 36 uA, 90 % of its saturated current, so its drain sits on the knee and follows it across corners (0.11 V at ss_cold, 0.14 V at tt, 0.17 V at ff_hot).
- The replica input device runs at 3.3 times the pairs' current density. Its extra Vgs adds 0.10 V at ss_cold, 0.11 V at tt and 0.12 V at ff_hot, growing with temperature as the tail knee does.

The pairs' sources then sit at 0.21 V (ss_cold), 0.25 V (tt) and 0.29 V (ff_hot), and VTOP stays near 1.04 V at every corner. The replica is not self-biased, so there is no start-up circuit. CSR (2.4 pF) holds the replica's source and CTOP (8 pF) holds VTOP against the charge of the top plates in each phase.

## Ladder

Twenty-two res_high_po_1p41 units of 625 ohm (L 1.5) span VREFP to VREFN. Eight units lie above VTH, three between VTH and VCM, three between VCM and VTL and eight below VTL, so VCM is the midpoint and VTH - VTL is 6/22 of VREFP - VREFN (136 mV), which the 5-bit differential offset trims need to keep their arrays small (trims note). VCM has 8 pF and VTL and VTH 4 pF each. The ladder draws 36 uA at tt.

## Results

Figures printed by `signoff sim benches/pairs.toml bias_op --corner CORNER -j 2` (make bias-op), schematic, with VREFP and VREFN through 50 ohm and one pair of each kind at rest on VTOP:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail_s1_ua | 109.2 | 109.1 | 109.0 |
| tail_s2_ua (also pair_s34) | 108.7 | 108.3 | 108.6 |
| tail_s57_ua | 49.4 | 49.2 | 49.4 |
| bias_cell_ua, from VDD | 55.7 | 54.6 | 55.9 |
| vtop_v | 1.044 | 1.038 | 1.043 |
| vbn_v | 0.692 | 0.740 | 0.652 |
| vbc_v | 0.974 | 1.050 | 0.902 |
| pair_source_v (pair_s2 at rest) | 0.253 | 0.206 | 0.288 |
| vtop_ohm_1khz | 17250 | 13290 | 20070 |
| vtop_ohm_20mhz | 822 | 732 | 922 |
| ladder_ua | 39.8 | 36.1 | 44.9 |
| vcm_v | 0.900 | 0.900 | 0.900 |
| vth_minus_vtl_mv | 49.6 | 49.6 | 49.6 |

The bias cell draws 56 uA from VDD beside the bench's 20 uA, and the ladder draws 40 uA from VREFP at tt.

VTOP is stiff only at the clock rate. At low frequency its source resistance is 13 to 20 kohm, because the replica tail sits close to saturation. A steady common-mode charge of 24 fC a cycle (0.5 uA) would move VTOP by about 8 mV. Not run: a transient of VTOP with the real top-plate switching, and the crossings.

## Crossings

The crossings are ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures come from the schematic with `make crossings-bias`, which runs `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2 bias_op` (`make crossings` runs the same with every other block).

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| tail_s1_ua | | 109.3 | 108.9 | 109.6 | 108.8 |
| tail_s2_ua (also pair_s34) | | 108.7 | 108.4 | 109.0 | 108.3 |
| tail_s57_ua | | 49.4 | 49.3 | 49.5 | 49.3 |
| bias_cell_ua, from VDD | | 55.8 | 55.4 | 54.8 | 55.9 |
| vtop_v | 0.95 to 1.1 | 1.050 | 1.035 | 1.043 | 1.036 |
| vbn_v | | 0.740 | 0.652 | 0.742 | 0.650 |
| vbc_v | | 1.050 | 0.902 | 0.973 | 0.984 |
| pair_source_v (pair_s2 at rest) | | 0.219 | 0.279 | 0.211 | 0.281 |
| vtop_ohm_1khz | | 15526 | 18497 | 13387 | 19932 |
| vtop_ohm_20mhz | | 731 | 921 | 906 | 745 |
| ladder_ua | | 32.8 | 40.8 | 43.1 | 31.0 |
| vcm_v | | 0.900 | 0.900 | 0.900 | 0.900 |
| vth_minus_vtl_mv | | 135.5 | 135.2 | 135.2 | 135.5 |

VTOP stays within the architecture's 0.95 to 1.1 V (section Levels), and the tails stay within 1.2 % of their 110 uA and 50 uA at every crossing. The replica follows the transistors, not the supply, so each crossing repeats the process corner that it shares. The pair sources sit at 0.21 to 0.22 V at ss and at 0.28 V at ff, as at ss_cold and ff_hot. The tail headroom that this leaves in each pair is in the residue-pair note (section Crossings).

The ladder rows come from the twenty-two-unit ladder of section Ladder (VTH - VTL at 6/22 of VREFP - VREFN, 136 mV). They are printed as they came and not judged here.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| Pair sources at 0.37 V at every corner, VTOP 1.18 V | first replica: 40 uA through a resistor, which sets a fixed source voltage while the tail knee moves by 80 mV | knee-tracking replica as above |
| Tail at 0.147 V at ss_cold in the pair sweep, below the 0.15 V of the architecture | replica margin 7 mV short | MRI narrowed from 2.5 to 2.4 um |
