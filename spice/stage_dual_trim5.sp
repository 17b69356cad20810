* Stage 5, dual-residue stage at half current with 4-bit offset trims

* TRK is this stage's track phase, HLD its hold phase, and the previous stage holds in TRK.
* The trims switch between VREFN, VCM and VREFP, not the ladder's VTL and VTH. A 136 mV swing
* would need about 13 fF on each 145 fF top plate for the stage-5 range, and alpha would fall under 0.75.
.subckt stage_dual_trim5 HIP HIN LIP LIN VCM VTOP VBN VBC VREFN VREFP
+ TRK TRKB TRKE TRKEB TRKL TRKLB HLD HLDB STB DL
+ TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3
+ HP HN LP LN D VDD VSS

* Decision
xint HIP HIN LIP LIN VTOP VCM TRK TRKB HLD HLDB mp mn VDD VSS interpolator
xcmp mp mn STB DL dp dn D d_b VDD VSS comparator

* Selection and hold, the 60 fF halves of stages 6 and 7
xsel HIP HIN LIP LIN dp dn VTOP TRKL TRKLB TRKE TRKEB TRKLB TRKL
+ tophp tophn toplp topln VDD VSS sample_select_small

* One offset trim for each amplifier, moved by the stage's own hold phase
xtrim_h tophp tophn TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 VREFN VREFP VCM HLD HLDB VDD VSS offset_trim_s5
xtrim_l toplp topln TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 VREFN VREFP VCM HLD HLDB VDD VSS offset_trim_s5

* Residue pair at half current, as in stages 6 and 7
xpair tophp tophn toplp topln VBN VBC HP HN LP LN TRK TRKB VDD VSS pair_s57
.ends stage_dual_trim5
