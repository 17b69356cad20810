* Stage 2, trimmed dual-residue stage

* Tracks in PH2 and holds in PH1; its comparator decides in PH2 on M = (H1 + L1) / 2.
.subckt stage_trim HIP HIN LIP LIN VCM VTOP VBN VBC VTL VTH
+ PH1 PH1B PH2 PH2B PH2E PH2EB PH2L PH2LB STB DL
+ TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4
+ TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4
+ HP HN LP LN D VDD VSS

* Decision
xint HIP HIN LIP LIN VTOP VCM PH2 PH2B PH1 PH1B mp mn VDD VSS interpolator
xcmp mp mn STB DL dp dn D d_b VDD VSS comparator

* Selection and hold
* The array tracks on the late phase PH2L and keeps its bottoms shorted until then, with its tops
* on VTOP, so the last sample's charge never reaches H1 and L1.
xsel HIP HIN LIP LIN dp dn VTOP PH2L PH2LB PH2E PH2EB PH2LB PH2L
+ tophp tophn toplp topln VDD VSS sample_select

* One offset trim for each amplifier
xtrim_h tophp tophn TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 VTL VTH VCM PH1 PH1B VDD VSS offset_trim_s2
xtrim_l toplp topln TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4 VTL VTH VCM PH1 PH1B VDD VSS offset_trim_s2

* Residue pair
xpair tophp tophn toplp topln VBN VBC TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4
+ HP HN LP LN PH2 PH2B VDD VSS pair_s2
.ends stage_trim
