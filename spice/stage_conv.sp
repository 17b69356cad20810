* Stage 1, converter stage

* k from two flash comparators at +-FS/8; A = (k >= 1), B = (k >= 2).
* The low comparator reads (Vin < -FS/8), so a forced DN at its deadline gives the middle code.
.subckt stage_conv VINP VINN VREFP VREFN VCM VTOP VBN VBC VTL VTH
+ PH1 PH1B PH1E PH1EB PH2 PH2B FT FTB FTE FTEB FH FHB FSTB FDL
+ TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4 TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4
+ HP HN LP LN HIGH LOW VDD VSS

* Flash networks and comparators
xflash_high VINP VINN VREFP VREFN VCM VTOP FT FTB FTE FTEB FH FHB fhp fhn VDD VSS flash
xflash_low VINP VINN VREFN VREFP VCM VTOP FT FTB FTE FTEB FH FHB flp fln VDD VSS flash
xcmp_high fhn fhp FSTB FDL dp_high dn_high HIGH high_b VDD VSS comparator
xcmp_low flp fln FSTB FDL dp_low dn_low LOW low_b VDD VSS comparator

* Hold, DAC and subtraction
xdac VINP VINN VREFP VREFN VTOP low_b HIGH PH1 PH1B PH1E PH1EB PH2 PH2B
+ tophp tophn toplp topln VDD VSS sample_dac

* Offset trim on the difference; the H side carries an equal array at code 0
xtrim_h tophp tophn VSS VSS VSS VSS VSS VTL VTH VCM PH2 PH2B VDD VSS offset_trim_s1
xtrim_l toplp topln TRIM_OS0 TRIM_OS1 TRIM_OS2 TRIM_OS3 TRIM_OS4 VTL VTH VCM PH2 PH2B VDD VSS offset_trim_s1

* Residue pair
xpair tophp tophn toplp topln VBN VBC TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4
+ HP HN LP LN PH1 PH1B VDD VSS pair_s1
.ends stage_conv
