v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-residue select and hold, stages 2 to 4} 0 -200 0 0 0.6 0.6 {}
T {Three arrays track H, M and L for the whole phase, so H and L never see a load switched in after the decision. The decision picks which array tops reach the amplifiers.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=HP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=HN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=LP}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=LN}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=DP}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=DN}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=VTOP}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=PH}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=PHB}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=PHE}
C {ipin.sym} 1760 -60 0 0 {name=p12 lab=PHEB}
C {ipin.sym} 1920 -60 0 0 {name=p13 lab=HOLD}
C {ipin.sym} 2080 -60 0 0 {name=p14 lab=HOLDB}
C {opin.sym} 2240 -60 0 0 {name=p15 lab=TOPHP}
C {opin.sym} 2400 -60 0 0 {name=p16 lab=TOPHN}
C {opin.sym} 2560 -60 0 0 {name=p17 lab=TOPLP}
C {opin.sym} 2720 -60 0 0 {name=p18 lab=TOPLN}
C {iopin.sym} 2880 -60 0 0 {name=p19 lab=VDD}
C {iopin.sym} 3040 -60 0 0 {name=p20 lab=VSS}
T {H array} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=BHP}
T {200 fF half with the kit's 0.15 um edge, alpha above 0.75 against a 60 fF pair input and the trim} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C2 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=BHN}
T {twin of C1} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C3 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=BHP}
T {second half, drawn apart for the common centroid} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C4 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=BHN}
T {twin of C3} 1830 200 0 0 0.2 0.2 {layer=8}
T {M array} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 560 0 0 {name=C5 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 530 0 0 {name=l9 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 80 590 0 0 {name=l10 sig_type=std_logic lab=BMP1}
T {half on H, equal to C1} 150 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 560 0 0 {name=C6 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 530 0 0 {name=l11 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 640 590 0 0 {name=l12 sig_type=std_logic lab=BMN1}
T {twin of C5} 710 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=C7 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l13 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1200 590 0 0 {name=l14 sig_type=std_logic lab=BMP2}
T {half on L, equal to C1} 1270 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 560 0 0 {name=C8 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 530 0 0 {name=l15 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 1760 590 0 0 {name=l16 sig_type=std_logic lab=BMN2}
T {twin of C7} 1830 600 0 0 0.2 0.2 {layer=8}
T {L array} 0 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 960 0 0 {name=C9 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 930 0 0 {name=l17 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 80 990 0 0 {name=l18 sig_type=std_logic lab=BLP}
T {equal to C1} 150 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 960 0 0 {name=C10 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l19 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 640 990 0 0 {name=l20 sig_type=std_logic lab=BLN}
T {twin of C9} 710 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 960 0 0 {name=C11 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l21 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 1200 990 0 0 {name=l22 sig_type=std_logic lab=BLP}
T {second half, drawn apart for the common centroid} 1270 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 960 0 0 {name=C12 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 930 0 0 {name=l23 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 1760 990 0 0 {name=l24 sig_type=std_logic lab=BLN}
T {twin of C11} 1830 1000 0 0 0.2 0.2 {layer=8}
T {tracking switches} 0 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1360 0 0 {name=M1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1330 0 1 {name=l25 sig_type=std_logic lab=BHP}
C {lab_pin.sym} 60 1360 0 0 {name=l26 sig_type=std_logic lab=PH}
C {lab_pin.sym} 100 1390 0 1 {name=l27 sig_type=std_logic lab=HP}
C {lab_pin.sym} 100 1360 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {two halves, twice the M-array gate, so every half tracks with the same RC} 150 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1360 0 0 {name=M2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1390 0 1 {name=l29 sig_type=std_logic lab=BHP}
C {lab_pin.sym} 620 1360 0 0 {name=l30 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 660 1330 0 1 {name=l31 sig_type=std_logic lab=HP}
C {lab_pin.sym} 660 1360 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {twice the n width, at the low-threshold minimum length} 710 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1360 0 0 {name=M3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l33 sig_type=std_logic lab=BHN}
C {lab_pin.sym} 1180 1360 0 0 {name=l34 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1220 1390 0 1 {name=l35 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1220 1360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {twin of M1} 1270 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1360 0 0 {name=M4 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1390 0 1 {name=l37 sig_type=std_logic lab=BHN}
C {lab_pin.sym} 1740 1360 0 0 {name=l38 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1780 1330 0 1 {name=l39 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1780 1360 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {twin of M2} 1830 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1620 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1590 0 1 {name=l41 sig_type=std_logic lab=BMP1}
C {lab_pin.sym} 60 1620 0 0 {name=l42 sig_type=std_logic lab=PH}
C {lab_pin.sym} 100 1650 0 1 {name=l43 sig_type=std_logic lab=HP}
C {lab_pin.sym} 100 1620 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {low threshold, 4 um keeps Ron under 3.4 kohm at ss_cold near 0.85 V} 150 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1620 0 0 {name=M6 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l45 sig_type=std_logic lab=BMP1}
C {lab_pin.sym} 620 1620 0 0 {name=l46 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 660 1590 0 1 {name=l47 sig_type=std_logic lab=HP}
C {lab_pin.sym} 660 1620 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {twice the n width} 710 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1620 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l49 sig_type=std_logic lab=BMN1}
C {lab_pin.sym} 1180 1620 0 0 {name=l50 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1220 1650 0 1 {name=l51 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1220 1620 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {twin of M5} 1270 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1620 0 0 {name=M8 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 1 {name=l53 sig_type=std_logic lab=BMN1}
C {lab_pin.sym} 1740 1620 0 0 {name=l54 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1780 1590 0 1 {name=l55 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1780 1620 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {twin of M6} 1830 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1880 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1850 0 1 {name=l57 sig_type=std_logic lab=BMP2}
C {lab_pin.sym} 60 1880 0 0 {name=l58 sig_type=std_logic lab=PH}
C {lab_pin.sym} 100 1910 0 1 {name=l59 sig_type=std_logic lab=LP}
C {lab_pin.sym} 100 1880 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as M5} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1880 0 0 {name=M10 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l61 sig_type=std_logic lab=BMP2}
C {lab_pin.sym} 620 1880 0 0 {name=l62 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 660 1850 0 1 {name=l63 sig_type=std_logic lab=LP}
C {lab_pin.sym} 660 1880 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as M6} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1880 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l65 sig_type=std_logic lab=BMN2}
C {lab_pin.sym} 1180 1880 0 0 {name=l66 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1220 1910 0 1 {name=l67 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 1880 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {twin of M9} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1880 0 0 {name=M12 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1910 0 1 {name=l69 sig_type=std_logic lab=BMN2}
C {lab_pin.sym} 1740 1880 0 0 {name=l70 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1780 1850 0 1 {name=l71 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1780 1880 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {twin of M10} 1830 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2140 0 0 {name=M13 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2110 0 1 {name=l73 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 60 2140 0 0 {name=l74 sig_type=std_logic lab=PH}
C {lab_pin.sym} 100 2170 0 1 {name=l75 sig_type=std_logic lab=LP}
C {lab_pin.sym} 100 2140 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as M1} 150 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2140 0 0 {name=M14 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l77 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 620 2140 0 0 {name=l78 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 660 2110 0 1 {name=l79 sig_type=std_logic lab=LP}
C {lab_pin.sym} 660 2140 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {as M2} 710 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2140 0 0 {name=M15 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l81 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 1180 2140 0 0 {name=l82 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1220 2170 0 1 {name=l83 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1220 2140 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {twin of M13} 1270 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2140 0 0 {name=M16 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l85 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 1740 2140 0 0 {name=l86 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1780 2110 0 1 {name=l87 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1780 2140 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twin of M14} 1830 2180 0 0 0.2 0.2 {layer=8}
T {hold shorts} 0 2430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2540 0 0 {name=M17 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2510 0 1 {name=l89 sig_type=std_logic lab=BHP}
C {lab_pin.sym} 60 2540 0 0 {name=l90 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 100 2570 0 1 {name=l91 sig_type=std_logic lab=BHN}
C {lab_pin.sym} 100 2540 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {shorts P to N of two halves near the dead zone. Three times what the charge alone needs, so the last sample has left the bottoms when the short opens} 150 2580 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2540 0 0 {name=M18 W=48 L=0.35 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l93 sig_type=std_logic lab=BHP}
C {lab_pin.sym} 620 2540 0 0 {name=l94 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 660 2510 0 1 {name=l95 sig_type=std_logic lab=BHN}
C {lab_pin.sym} 660 2540 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {twice the n width} 710 2580 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2540 0 0 {name=M19 W=12 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2510 0 1 {name=l97 sig_type=std_logic lab=BMP1}
C {lab_pin.sym} 1180 2540 0 0 {name=l98 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 2570 0 1 {name=l99 sig_type=std_logic lab=BMN1}
C {lab_pin.sym} 1220 2540 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {one half, half of M17} 1270 2580 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2540 0 0 {name=M20 W=24 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2570 0 1 {name=l101 sig_type=std_logic lab=BMP1}
C {lab_pin.sym} 1740 2540 0 0 {name=l102 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1780 2510 0 1 {name=l103 sig_type=std_logic lab=BMN1}
C {lab_pin.sym} 1780 2540 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {twice the n width} 1830 2580 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2800 0 0 {name=M21 W=12 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2770 0 1 {name=l105 sig_type=std_logic lab=BMP2}
C {lab_pin.sym} 60 2800 0 0 {name=l106 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 100 2830 0 1 {name=l107 sig_type=std_logic lab=BMN2}
C {lab_pin.sym} 100 2800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as M19} 150 2840 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2800 0 0 {name=M22 W=24 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2830 0 1 {name=l109 sig_type=std_logic lab=BMP2}
C {lab_pin.sym} 620 2800 0 0 {name=l110 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 660 2770 0 1 {name=l111 sig_type=std_logic lab=BMN2}
C {lab_pin.sym} 660 2800 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {as M20} 710 2840 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2800 0 0 {name=M23 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l113 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 1180 2800 0 0 {name=l114 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 2830 0 1 {name=l115 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 1220 2800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {as M17} 1270 2840 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2800 0 0 {name=M24 W=48 L=0.35 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 1 {name=l117 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 1740 2800 0 0 {name=l118 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1780 2770 0 1 {name=l119 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 1780 2800 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {as M18} 1830 2840 0 0 0.2 0.2 {layer=8}
T {top-plate switches} 0 3090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 3200 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3170 0 1 {name=l121 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 60 3200 0 0 {name=l122 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 100 3230 0 1 {name=l123 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 3200 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {top sits near 1.0 V, 4 um keeps Ron under 2 kohm at ss_cold} 150 3240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3200 0 0 {name=M26 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3230 0 1 {name=l125 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 620 3200 0 0 {name=l126 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 660 3170 0 1 {name=l127 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 3200 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {twice the n width, at the low-threshold minimum length} 710 3240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3200 0 0 {name=M27 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l129 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 1180 3200 0 0 {name=l130 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1220 3230 0 1 {name=l131 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 3200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {twin of M25} 1270 3240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3200 0 0 {name=M28 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3230 0 1 {name=l133 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 1740 3200 0 0 {name=l134 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 1780 3170 0 1 {name=l135 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 3200 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {twin of M26} 1830 3240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 3460 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3430 0 1 {name=l137 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 60 3460 0 0 {name=l138 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 100 3490 0 1 {name=l139 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 3460 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {as M25} 150 3500 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3460 0 0 {name=M30 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3490 0 1 {name=l141 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 620 3460 0 0 {name=l142 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 660 3430 0 1 {name=l143 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 3460 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {as M26} 710 3500 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3460 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3430 0 1 {name=l145 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 1180 3460 0 0 {name=l146 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1220 3490 0 1 {name=l147 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 3460 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {twin of M29} 1270 3500 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3460 0 0 {name=M32 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3490 0 1 {name=l149 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 1740 3460 0 0 {name=l150 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 1780 3430 0 1 {name=l151 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 3460 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {twin of M30} 1830 3500 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 3720 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3690 0 1 {name=l153 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 60 3720 0 0 {name=l154 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 100 3750 0 1 {name=l155 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 3720 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {as M25} 150 3760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3720 0 0 {name=M34 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3750 0 1 {name=l157 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 620 3720 0 0 {name=l158 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 660 3690 0 1 {name=l159 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 3720 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {as M26} 710 3760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3720 0 0 {name=M35 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3690 0 1 {name=l161 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 1180 3720 0 0 {name=l162 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1220 3750 0 1 {name=l163 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 3720 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {twin of M33} 1270 3760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3720 0 0 {name=M36 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3750 0 1 {name=l165 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 1740 3720 0 0 {name=l166 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 1780 3690 0 1 {name=l167 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 3720 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {twin of M34} 1830 3760 0 0 0.2 0.2 {layer=8}
T {top select} 0 4010 0 0 0.4 0.4 {}
T {Each amplifier input reaches one array top through a p switch. While the stage tracks every top sits on VTOP, so the switches may change at the decision without moving any charge that is sampled. They hold through the next phase, until the next decision.} 0 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 4160 0 0 {name=M37 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4190 0 1 {name=l169 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 60 4160 0 0 {name=l170 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 100 4130 0 1 {name=l171 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 100 4160 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {H on d = 0, the top stays near 1 V so a p device alone conducts; 1 um gives the held pair input 1.5 ns} 150 4200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4160 0 0 {name=M38 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4190 0 1 {name=l173 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 620 4160 0 0 {name=l174 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 660 4130 0 1 {name=l175 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 660 4160 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {M on d = 1, as M37} 710 4200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4160 0 0 {name=M39 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4190 0 1 {name=l177 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 1180 4160 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4130 0 1 {name=l179 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 1220 4160 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {always off, gives every array top and amplifier input the same two junctions} 1270 4200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 4420 0 0 {name=M40 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4450 0 1 {name=l181 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 60 4420 0 0 {name=l182 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 100 4390 0 1 {name=l183 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 100 4420 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {twin of M37} 150 4460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4420 0 0 {name=M41 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4450 0 1 {name=l185 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 620 4420 0 0 {name=l186 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 660 4390 0 1 {name=l187 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 660 4420 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {twin of M38} 710 4460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4420 0 0 {name=M42 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4450 0 1 {name=l189 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 1180 4420 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4390 0 1 {name=l191 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 1220 4420 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {twin of M39} 1270 4460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 4680 0 0 {name=M43 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4710 0 1 {name=l193 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 60 4680 0 0 {name=l194 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 100 4650 0 1 {name=l195 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 100 4680 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {M on d = 0, as M37} 150 4720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4680 0 0 {name=M44 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4710 0 1 {name=l197 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 620 4680 0 0 {name=l198 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 660 4650 0 1 {name=l199 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 660 4680 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {L on d = 1, as M37} 710 4720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4680 0 0 {name=M45 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4710 0 1 {name=l201 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 1180 4680 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4650 0 1 {name=l203 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 1220 4680 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {always off, as M39} 1270 4720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 4940 0 0 {name=M46 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4970 0 1 {name=l205 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 60 4940 0 0 {name=l206 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 100 4910 0 1 {name=l207 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 100 4940 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {twin of M43} 150 4980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4940 0 0 {name=M47 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4970 0 1 {name=l209 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 620 4940 0 0 {name=l210 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 660 4910 0 1 {name=l211 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 660 4940 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {twin of M44} 710 4980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4940 0 0 {name=M48 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4970 0 1 {name=l213 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 1180 4940 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 4910 0 1 {name=l215 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 1220 4940 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {twin of M45} 1270 4980 0 0 0.2 0.2 {layer=8}
T {decision latch} 0 5230 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 80 5340 0 0 {name=X1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 5320 0 0 {name=l217 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 5360 0 0 {name=l218 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 140 5340 0 1 {name=l219 sig_type=std_logic lab=SEL}
T {set-reset latch, cleared by DN, drives four p gates} 150 5380 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 640 5340 0 0 {name=X2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 580 5320 0 0 {name=l220 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 5360 0 0 {name=l221 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 700 5340 0 1 {name=l222 sig_type=std_logic lab=SELB}
T {set-reset latch, set by DP, drives four p gates} 710 5380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5340 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5310 0 1 {name=l223 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1180 5340 0 0 {name=l224 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1220 5370 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 5340 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {helps the NOR pull SEL low while SELB is high, so the operating point settles on d = 0} 1270 5380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 5340 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 5310 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 5340 0 0 {name=l228 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1780 5370 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 5340 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {gate load on SEL equal to that of M49 on SELB} 1830 5380 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 5630 0 0 0.4 0.4 {}
C {capa.sym} 80 5740 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 80 5710 0 0 {name=l231 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 80 5770 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal to the pair} 150 5780 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 5740 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 640 5710 0 0 {name=l233 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 640 5770 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal to the pair} 710 5780 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 5740 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 1200 5710 0 0 {name=l235 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 1200 5770 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal to the pair} 1270 5780 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 5740 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 1760 5710 0 0 {name=l237 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 1760 5770 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {wire load, about 40 um of metal to the pair} 1830 5780 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 6000 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 80 5970 0 0 {name=l239 sig_type=std_logic lab=AHP}
C {lab_pin.sym} 80 6030 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {top strap of two halves to their switches} 150 6040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 6000 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 640 5970 0 0 {name=l241 sig_type=std_logic lab=AHN}
C {lab_pin.sym} 640 6030 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {as CW5} 710 6040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 6000 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 1200 5970 0 0 {name=l243 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1200 6030 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {as CW5} 1270 6040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 6000 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 1760 5970 0 0 {name=l245 sig_type=std_logic lab=AMN}
C {lab_pin.sym} 1760 6030 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {as CW5} 1830 6040 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 6260 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 80 6230 0 0 {name=l247 sig_type=std_logic lab=ALP}
C {lab_pin.sym} 80 6290 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {as CW5} 150 6300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 6260 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 640 6230 0 0 {name=l249 sig_type=std_logic lab=ALN}
C {lab_pin.sym} 640 6290 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {as CW5} 710 6300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 6260 0 0 {name=CW11 m=1 value=4f}
C {lab_pin.sym} 1200 6230 0 0 {name=l251 sig_type=std_logic lab=BHP}
C {lab_pin.sym} 1200 6290 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {two metal-3 plates and strap to substrate} 1270 6300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 6260 0 0 {name=CW12 m=1 value=4f}
C {lab_pin.sym} 1760 6230 0 0 {name=l253 sig_type=std_logic lab=BHN}
C {lab_pin.sym} 1760 6290 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {as CW11} 1830 6300 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 6520 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 80 6490 0 0 {name=l255 sig_type=std_logic lab=BMP1}
C {lab_pin.sym} 80 6550 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {metal-3 plate and strap to substrate} 150 6560 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 6520 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 640 6490 0 0 {name=l257 sig_type=std_logic lab=BMN1}
C {lab_pin.sym} 640 6550 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {as CW13} 710 6560 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 6520 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1200 6490 0 0 {name=l259 sig_type=std_logic lab=BMP2}
C {lab_pin.sym} 1200 6550 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {as CW13} 1270 6560 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 6520 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 1760 6490 0 0 {name=l261 sig_type=std_logic lab=BMN2}
C {lab_pin.sym} 1760 6550 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {as CW13} 1830 6560 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 6780 0 0 {name=CW17 m=1 value=4f}
C {lab_pin.sym} 80 6750 0 0 {name=l263 sig_type=std_logic lab=BLP}
C {lab_pin.sym} 80 6810 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {as CW11} 150 6820 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 6780 0 0 {name=CW18 m=1 value=4f}
C {lab_pin.sym} 640 6750 0 0 {name=l265 sig_type=std_logic lab=BLN}
C {lab_pin.sym} 640 6810 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {as CW11} 710 6820 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 6780 0 0 {name=CW19 m=1 value=4f}
C {lab_pin.sym} 1200 6750 0 0 {name=l267 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1200 6810 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {wire load, about 30 um of metal across the switches} 1270 6820 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 6780 0 0 {name=CW20 m=1 value=4f}
C {lab_pin.sym} 1760 6750 0 0 {name=l269 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 1760 6810 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {as CW19} 1830 6820 0 0 0.2 0.2 {layer=8}
T {amplifier input reset} 0 7090 0 0 0.4 0.4 {}
T {Each amplifier input returns to VTOP through its own gate while the stage tracks, so its last held value is gone before the sample and never waits on the select switch.} 0 7130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 7240 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 7210 0 1 {name=l271 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 60 7240 0 0 {name=l272 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 100 7270 0 1 {name=l273 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 7240 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {1 um clears 0.12 pF in under 1 ns at ss_cold and adds little to the held node} 150 7280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 7240 0 0 {name=M52 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 7270 0 1 {name=l275 sig_type=std_logic lab=TOPHP}
C {lab_pin.sym} 620 7240 0 0 {name=l276 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 660 7210 0 1 {name=l277 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 7240 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {twice the n width} 710 7280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 7240 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 7210 0 1 {name=l279 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 1180 7240 0 0 {name=l280 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1220 7270 0 1 {name=l281 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 7240 0 1 {name=l282 sig_type=std_logic lab=VSS}
T {twin of M51} 1270 7280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 7240 0 0 {name=M54 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 7270 0 1 {name=l283 sig_type=std_logic lab=TOPHN}
C {lab_pin.sym} 1740 7240 0 0 {name=l284 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 1780 7210 0 1 {name=l285 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 7240 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {twin of M52} 1830 7280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 7500 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 7470 0 1 {name=l287 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 60 7500 0 0 {name=l288 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 100 7530 0 1 {name=l289 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 7500 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {as M51} 150 7540 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 7500 0 0 {name=M56 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 7530 0 1 {name=l291 sig_type=std_logic lab=TOPLP}
C {lab_pin.sym} 620 7500 0 0 {name=l292 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 660 7470 0 1 {name=l293 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 7500 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {as M52} 710 7540 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 7500 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 7470 0 1 {name=l295 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 1180 7500 0 0 {name=l296 sig_type=std_logic lab=PHE}
C {lab_pin.sym} 1220 7530 0 1 {name=l297 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 7500 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {twin of M55} 1270 7540 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 7500 0 0 {name=M58 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 7530 0 1 {name=l299 sig_type=std_logic lab=TOPLN}
C {lab_pin.sym} 1740 7500 0 0 {name=l300 sig_type=std_logic lab=PHEB}
C {lab_pin.sym} 1780 7470 0 1 {name=l301 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 7500 0 1 {name=l302 sig_type=std_logic lab=VDD}
T {twin of M56} 1830 7540 0 0 0.2 0.2 {layer=8}
