* Stages 3 and 4, dual-residue stage with offset trims

* TRK is this stage's track phase, HLD its hold phase, and the previous stage holds in TRK.
* The select array tracks on the late phase TRKL and keeps its bottoms shorted until then.
.subckt stage_dual_trim HIP HIN LIP LIN VCM VTOP VBN VBC VTL VTH
+ TRK TRKB TRKE TRKEB TRKL TRKLB HLD HLDB STB DL
+ TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4
+ HP HN LP LN D VDD VSS

* Decision
xint HIP HIN LIP LIN VTOP VCM TRK TRKB HLD HLDB mp mn VDD VSS interpolator
xcmp mp mn STB DL dp dn D d_b VDD VSS comparator

* Selection and hold
xsel HIP HIN LIP LIN dp dn VTOP TRKL TRKLB TRKE TRKEB TRKLB TRKL
+ tophp tophn toplp topln VDD VSS sample_select

* One offset trim for each amplifier
xtrim_h tophp tophn TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 VTL VTH VCM HLD HLDB VDD VSS offset_trim_s34
xtrim_l toplp topln TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4 VTL VTH VCM HLD HLDB VDD VSS offset_trim_s34

* Residue pair
xpair tophp tophn toplp topln VBN VBC HP HN LP LN TRK TRKB VDD VSS pair_s34
.ends stage_dual_trim
