v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror and VTOP replica} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 160 -60 0 0 {name=p2 lab=VBN}
C {opin.sym} 320 -60 0 0 {name=p3 lab=VBC}
C {opin.sym} 480 -60 0 0 {name=p4 lab=VTOP}
C {iopin.sym} 640 -60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 800 -60 0 0 {name=p6 lab=VSS}
T {reference branch} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MCR W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l1 sig_type=std_logic lab=ND}
C {lab_pin.sym} 60 160 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 190 0 1 {name=l3 sig_type=std_logic lab=NR}
C {lab_pin.sym} 100 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two cascode units of 4/0.5, weak inversion for a low knee} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MBR W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l5 sig_type=std_logic lab=NR}
C {lab_pin.sym} 620 160 0 0 {name=l6 sig_type=std_logic lab=ND}
C {lab_pin.sym} 660 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {two bottom units of 8/2 at 10 uA, long for matching} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 160 0 0 {name=RC L=60 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 190 0 0 {name=l9 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1200 130 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1180 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {20 uA x 14 kohm lifts VBC 0.28 V above VBN, which gives the sharpest tail knee at all corners} 1270 200 0 0 0.2 0.2 {layer=8}
T {gate lines} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 560 0 0 {name=RFN L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 590 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 530 0 0 {name=l13 sig_type=std_logic lab=ND}
C {lab_pin.sym} 60 560 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {about 19 kohm, filters the VBN line with CBN and carries no DC current} 150 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 560 0 0 {name=RFC L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 590 0 0 {name=l15 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 640 530 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 560 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {about 19 kohm, filters the VBC line with CBC} 710 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=CBN W=20 L=20 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 590 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {1.6 pF holds VBN against the tail sources' kick} 1270 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 560 0 0 {name=CBC W=20 L=20 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 530 0 0 {name=l20 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1760 590 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {1.6 pF holds VBC against the tail sources' kick} 1830 600 0 0 0.2 0.2 {layer=8}
T {PMOS mirror} 0 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 960 0 0 {name=MB2 W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 930 0 1 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 60 960 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 990 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 960 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {two bottom units, 20 uA} 150 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MC2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 960 0 0 {name=l27 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 990 0 1 {name=l28 sig_type=std_logic lab=N2}
C {lab_pin.sym} 660 960 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {two cascode units} 710 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MP2 W=10 L=2 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 960 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 930 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 960 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {five PMOS units of 2/2 at 4 uA} 1270 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 960 0 0 {name=MP3 W=18 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 990 0 1 {name=l34 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1740 960 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 930 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 960 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {nine units, 36 uA into the replica} 1830 1000 0 0 0.2 0.2 {layer=8}
T {VTOP replica} 0 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1360 0 0 {name=MRI W=2.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1330 0 1 {name=l38 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 60 1360 0 0 {name=l39 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 1390 0 1 {name=l40 sig_type=std_logic lab=SR}
C {lab_pin.sym} 100 1360 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {3.3 times the pairs' current density, its extra Vgs is the margin above the tail knee and grows with temperature} 150 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 1360 0 0 {name=MRC W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l42 sig_type=std_logic lab=SR}
C {lab_pin.sym} 620 1360 0 0 {name=l43 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 660 1390 0 1 {name=l44 sig_type=std_logic lab=NKB}
C {lab_pin.sym} 660 1360 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {four cascode units, 40 uA when saturated} 710 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1360 0 0 {name=MRB W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l46 sig_type=std_logic lab=NKB}
C {lab_pin.sym} 1180 1360 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1360 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {four bottom units; at 36 uA the stack sits at 90 % of its current, on the knee} 1270 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1360 0 0 {name=CSR W=20 L=20 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 1330 0 0 {name=l50 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1760 1390 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {2.4 pF so VTOP sees only 1/gm of the replica at the clock rate} 1830 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1620 0 0 {name=CTOP W=20 L=20 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 1590 0 0 {name=l52 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 80 1650 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {8 pF takes the top plates' charge each phase} 150 1660 0 0 0.2 0.2 {layer=8}
