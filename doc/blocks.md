# Blocks, ports and timing

The leaf cells of PARZEL meet in the stage subcircuits of spice/ at the levels, clock phases and ports given here.

## Levels

| Quantity | Value |
|---|---|
| VDD | 1.8 V (1.62 to 1.98 V) |
| Input | VINP - VINN from -0.5 to +0.5 V around 0.9 V, LSB 3.906 mV |
| VREFP, VREFN | 1.15 V and 0.65 V from the bench |
| VCM | (VREFP + VREFN) / 2 from the ladder, 0.9 V |
| VTL, VTH | offset-trim levels from the ladder, VTH - VTL a fixed fraction of VREFP - VREFN |
| VTOP | top-plate and amplifier-input common mode from the bias replica, about 1.0 V |
| Residue pair | about 110 uA a branch in stages 1 to 4 and 50 uA in stages 5 to 7, Iq * RL about 0.8 V |
| Span H - L | 0.5 V differential at each stage input |

Every amplifier inverts: OUTHP is the drain side of the INHP device. Every sampling network inverts too, so H stays positive and L negative.

## Clock phases

clockgen makes every phase from CLK (20 MHz, 50 % duty) with standard cells, and every delay with one RC-timed stage (res_high_po into cap_mim_m3_1, then a restoring inverter). Odd stages track in PH1 and hold in PH2; even stages the reverse. Each phase used by a transmission gate comes with its complement (suffix B). Times are from the edge named, at tt, from the schematic (`make sweep-clockgen`); the clock generator's design notes list the simulated times at every corner and crossing. The strobes wait until M has reached at least 0.8 of its final value at every corner (0.84 at tt, 0.86 at ss_cold and ff_hot, same run).

| Signal | High while | Rises | Falls |
|---|---|---|---|
| FTE | flash top plates on VTOP | after FH falls | CLK fall + 0.3 ns |
| FT | flash bottoms on the input | with FTE | FTE fall + 0.2 ns |
| FH | flash bottoms on the reference levels | CLK fall + 1.8 ns | CLK rise |
| FSTB | flash comparator strobe | FH rise + 0.95 ns | CLK rise |
| FDL | flash deadline | CLK fall + 3.5 ns | CLK rise |
| PH1E | stage 1, 3, 5, 7 top plates on VTOP | PH2 fall + 0.3 ns | CLK fall + 4 ns |
| PH1 | stage 1, 3, 5, 7 bottoms tracking | with PH1E | PH1E fall + 0.2 ns |
| PH2E | stage 2, 4, 6 top plates on VTOP | PH1 fall + 0.3 ns | CLK rise + 4 ns |
| PH2 | stage 2, 4, 6 bottoms tracking | with PH2E | PH2E fall + 0.2 ns |
| STBA, DLA | strobe and deadline of the stage 3, 5, 7 comparators | PH1 rise + 9.5 ns, and the strobe + 2.4 ns | PH1 fall |
| STBB, DLB | strobe and deadline of the stage 2, 4, 6, 8 comparators | PH2 rise + 9.5 ns, and the strobe + 2.4 ns | PH2 fall |
| PH1L, PH2L | late track phases of the select arrays | PH1 or PH2 rise + 2.5 ns | with PH1 or PH2 |

Stage 1 samples the input when PH1E falls. Its flash networks sample at the CLK fall, about 4 ns earlier, so that k is decided before PH2 starts.

In stages 2 to 7 the select array's PH port takes the late phase (PH1L or PH2L) and its HOLD port the complement of that phase. The array's bottoms therefore stay shorted for the first 2.5 ns of each track phase while its tops sit on VTOP, which clears the charge of the last sample before the bottoms reach H and L.

## Leaf cells

Every cell has VDD and VSS as its last two ports.

| Cell | Ports (in order) | Function |
|---|---|---|
| sample_dac | VINP VINN VREFP VREFN VTOP A B PH1 PH1B PH1E PH1EB PH2 PH2B TOPHP TOPHN TOPLP TOPLN | stage-1 hold, 1.5-bit DAC and both subtractions; A = (k >= 1), B = (k >= 2), read in PH2 |
| flash | VINP VINN RA RB VCM VTOP FT FTB FTE FTEB FH FHB OUTP OUTN | OUTP - OUTN = -alpha (Vin - (RA - RB) / 4) after FH rises |
| comparator | INP INN STB DL DP DN Q QB | StrongARM; DP or DN goes high when INP > INN or INP < INN resolves, DN is forced at DL, and a decision, forced or not, holds until the latch resets after STB falls; both then return to zero; Q follows the gated decision and holds. A testbench must start Q at 0 with .nodeset, since the operating point can leave the latch metastable |
| interpolator | AP AN BP BN VTOP VCM EVAL EVALB RST RSTB OUTP OUTN | OUTP - OUTN = alpha ((AP - AN) + (BP - BN)) / 2 while EVAL; tops on VTOP while RST, bottoms on VCM whenever EVAL is low |
| sample_select, sample_select_small | HP HN LP LN DP DN VTOP PH PHB PHE PHEB HOLD HOLDB TOPHP TOPHN TOPLP TOPLN | three arrays hold H, M and L; DN connects (H, M) and DP connects (M, L) to the amplifier inputs TOP*, inverted, from the decision until the next one; stages 2-4 and 5-7 |
| pair_s1, pair_s2 | INHP INHN INLP INLN VBN VBC G0 G1 G2 G3 G4 OUTHP OUTHN OUTLP OUTLN RST RSTB | trimmed residue pair; G[4:0] switches the branches of the trim section at the VDD end of each H load (the gain falls by about 0.2 % a code), the L sections sit at mid code; RST shorts each output pair through the stage's track phase |
| pair_s34, pair_s57 | INHP INHN INLP INLN VBN VBC OUTHP OUTHN OUTLP OUTLN RST RSTB | untrimmed residue pair, 110 uA and 50 uA a branch; RST as above |
| offset_trim_s1, offset_trim_s2, offset_trim_s34 | TOPP TOPN B0 B1 B2 B3 B4 VTL VTH VCM HOLD HOLDB | charge-domain offset trim with differential injection, two's complement code B[4:0] from -16 to +15; steps at tt of 0.55, 1.02 and 1.21 mV at the amplifier input (stage 1, stage 2, stages 3 and 4; `make trim-offset`, schematic) |
| offset_trim_s5 | TOPP TOPN B0 B1 B2 B3 VREFN VREFP VCM HOLD HOLDB | stage-5 offset trim, units behind a bridge capacitor whose bottoms move between VREFN, VCM and VREFP, two's complement code B[3:0] from -8 to +7; step 2.44 mV at the amplifier input at tt (`make trim-offset`, schematic) |
| bias | IBIAS VBN VBC VTOP | cascoded mirror from the 20 uA that flows into IBIAS, and the VTOP replica |
| ladder | VREFP VREFN VCM VTL VTH | res_high_po divider with MIM decoupling; VTH and VTL 3/22 of VREFP - VREFN above and below VCM |
| clockgen | CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FT FTB FTE FTEB FH FHB FSTB FDL STBA DLA STBB DLB PH1L PH1LB PH2L PH2LB | standard cells at transistor level and nine RC-timed delay stages |
