# Stage 2 layout design notes

Stage 2 (subcircuit stage_trim with its interpolator, comparator, sample_select, two offset_trim_s2 and pair_s2) is drawn by one Magic Tcl script, layout/stage_trim.tcl. `make layout` runs Magic in batch on it and writes build/layout/stage_trim.gds, and the LVS schematic build/layout/stage_trim.spice. That schematic contains the five leaf netlists as subcircuits, without their estimated wire loads (the CW capacitors), followed by spice/stage_trim.sp. `make layout` also writes build/layout/stage_bench_cells.spice, the clock generator, bias and ladder schematics as subcircuits for the testbench. `make all` builds all three, and `make layout` takes 13 s of CPU (`time make layout`: 13.3 s real, 12.7 s user). `make layout-picture` draws doc/stage_trim_layout.png from the GDS with KLayout.

Every device is drawn by the kit's own Magic device procedures, one generated cell for each size, each MOS with its own guard ring. Standard cells are the kit's sky130_fd_sc_hd cells, with a tapvpwrvgnd_1 before every cell. There is no router: the script places each device by hand and brings every terminal out on a fixed pattern of wires described below.

## Floorplan

The stage is a stack of rows, each one Magic cell, with a routing channel between each two rows. From the bottom:

| Rows | Contents |
|---|---|
| interpolator_n, _p, _c | interpolator switches, NMOS then PMOS, and its four capacitors |
| comparator_n1, _n2, _p, _logic | input pair, tail, latch and reset devices, then the strobe buffer, sensing and gating cells |
| select_track_n, _track_p, _short_n, _short_p | sample_select track switches and hold shorts, which reach the stage inputs and the array bottoms |
| select_ring_bottom, _caps1, _caps2, _ring_top | the twelve capacitor halves inside a ring of dummies |
| select_top_n, _top_p, _logic | top switches, select switches and amplifier-input reset gates, then the NOR latch |
| xtrim_h_*, xtrim_l_* | each offset trim: logic, level switches, bit switches, binary capacitors |
| pair_tail, _cascode, _input, _reset, _loads, _branches, _switches, _logic | residue pair |

The switches on the array tops sit above the array, between it and the trims and the pair, so that the array tops and the amplifier inputs (TOPHP, TOPHN, TOPLP, TOPLN) do not cross the array.

Each terminal ends in a via pad. Drains and top gate contacts go up on metal2, sources, bottom gate contacts and the bulk (guard ring) go down, capacitor plates go up and down on metal4. In each channel every net of the row below gets one metal3 track, and every net of the row above gets its own track above those, so that stubs from the two rows never pass each other. A net that reaches more than one track has a metal4 trunk, and its tracks run only from their stubs to that trunk.

Ports have their trunks right of the widest row, in the subcircuit's port order, and are labelled there on metal4. Every other trunk is placed 3 um right of the rows whose stubs reach its channels, so it sits beside the rows it serves. The interpolator outputs (mp, mn), the amplifier inputs and the six array tops are placed first and keep 4 um from any other trunk, other trunks keep 1 um.

The script keeps one section for each sub-block. A section only creates its rows, so a sub-block can be redrawn without touching the others. The channels and trunks are derived from the rows when the stage is assembled.

## Matching

| Block | Arrangement |
|---|---|
| pair_s2 inputs | each input device split into its four fingers (6/0.5 each) and interdigitated as A B C D D C B A A B C D D C B A (A, B the H amplifier's inputs, C, D the L amplifier's), with a shorted dummy at each end |
| pair_s2 cascodes, tails | one device for each side, in the order H+ L+ L- H- |
| pair_s2 loads and trim sections | every resistor of a kind in one row, in the order H+ L+ L- H-, so that the load and trim resistors of both amplifiers are interleaved and share one centroid |
| sample_select capacitors | two rows of six halves in a ring of 20 shorted dummies, C1 C5 C9 C2 C6 C10 over C12 C8 C4 C11 C7 C3. Each net's two halves are point-symmetric about the array centre, and the H, M and L arrays alternate along each row, so all three arrays have their centroid at the centre |
| interpolator capacitors | one row C1 C3 C4 C2 between two shorted dummies, so that both sides share one centroid |
| comparator input pair | three fingers a side (2/1 each), cross-coupled over two rows as A B A over B A B |

Note that the comparator's arrangement with three fingers a side has equal centroids along the rows, but its centroids differ by one third of the row pitch across them. The offset-trim capacitors are in a plain row, H and L units alternating.

The res_high_po trim branches of 0.35 um width are drawn as snakes of equal segments of about 40 um. Magic extracts a 0.35 um snake 4.145 um shorter than its segments, less 0.125 um for each bend (measured on the segment counts 2, 4, 7, 14 and 28 of this layout), so the script lengthens the segments by that amount.

## Results

Every figure below is from the extracted layout. LVS matches the schematic above.

| Figure | First cut | This cut | Command |
|---|---|---|---|
| size | 401.19 um x 745.32 um | 277.19 um x 739.01 um | `make layout` (Magic log) |
| area | 2.9901e+05 um2 | 2.0485e+05 um2 | `signoff run signoff/stage_trim.toml --only lvs,drc,pex -j 1` |
| Magic DRC (script's own check) | 0 errors | 0 errors | `make layout` |
| drc, lvs, pex | pass | pass | `signoff run signoff/stage_trim.toml --only lvs,drc,pex -j 1` |

The extracted wiring capacitance of the sensitive nets is the sum of every capacitor on the net in build/signoff/stage_trim/netlists/stage_trim.spice, to ground and to other nets, summed with `awk '/^C/ && ($2==n || $3==n) {s+=$4}'`. It includes the nets' own poly and plate wiring. The estimate is the sum of the CW capacitors on that net in the leaf schematics.

| Net | Estimate (fF) | First cut (fF) | This cut (fF) | Largest part in this cut |
|---|---|---|---|---|
| mp, mn (interpolator to comparator) | 3 | 416, 411 | 66, 70 | 27 fF between mp and mn |
| tophp, tophn, toplp, topln | 8 | 480, 461, 460, 474 | 155, 156, 155, 152 | 56 fF between tophp and tophn |
| array tops (xsel ahp to aln) | 3 | (new nets) | 113 to 146 | 45 fF between amp and amn |

Every sensitive net still carries about 20 to 50 times its estimate. The largest single part couples to the net's differential partner, because both sides' tracks run side by side in the channels and the capacitor rows place the two sides next to each other. A coupling between the two sides counts twice on the differential signal, so the stage's alpha on the extracted stage will be lower than the schematics give. It was not measured here.

### Decision time

The decision time of the comparator for 1 mV at M through the drawn stage is measured by the testbench benches/stage.sp (bench stage, figure decision_ns). The clock generator, bias and ladder are their schematics, included from build/layout/stage_bench_cells.spice, because a listed cell with no layout keeps kind analog from measuring the row on the extracted stage. The trims are at mid code and each output carries 660 fF as the next stage's load. The stage inputs are driven through 7 kOhm, as stage 1's amplifiers would drive them, and return to the common mode while PH1 is high, as stage 1's pair outputs do.

This row fails. `signoff sim signoff/stage_trim.toml stage --corner tt` (and ss_cold, ff_hot) on the extracted stage gives decision_ns = 1000 and decision_errors = 7 at tt, ss_cold and ff_hot, so D never left 0 V. The comparator decided DN at every strobe. The same happened after clockgen's late-phase drivers were widened four times for the heavier select gates (`signoff sim signoff/stage_trim.toml stage --corner tt,ss_cold,ff_hot -j 3`, extracted): the edge found nothing at any corner. That widening was taken back because it broke conversions at ff_hot (clockgen note). In the sign-off runs of commits 5d2febd and 22b8482, after the comparator gained its hold gate (a nand2_1 and an a31oi_2 in the comparator_logic row), the stage bench did not finish within its 30 minutes at any corner, so the row had no value; why it slowed has not been looked into.

A copy of that run with the inner nodes saved shows why at tt. The array tracking switches close on PH2L, whose edge rises from 0.04 V at 89 ns to 1.51 V at 98 ns, so the arrays join H and L while the comparator strobes (STBB crosses VDD/2 near 98.5 ns). H drops from 175 mV to 29 mV when they join, and M at the strobe is +7.6 mV where the source sets -1 mV. The interpolator output difference follows at +5.2 mV, and STBB then kicks it by a further +16 mV. The first cut's testbench held H and L at their full values across the reset, so there the arrays pulled H from 246 mV to 114 mV when they joined, and its extracted stage had 416 fF on mp and mn. With the stage-1 reset in the testbench and the shorter wiring, the kick is smaller, but this cut still cannot resolve 1 mV by the strobe.

## Limitations of this cut

- The decision row fails at every corner, and with it pair_trim and the whole converter on the drawn stage (section Decision time).
- The sensitive nets carry 20 to 50 times their estimated wire load, most of it between the two sides of a differential pair.
- The VDD and VSS trunks are 0.4 um of metal4, and no IR drop was checked.
- The resistors' guard rings reach VSS only through the substrate.
- The models configuration still simulates the schematic of stage 2, because its layout key is not set there yet.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| the first instance of every generated device was missing (LVS, fewer devices in the layout) | the script saves each generated cell to read its shapes back, and Magic then looked for the cell on its search path, which did not contain the folder | the folder of the saved cells is added to the search path |
| capm.11, 731 places | channel tracks next to capacitor rows came within 1.34 um of the top plates | capacitor rows keep 1.4 um of clearance on both sides |
| met3.2, 236 places | via pads 0.34 um tall on tracks 0.3 um tall left notches | tracks 0.4 um tall at a pitch of 0.75 um |
| met1.6, 372 places | the unused bottom gate pads of single-finger devices were left alone | every gate pad is joined and connected, and via1 pads are 0.26 um x 0.36 um |
| met2.2, 126 places | stubs from the row below and from the row above ran past each other in the channel | each row gets its own tracks in a channel, joined at the net's trunk |
| via2.2, 4 places | two stubs of one net met the same track too close for two cuts | the second stub is bridged to the first via on metal2 |
| LVS, trim branch ends unconnected | the narrow resistor heads come without metal1 | an mcon is placed on every head that has none |
| ct.2 (KLayout), 160 places | that mcon was also placed on the wide heads, which already have contacts | the mcon is placed only where the head has none |
| trim branches extracted up to 3% long or 4% short | the snake's extracted length differs from its segments | segment length corrected as above |
| LVS, sample_select after its three-array change | the cell lost VCM and its dummy halves and gained a third array, top and select switches and a latch | the section was redrawn for the new cell |
| met3.6, 36 places | a net with an up and a down track in one channel was counted once and got no trunk, so its two short tracks stayed apart | a trunk is given to every net with more than one track |
| stage bench, no decision at any corner | its stage-1 sources held H and L at full value while the arrays left their hold short at zero, and the first cut had 416 fF on each comparator input | the sources return to the common mode while PH1 is high, and the interpolator outputs were shortened, but the row still fails (section Decision time) |
| stage bench, "Too many parameters for subcircuit clockgen" | xschem comments out the continuation line of a long subcircuit line | the testbench cells are written with that line restored |
