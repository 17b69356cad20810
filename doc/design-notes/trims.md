# Trims

## Offset trim

offset_trim_s1 and offset_trim_s2 are binary MIM arrays on the amplifier-input top plates TOPP and TOPN. While HOLD is low every bottom plate sits on VTL. When HOLD rises, the bottom of each unit whose bit is set moves to VTH, so the top plate on that side moves by C*(VTH - VTL)/Ctop. VTH - VTL is a tenth of VREFP - VREFN, taken from the ladder, so the step is a ratio of the references and of capacitors and holds over supply and temperature.

| Side | Units | Bit |
|---|---|---|
| TOPP | 1, 2, 4 | B0, B1, B2 |
| TOPP | 1 (dummy, bottom always on VTL) | none |
| TOPN | 8 | B3, weighs -8 |

Each side carries eight units, so both top plates see the same capacitance. A positive code raises TOPP against TOPN, and the amplifier inverts it at its output. The code is two's complement from -8 to +7.

| Cell | Unit | Top plate assumed | Step at the amplifier input |
|---|---|---|---|
| offset_trim_s1 | 1.96 x 1.96 um (8.9 fF) | 890 fF a side | 0.5 mV |
| offset_trim_s2 | 2.15 x 2.15 um (10.6 fF) | 530 fF a side | 1.0 mV |

The trim adds 71 fF (stage 1) and 85 fF (stage 2) to each top plate. Each bottom plate is driven by a pair of lvt transmission gates (nfet 1/0.15, pfet 2/0.35) from a NAND2 of HOLD and the bit and an inverter. The levels sit near 0.9 V, where standard-threshold gates barely conduct at ss_cold. HOLDB is not used inside the cell. It is kept so that the port list matches the other hold-phase cells.

The bench (benches/trim_offset_s1.sp, benches/trim_offset_s2.sp) builds the top plate from the real pair, the trim cell and a MIM capacitor for the rest of the top plate, resets both plates to VTOP through lvt switches, raises HOLD and reads TOPP - TOPN 19 ns later. The ladder supplies VTL and VTH from VREFP and VREFN through 50 ohm. The step is the difference between codes +7 and -8 over 15, so the charge injection of the reset switches cancels.

Figures printed by `signoff sim benches/pairs.toml trim_offset_s1 trim_offset_s2 --corner CORNER -j 2` (schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv, stage 1 | 0.493 | 0.541 | 0.444 |
| step_mv, stage 2 | 0.983 | 1.054 | 0.910 |
| shift at code -8, stage 1 (mV) | -3.94 | -4.31 | -3.55 |
| shift at code +7, stage 1 (mV) | 3.45 | 3.81 | 3.11 |
| shift at code -8, stage 2 (mV) | -7.86 | -8.37 | -7.28 |
| shift at code +7, stage 2 (mV) | 6.89 | 7.44 | 6.37 |
| shift at code 0, stage 2 (mV) | 0.007 | 0.067 | -0.001 |
| VTH - VTL (mV) | 49.6 | 49.6 | 49.6 |

The step moves by about 10 % between process corners because the small units gain more from the MIM edge than the large top-plate capacitors, and the gate capacitance of the pair does not follow the MIM corner. The codes are found at 27 C at each process corner, so this spread does not matter. The model has no temperature coefficient for the MIM, and the step changes only with the pair's input capacitance over temperature.

## Gain trim

The gain trim is the trim section at the VDD end of every load in pair_s1 and pair_s2, described in the residue-pair note. G[4:0] is unsigned, code 16 is the middle, and the gain of H falls as the code rises, by about 0.2 % a code.

Figures printed by `signoff sim benches/pairs.toml pair_gain_trim_s1 pair_gain_trim_s2 --corner CORNER -j 2` (`make pair-gain-trim`), schematic, output reset in place with its gates off. The bench sets every code from 0 to 31 on H and takes the small-signal gain of H over that of L, which sits at code 16. A step is the change of that ratio between two adjacent codes, over the smaller of the two, and a step that does not lower the gain counts as non-monotonic. The switch share is the drop across each switch over the drop across its branch, with every switch on (code 31).

| Figure | pair_s1 tt | pair_s1 ss_cold | pair_s1 ff_hot | pair_s2 tt | pair_s2 ss_cold | pair_s2 ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| ratio at code 0 | 1.0377 | 1.0381 | 1.0369 | 1.0368 | 1.0367 | 1.0362 | |
| ratio at code 31 | 0.9685 | 0.9681 | 0.9691 | 0.9691 | 0.9691 | 0.9696 | |
| largest step (%) | 0.241 | 0.243 | 0.236 | 0.235 | 0.234 | 0.231 | at most 0.25 |
| smallest step (%) | 0.206 | 0.209 | 0.202 | 0.202 | 0.203 | 0.200 | |
| range above code 16, at code 0 (%) | 3.78 | 3.81 | 3.69 | 3.68 | 3.67 | 3.62 | at least 3 |
| range below code 16, at code 31 (%) | 3.15 | 3.19 | 3.09 | 3.09 | 3.09 | 3.04 | at least 3 |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| largest switch share (%) | 0.94 | 1.14 | 0.86 | 0.94 | 1.14 | 0.86 | at most 5 |
| section share of the load at code 16 (%) | 60.0 | 59.9 | 60.0 | 60.0 | 59.9 | 60.0 | |

Every limit is met at every corner. The narrowest margin is the range below code 16 in pair_s2 at ff_hot (3.04 %), where the output resistance of the input devices is lowest. The largest share is always the branch-0 switch, the narrowest device.

## Open items

- The ranges of plus or minus 4 mV (stage 1) and 8 mV (stage 2) cover little more than 1.5 sigma of the amplifier offsets seen in the 12-sample mismatch run (residue-pair note).
- The settling of the trimmed pairs depends on the gain code (residue-pair note).
