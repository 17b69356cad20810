* Stages 5 to 7, dual-residue stage at half current

.subckt stage_dual_small HIP HIN LIP LIN VCM VTOP VBN VBC
+ TRK TRKB TRKE TRKEB TRKL TRKLB HLD HLDB STB DL
+ HP HN LP LN D VDD VSS
xint HIP HIN LIP LIN VTOP VCM TRK TRKB HLD HLDB mp mn VDD VSS interpolator
xcmp mp mn STB DL dp dn D d_b VDD VSS comparator
xsel HIP HIN LIP LIN dp dn VTOP TRKL TRKLB TRKE TRKEB TRKLB TRKL
+ tophp tophn toplp topln VDD VSS sample_select_small
xpair tophp tophn toplp topln VBN VBC HP HN LP LN TRK TRKB VDD VSS pair_s57
.ends stage_dual_small
