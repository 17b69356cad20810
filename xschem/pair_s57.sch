v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue pair, stages 5 to 7} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=INHP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=INHN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=INLP}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=INLN}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=VBN}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=VBC}
C {opin.sym} 960 -60 0 0 {name=p7 lab=OUTHP}
C {opin.sym} 1120 -60 0 0 {name=p8 lab=OUTHN}
C {opin.sym} 1280 -60 0 0 {name=p9 lab=OUTLP}
C {opin.sym} 1440 -60 0 0 {name=p10 lab=OUTLN}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=RST}
C {ipin.sym} 1760 -60 0 0 {name=p12 lab=RSTB}
C {iopin.sym} 1920 -60 0 0 {name=p13 lab=VDD}
C {iopin.sym} 2080 -60 0 0 {name=p14 lab=VSS}
T {H amplifier} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MHP W=11 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l1 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 60 160 0 0 {name=l2 sig_type=std_logic lab=INHP}
C {lab_pin.sym} 100 190 0 1 {name=l3 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 100 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {48 squares per 110 uA at 50 uA, the replica's density, about 20 fF of input} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MHN W=11 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l5 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 620 160 0 0 {name=l6 sig_type=std_logic lab=INHN}
C {lab_pin.sym} 660 190 0 1 {name=l7 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 660 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {48 squares per 110 uA at 50 uA, the replica's density, about 20 fF of input} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 160 0 0 {name=RHS L=33.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 190 0 0 {name=l9 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 1180 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {split-source degeneration, gain 2.67} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 160 0 0 {name=MHCP W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 130 0 1 {name=l12 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 1740 160 0 0 {name=l13 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 190 0 1 {name=l14 sig_type=std_logic lab=THP}
C {lab_pin.sym} 1780 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {five cascode units of 4/0.5 at 10 uA, 50 uA} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=MHBP W=40 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 390 0 1 {name=l16 sig_type=std_logic lab=THP}
C {lab_pin.sym} 60 420 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {five bottom units of 8/2 at 10 uA, long for matching} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MHCN W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l20 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 620 420 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 450 0 1 {name=l22 sig_type=std_logic lab=THN}
C {lab_pin.sym} 660 420 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {five cascode units of 4/0.5 at 10 uA, 50 uA} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MHBN W=40 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l24 sig_type=std_logic lab=THN}
C {lab_pin.sym} 1180 420 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 450 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {five bottom units of 8/2 at 10 uA, long for matching} 1270 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 420 0 0 {name=RHP L=69.95 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 450 0 0 {name=l28 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 1760 390 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 420 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {16.4 kohm, Iq*RL 0.82 V} 1830 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 680 0 0 {name=RHN L=69.95 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 710 0 0 {name=l31 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 80 650 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 680 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {16.4 kohm, Iq*RL 0.82 V} 150 720 0 0 0.2 0.2 {layer=8}
T {L amplifier} 0 970 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1080 0 0 {name=MLP W=11 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1050 0 1 {name=l34 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 60 1080 0 0 {name=l35 sig_type=std_logic lab=INLP}
C {lab_pin.sym} 100 1110 0 1 {name=l36 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 100 1080 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 150 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 1080 0 0 {name=MLN W=11 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l38 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 620 1080 0 0 {name=l39 sig_type=std_logic lab=INLN}
C {lab_pin.sym} 660 1110 0 1 {name=l40 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 660 1080 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 710 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1080 0 0 {name=RLS L=33.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1110 0 0 {name=l42 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1200 1050 0 0 {name=l43 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1180 1080 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1080 0 0 {name=MLCP W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1050 0 1 {name=l45 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1740 1080 0 0 {name=l46 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 1110 0 1 {name=l47 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 1780 1080 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1830 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 80 1340 0 0 {name=MLBP W=40 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1310 0 1 {name=l49 sig_type=std_logic lab=TLP}
C {lab_pin.sym} 60 1340 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 1370 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1340 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 150 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 1340 0 0 {name=MLCN W=20 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 0 1 {name=l53 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 620 1340 0 0 {name=l54 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 1370 0 1 {name=l55 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 660 1340 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 710 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1340 0 0 {name=MLBN W=40 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 1 {name=l57 sig_type=std_logic lab=TLN}
C {lab_pin.sym} 1180 1340 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1370 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1340 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 1340 0 0 {name=RLP L=69.95 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1370 0 0 {name=l61 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1760 1310 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1340 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1830 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 1600 0 0 {name=RLN L=69.95 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1630 0 0 {name=l64 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 80 1570 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 150 1640 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 1890 0 0 0.4 0.4 {}
C {capa.sym} 80 2000 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 80 1970 0 0 {name=l67 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 80 2030 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 150 2040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2000 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 640 1970 0 0 {name=l69 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 640 2030 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 710 2040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 2000 0 0 {name=CW3 m=1 value=4f}
C {lab_pin.sym} 1200 1970 0 0 {name=l71 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1200 2030 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 1270 2040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 2000 0 0 {name=CW4 m=1 value=4f}
C {lab_pin.sym} 1760 1970 0 0 {name=l73 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1760 2030 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal} 1830 2040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 2260 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 80 2230 0 0 {name=l75 sig_type=std_logic lab=SHP}
C {lab_pin.sym} 80 2290 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 150 2300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2260 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 640 2230 0 0 {name=l77 sig_type=std_logic lab=SHN}
C {lab_pin.sym} 640 2290 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 710 2300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 2260 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 2230 0 0 {name=l79 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1200 2290 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 1270 2300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 2260 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1760 2230 0 0 {name=l81 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1760 2290 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal} 1830 2300 0 0 0.2 0.2 {layer=8}
T {output reset} 0 2550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2660 0 0 {name=MRHN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2630 0 1 {name=l83 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 60 2660 0 0 {name=l84 sig_type=std_logic lab=RST}
C {lab_pin.sym} 100 2690 0 1 {name=l85 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 100 2660 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {lvt for the 0.75 V output common mode at ss_cold, well under the load resistance} 150 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2660 0 0 {name=MRHP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2690 0 1 {name=l87 sig_type=std_logic lab=OUTHP}
C {lab_pin.sym} 620 2660 0 0 {name=l88 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 660 2630 0 1 {name=l89 sig_type=std_logic lab=OUTHN}
C {lab_pin.sym} 660 2660 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {twice the n width} 710 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2660 0 0 {name=MRLN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 1 {name=l91 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1180 2660 0 0 {name=l92 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 2690 0 1 {name=l93 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1220 2660 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {same as the H amplifier} 1270 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2660 0 0 {name=MRLP W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2690 0 1 {name=l95 sig_type=std_logic lab=OUTLP}
C {lab_pin.sym} 1740 2660 0 0 {name=l96 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 2630 0 1 {name=l97 sig_type=std_logic lab=OUTLN}
C {lab_pin.sym} 1780 2660 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {same as the H amplifier} 1830 2700 0 0 0.2 0.2 {layer=8}
