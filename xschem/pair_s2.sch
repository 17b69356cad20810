v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue pair with gain trim, stage 2} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=INHP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=INHN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=INLP}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=INLN}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=VBN}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=VBC}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=G0}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=G1}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=G2}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=G3}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=G4}
C {opin.sym} 1760 -60 0 0 {name=p12 lab=OUTHP}
C {opin.sym} 1920 -60 0 0 {name=p13 lab=OUTHN}
C {opin.sym} 2080 -60 0 0 {name=p14 lab=OUTLP}
C {opin.sym} 2240 -60 0 0 {name=p15 lab=OUTLN}
C {ipin.sym} 2400 -60 0 0 {name=p16 lab=RST}
C {ipin.sym} 2560 -60 0 0 {name=p17 lab=RSTB}
C {iopin.sym} 2720 -60 0 0 {name=p18 lab=VDD}
C {iopin.sym} 2880 -60 0 0 {name=p19 lab=VSS}
T {H amplifier} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MHP W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l1 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 60 160 0 0 {name=l2 sig_type=std_logic lab=INHP}
C {lab_pin.sym} 100 190 0 1 {name=l3 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 100 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {48 squares at 110 uA, the density that the VTOP replica copies, about 60 fF of input} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MHN W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l5 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 620 160 0 0 {name=l6 sig_type=std_logic lab=INHN}
C {lab_pin.sym} 660 190 0 1 {name=l7 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 660 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {48 squares at 110 uA, the density that the VTOP replica copies, about 60 fF of input} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 160 0 0 {name=RHS L=13.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 190 0 0 {name=l9 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 1180 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {split-source degeneration, gain 2.67 at code 16} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 160 0 0 {name=MHCP W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 130 0 1 {name=l12 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 1740 160 0 0 {name=l13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 190 0 1 {name=l14 sig_type=std_logic lab=THP}
C {lab_pin.sym} 1780 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {eleven cascode units of 4/0.5 at 10 uA, 110 uA} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=MHBP W=88 L=2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 390 0 1 {name=l16 sig_type=std_logic lab=THP}
C {lab_pin.sym} 60 420 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {eleven bottom units of 8/2 at 10 uA, long for matching} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MHCN W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l20 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 620 420 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 450 0 1 {name=l22 sig_type=std_logic lab=THN}
C {lab_pin.sym} 660 420 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {eleven cascode units of 4/0.5 at 10 uA, 110 uA} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MHBN W=88 L=2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l24 sig_type=std_logic lab=THN}
C {lab_pin.sym} 1180 420 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 450 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {eleven bottom units of 8/2 at 10 uA, long for matching} 1270 460 0 0 0.2 0.2 {layer=8}
T {H load P, fixed part and trim section} 0 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 820 0 0 {name=RHP L=24.03 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 850 0 0 {name=l28 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 80 790 0 0 {name=l29 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 60 820 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {2.88 kohm fixed part, the only part of the load on the output} 150 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 820 0 0 {name=RHPS L=39.11 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 850 0 0 {name=l31 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 640 790 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 820 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {4.60 kohm base, with branch 4 the section is 60 % of the 7.21 kohm load at code 16} 710 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 820 0 0 {name=RHP4 L=70.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 850 0 0 {name=l34 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 1200 790 0 0 {name=l35 sig_type=std_logic lab=HPS4}
C {lab_pin.sym} 1180 820 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {branch 4, 71.5 kohm with its switch, 16 units} 1270 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 820 0 0 {name=MHP4 W=6.72 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 790 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 820 0 0 {name=l38 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 1780 850 0 1 {name=l39 sig_type=std_logic lab=HPS4}
C {lab_pin.sym} 1780 820 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {widths scale with the branch, so every switch is the same small share of its branch} 1830 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 1080 0 0 {name=RHP3 L=141.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1110 0 0 {name=l41 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 80 1050 0 0 {name=l42 sig_type=std_logic lab=HPS3}
C {lab_pin.sym} 60 1080 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {branch 3, 8 units} 150 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 1080 0 0 {name=MHP3 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1080 0 0 {name=l45 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 660 1110 0 1 {name=l46 sig_type=std_logic lab=HPS3}
C {lab_pin.sym} 660 1080 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {half of the branch-4 switch} 710 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1080 0 0 {name=RHP2 L=283.73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1110 0 0 {name=l48 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 1200 1050 0 0 {name=l49 sig_type=std_logic lab=HPS2}
C {lab_pin.sym} 1180 1080 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {branch 2, 4 units} 1270 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1080 0 0 {name=MHP2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1050 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1080 0 0 {name=l52 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1780 1110 0 1 {name=l53 sig_type=std_logic lab=HPS2}
C {lab_pin.sym} 1780 1080 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {a quarter of the branch-4 switch} 1830 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 1340 0 0 {name=RHP1 L=568.14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1370 0 0 {name=l55 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 80 1310 0 0 {name=l56 sig_type=std_logic lab=HPS1}
C {lab_pin.sym} 60 1340 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {branch 1, 2 units} 150 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 1340 0 0 {name=MHP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1340 0 0 {name=l59 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 660 1370 0 1 {name=l60 sig_type=std_logic lab=HPS1}
C {lab_pin.sym} 660 1340 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {an eighth of the branch-4 switch} 710 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1340 0 0 {name=RHP0 L=1136.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l62 sig_type=std_logic lab=HPT}
C {lab_pin.sym} 1200 1310 0 0 {name=l63 sig_type=std_logic lab=HPS0}
C {lab_pin.sym} 1180 1340 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {branch 0, one unit of 1.14 Mohm with its switch, a gain step of 0.24 % at code 0} 1270 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1340 0 0 {name=MHP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1310 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1340 0 0 {name=l66 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 1780 1370 0 1 {name=l67 sig_type=std_logic lab=HPS0}
C {lab_pin.sym} 1780 1340 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {minimum width} 1830 1380 0 0 0.2 0.2 {layer=8}
T {H load N, fixed part and trim section} 0 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 1600 0 0 {name=RHN L=24.03 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1630 0 0 {name=l69 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 80 1570 0 0 {name=l70 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 60 1600 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {same as load P} 150 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 1600 0 0 {name=RHNS L=39.11 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1630 0 0 {name=l72 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 640 1570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {same as load P} 710 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1600 0 0 {name=RHN4 L=70.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1630 0 0 {name=l75 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 1200 1570 0 0 {name=l76 sig_type=std_logic lab=HNS4}
C {lab_pin.sym} 1180 1600 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {same as load P} 1270 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1600 0 0 {name=MHN4 W=6.72 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1600 0 0 {name=l79 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 1780 1630 0 1 {name=l80 sig_type=std_logic lab=HNS4}
C {lab_pin.sym} 1780 1600 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {same as load P} 1830 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 1860 0 0 {name=RHN3 L=141.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1890 0 0 {name=l82 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 80 1830 0 0 {name=l83 sig_type=std_logic lab=HNS3}
C {lab_pin.sym} 60 1860 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {same as load P} 150 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 1860 0 0 {name=MHN3 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1860 0 0 {name=l86 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 660 1890 0 1 {name=l87 sig_type=std_logic lab=HNS3}
C {lab_pin.sym} 660 1860 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {same as load P} 710 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1860 0 0 {name=RHN2 L=283.73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1890 0 0 {name=l89 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 1200 1830 0 0 {name=l90 sig_type=std_logic lab=HNS2}
C {lab_pin.sym} 1180 1860 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {same as load P} 1270 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1860 0 0 {name=MHN2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1860 0 0 {name=l93 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1780 1890 0 1 {name=l94 sig_type=std_logic lab=HNS2}
C {lab_pin.sym} 1780 1860 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {same as load P} 1830 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 2120 0 0 {name=RHN1 L=568.14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 2150 0 0 {name=l96 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 80 2090 0 0 {name=l97 sig_type=std_logic lab=HNS1}
C {lab_pin.sym} 60 2120 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {same as load P} 150 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 2120 0 0 {name=MHN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2090 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2120 0 0 {name=l100 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 660 2150 0 1 {name=l101 sig_type=std_logic lab=HNS1}
C {lab_pin.sym} 660 2120 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {same as load P} 710 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2120 0 0 {name=RHN0 L=1136.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2150 0 0 {name=l103 sig_type=std_logic lab=HNT}
C {lab_pin.sym} 1200 2090 0 0 {name=l104 sig_type=std_logic lab=HNS0}
C {lab_pin.sym} 1180 2120 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {same as load P} 1270 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2120 0 0 {name=MHN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2090 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 2120 0 0 {name=l107 sig_type=std_logic lab=G0B}
C {lab_pin.sym} 1780 2150 0 1 {name=l108 sig_type=std_logic lab=HNS0}
C {lab_pin.sym} 1780 2120 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {same as load P} 1830 2160 0 0 0.2 0.2 {layer=8}
T {L amplifier} 0 2410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 2520 0 0 {name=MLP W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2490 0 1 {name=l110 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 60 2520 0 0 {name=l111 sig_type=std_logic lab=INLP}
C {lab_pin.sym} 100 2550 0 1 {name=l112 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 100 2520 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 150 2560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 2520 0 0 {name=MLN W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2490 0 1 {name=l114 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 620 2520 0 0 {name=l115 sig_type=std_logic lab=INLN}
C {lab_pin.sym} 660 2550 0 1 {name=l116 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 660 2520 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 710 2560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2520 0 0 {name=RLS L=13.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2550 0 0 {name=l118 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1200 2490 0 0 {name=l119 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1180 2520 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 2560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2520 0 0 {name=MLCP W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2490 0 1 {name=l121 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1740 2520 0 0 {name=l122 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 2550 0 1 {name=l123 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 1780 2520 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1830 2560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 80 2780 0 0 {name=MLBP W=88 L=2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2750 0 1 {name=l125 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 60 2780 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 2810 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2780 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 150 2820 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 2780 0 0 {name=MLCN W=44 L=0.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2750 0 1 {name=l129 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 620 2780 0 0 {name=l130 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 2810 0 1 {name=l131 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 660 2780 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 710 2820 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2780 0 0 {name=MLBN W=88 L=2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2750 0 1 {name=l133 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 1180 2780 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 2810 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2780 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 2820 0 0 0.2 0.2 {layer=8}
T {L load P, section at code 16} 0 3070 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 3180 0 0 {name=RLP L=24.03 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 3210 0 0 {name=l137 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 80 3150 0 0 {name=l138 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 60 3180 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 3220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 3180 0 0 {name=RLPS L=39.11 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 3210 0 0 {name=l140 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 640 3150 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3180 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {same as the H loads} 710 3220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3180 0 0 {name=RLP4 L=70.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3210 0 0 {name=l143 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 1200 3150 0 0 {name=l144 sig_type=std_logic lab=LPS4}
C {lab_pin.sym} 1180 3180 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 3220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3180 0 0 {name=MLP4 W=6.72 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3150 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 3180 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 3210 0 1 {name=l148 sig_type=std_logic lab=LPS4}
C {lab_pin.sym} 1780 3180 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {tied on, bit 4 of code 16} 1830 3220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 3440 0 0 {name=RLP3 L=141.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 3470 0 0 {name=l150 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 80 3410 0 0 {name=l151 sig_type=std_logic lab=LPS3}
C {lab_pin.sym} 60 3440 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 3440 0 0 {name=MLP3 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3410 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3440 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 3470 0 1 {name=l155 sig_type=std_logic lab=LPS3}
C {lab_pin.sym} 660 3440 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {tied off} 710 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3440 0 0 {name=RLP2 L=283.73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3470 0 0 {name=l157 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 1200 3410 0 0 {name=l158 sig_type=std_logic lab=LPS2}
C {lab_pin.sym} 1180 3440 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3440 0 0 {name=MLP2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3410 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 3440 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 3470 0 1 {name=l162 sig_type=std_logic lab=LPS2}
C {lab_pin.sym} 1780 3440 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {tied off} 1830 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 3700 0 0 {name=RLP1 L=568.14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 3730 0 0 {name=l164 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 80 3670 0 0 {name=l165 sig_type=std_logic lab=LPS1}
C {lab_pin.sym} 60 3700 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 3700 0 0 {name=MLP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3670 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3700 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 3730 0 1 {name=l169 sig_type=std_logic lab=LPS1}
C {lab_pin.sym} 660 3700 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {tied off} 710 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3700 0 0 {name=RLP0 L=1136.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3730 0 0 {name=l171 sig_type=std_logic lab=LPT}
C {lab_pin.sym} 1200 3670 0 0 {name=l172 sig_type=std_logic lab=LPS0}
C {lab_pin.sym} 1180 3700 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3700 0 0 {name=MLP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3670 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 3700 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 3730 0 1 {name=l176 sig_type=std_logic lab=LPS0}
C {lab_pin.sym} 1780 3700 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {tied off} 1830 3740 0 0 0.2 0.2 {layer=8}
T {L load N, section at code 16} 0 3850 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 80 3960 0 0 {name=RLN L=24.03 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 80 3990 0 0 {name=l178 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 80 3930 0 0 {name=l179 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 60 3960 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 4000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 3960 0 0 {name=RLNS L=39.11 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 640 3990 0 0 {name=l181 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 640 3930 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3960 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {same as the H loads} 710 4000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3960 0 0 {name=RLN4 L=70.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3990 0 0 {name=l184 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 1200 3930 0 0 {name=l185 sig_type=std_logic lab=LNS4}
C {lab_pin.sym} 1180 3960 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 4000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3960 0 0 {name=MLN4 W=6.72 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3930 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 3960 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 3990 0 1 {name=l189 sig_type=std_logic lab=LNS4}
C {lab_pin.sym} 1780 3960 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {tied on, bit 4 of code 16} 1830 4000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 4220 0 0 {name=RLN3 L=141.41 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 4250 0 0 {name=l191 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 80 4190 0 0 {name=l192 sig_type=std_logic lab=LNS3}
C {lab_pin.sym} 60 4220 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 4220 0 0 {name=MLN3 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 4190 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 4220 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 4250 0 1 {name=l196 sig_type=std_logic lab=LNS3}
C {lab_pin.sym} 660 4220 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {tied off} 710 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 4220 0 0 {name=RLN2 L=283.73 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4250 0 0 {name=l198 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 1200 4190 0 0 {name=l199 sig_type=std_logic lab=LNS2}
C {lab_pin.sym} 1180 4220 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 4220 0 0 {name=MLN2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4190 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 4220 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 4250 0 1 {name=l203 sig_type=std_logic lab=LNS2}
C {lab_pin.sym} 1780 4220 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {tied off} 1830 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 4480 0 0 {name=RLN1 L=568.14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 4510 0 0 {name=l205 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 80 4450 0 0 {name=l206 sig_type=std_logic lab=LNS1}
C {lab_pin.sym} 60 4480 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {same as the H loads} 150 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 4480 0 0 {name=MLN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 4450 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 4480 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 4510 0 1 {name=l210 sig_type=std_logic lab=LNS1}
C {lab_pin.sym} 660 4480 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {tied off} 710 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 4480 0 0 {name=RLN0 L=1136.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4510 0 0 {name=l212 sig_type=std_logic lab=LNT}
C {lab_pin.sym} 1200 4450 0 0 {name=l213 sig_type=std_logic lab=LNS0}
C {lab_pin.sym} 1180 4480 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {same as the H loads} 1270 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 4480 0 0 {name=MLN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4450 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 4480 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 4510 0 1 {name=l217 sig_type=std_logic lab=LNS0}
C {lab_pin.sym} 1780 4480 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {tied off} 1830 4520 0 0 0.2 0.2 {layer=8}
T {switch gates of the H loads} 0 4770 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 80 4880 0 0 {name=XIG0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 4880 0 0 {name=l219 sig_type=std_logic lab=G0}
C {lab_pin.sym} 120 4880 0 1 {name=l220 sig_type=std_logic lab=G0B}
T {a branch switch is on when its gate is at VSS} 150 4920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 4880 0 0 {name=XIG1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 4880 0 0 {name=l221 sig_type=std_logic lab=G1}
C {lab_pin.sym} 680 4880 0 1 {name=l222 sig_type=std_logic lab=G1B}
T {complement of G1} 710 4920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1200 4880 0 0 {name=XIG2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 4880 0 0 {name=l223 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1240 4880 0 1 {name=l224 sig_type=std_logic lab=G2B}
T {complement of G2} 1270 4920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 4880 0 0 {name=XIG3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 4880 0 0 {name=l225 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1800 4880 0 1 {name=l226 sig_type=std_logic lab=G3B}
T {complement of G3} 1830 4920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 80 5140 0 0 {name=XIG4 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 5140 0 0 {name=l227 sig_type=std_logic lab=G4}
C {lab_pin.sym} 120 5140 0 1 {name=l228 sig_type=std_logic lab=G4B}
T {complement of G4} 150 5180 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 5430 0 0 0.4 0.4 {}
C {capa.sym} 80 5540 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 80 5510 0 0 {name=l229 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 80 5570 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 150 5580 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 5540 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 640 5510 0 0 {name=l231 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 640 5570 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 710 5580 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 5540 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} 1200 5510 0 0 {name=l233 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1200 5570 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 1270 5580 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 5540 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 1760 5510 0 0 {name=l235 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1760 5570 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 1830 5580 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 5800 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 80 5770 0 0 {name=l237 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 80 5830 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 150 5840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 5800 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 640 5770 0 0 {name=l239 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 640 5830 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 710 5840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 5800 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 5770 0 0 {name=l241 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1200 5830 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 1270 5840 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 5800 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1760 5770 0 0 {name=l243 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1760 5830 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 1830 5840 0 0 0.2 0.2 {layer=8}
T {output reset} 0 6090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 6200 0 0 {name=MRHN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 6170 0 1 {name=l245 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 60 6200 0 0 {name=l246 sig_type=std_logic lab=RST}
C {lab_pin.sym} 100 6230 0 1 {name=l247 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 100 6200 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {lvt for the 0.75 V output common mode at ss_cold, well under the load resistance} 150 6240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 6200 0 0 {name=MRHP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 6230 0 1 {name=l249 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 620 6200 0 0 {name=l250 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 660 6170 0 1 {name=l251 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 660 6200 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {twice the n width} 710 6240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 6200 0 0 {name=MRLN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 6170 0 1 {name=l253 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1180 6200 0 0 {name=l254 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 6230 0 1 {name=l255 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1220 6200 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 6240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 6200 0 0 {name=MRLP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 6230 0 1 {name=l257 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1740 6200 0 0 {name=l258 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 6170 0 1 {name=l259 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1780 6200 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {same as the H amplifier} 1830 6240 0 0 0.2 0.2 {layer=8}
