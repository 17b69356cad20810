v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 flash threshold network} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=VINP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=VINN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=RA}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=RB}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=VCM}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=VTOP}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=FT}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=FTB}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=FTE}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=FTEB}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=FH}
C {ipin.sym} 1760 -60 0 0 {name=p12 lab=FHB}
C {opin.sym} 1920 -60 0 0 {name=p13 lab=OUTP}
C {opin.sym} 2080 -60 0 0 {name=p14 lab=OUTN}
C {iopin.sym} 2240 -60 0 0 {name=p15 lab=VDD}
C {iopin.sym} 2400 -60 0 0 {name=p16 lab=VSS}
T {P-side units} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C1 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=BP0}
T {27 fF with the kit's 0.15 um edge, kT/C and mismatch far inside the FS/8 tolerance} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C2 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=BP1}
T {equal unit, so RA weighs exactly a quarter} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C3 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=BP1}
T {equal unit} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C4 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=BP1}
T {equal unit} 1830 200 0 0 0.2 0.2 {layer=8}
T {N-side units} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 560 0 0 {name=C5 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 530 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 80 590 0 0 {name=l10 sig_type=std_logic lab=BN0}
T {twin of C1} 150 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 560 0 0 {name=C6 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 530 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 590 0 0 {name=l12 sig_type=std_logic lab=BN1}
T {twin of C2} 710 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=C7 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 590 0 0 {name=l14 sig_type=std_logic lab=BN1}
T {twin of C3} 1270 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 560 0 0 {name=C8 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 530 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1760 590 0 0 {name=l16 sig_type=std_logic lab=BN1}
T {twin of C4} 1830 600 0 0 0.2 0.2 {layer=8}
T {input switches} 0 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 960 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 930 0 1 {name=l17 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 960 0 0 {name=l18 sig_type=std_logic lab=FT}
C {lab_pin.sym} 100 990 0 1 {name=l19 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 100 960 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {low threshold, plain devices stop conducting near 0.9 V at ss_cold} 150 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 960 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 990 0 1 {name=l21 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 620 960 0 0 {name=l22 sig_type=std_logic lab=FTB}
C {lab_pin.sym} 660 930 0 1 {name=l23 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 660 960 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {twice the n width, at the low-threshold minimum length} 710 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l25 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1180 960 0 0 {name=l26 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1220 990 0 1 {name=l27 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1220 960 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {three units, width scaled with the load} 1270 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 960 0 0 {name=M4 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 990 0 1 {name=l29 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1740 960 0 0 {name=l30 sig_type=std_logic lab=FTB}
C {lab_pin.sym} 1780 930 0 1 {name=l31 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 1780 960 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {three units} 1830 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1220 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1190 0 1 {name=l33 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 60 1220 0 0 {name=l34 sig_type=std_logic lab=FT}
C {lab_pin.sym} 100 1250 0 1 {name=l35 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 100 1220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {twin of M1} 150 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1220 0 0 {name=M6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1250 0 1 {name=l37 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 620 1220 0 0 {name=l38 sig_type=std_logic lab=FTB}
C {lab_pin.sym} 660 1190 0 1 {name=l39 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 660 1220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {twin of M2} 710 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1220 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l41 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1180 1220 0 0 {name=l42 sig_type=std_logic lab=FT}
C {lab_pin.sym} 1220 1250 0 1 {name=l43 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1220 1220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {twin of M3} 1270 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1220 0 0 {name=M8 W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 1 {name=l45 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1740 1220 0 0 {name=l46 sig_type=std_logic lab=FTB}
C {lab_pin.sym} 1780 1190 0 1 {name=l47 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1780 1220 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {twin of M4} 1830 1260 0 0 0.2 0.2 {layer=8}
T {threshold switches} 0 1510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1620 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1590 0 1 {name=l49 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 1620 0 0 {name=l50 sig_type=std_logic lab=FH}
C {lab_pin.sym} 100 1650 0 1 {name=l51 sig_type=std_logic lab=RA}
C {lab_pin.sym} 100 1620 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {RA and RB sit clear of the dead zone, 2 um settles by the tt strobe} 150 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1620 0 0 {name=M10 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1650 0 1 {name=l53 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 620 1620 0 0 {name=l54 sig_type=std_logic lab=FHB}
C {lab_pin.sym} 660 1590 0 1 {name=l55 sig_type=std_logic lab=RA}
C {lab_pin.sym} 660 1620 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {twice the n width} 710 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1620 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l57 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1180 1620 0 0 {name=l58 sig_type=std_logic lab=FH}
C {lab_pin.sym} 1220 1650 0 1 {name=l59 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1220 1620 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {twin of M9} 1270 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1620 0 0 {name=M12 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 1 {name=l61 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1740 1620 0 0 {name=l62 sig_type=std_logic lab=FHB}
C {lab_pin.sym} 1780 1590 0 1 {name=l63 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1780 1620 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {twin of M10} 1830 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1880 0 0 {name=M13 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1850 0 1 {name=l65 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 60 1880 0 0 {name=l66 sig_type=std_logic lab=FH}
C {lab_pin.sym} 100 1910 0 1 {name=l67 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 100 1880 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {three units at VCM, the slowest level at ss_cold} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1880 0 0 {name=M14 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l69 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 620 1880 0 0 {name=l70 sig_type=std_logic lab=FHB}
C {lab_pin.sym} 660 1850 0 1 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 1880 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {twice the n width} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1880 0 0 {name=M15 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l73 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1180 1880 0 0 {name=l74 sig_type=std_logic lab=FH}
C {lab_pin.sym} 1220 1910 0 1 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 1880 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {twin of M13} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1880 0 0 {name=M16 W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1910 0 1 {name=l77 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1740 1880 0 0 {name=l78 sig_type=std_logic lab=FHB}
C {lab_pin.sym} 1780 1850 0 1 {name=l79 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 1880 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {twin of M14} 1830 1920 0 0 0.2 0.2 {layer=8}
T {top-plate switches} 0 2170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2280 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2250 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 2280 0 0 {name=l82 sig_type=std_logic lab=FTE}
C {lab_pin.sym} 100 2310 0 1 {name=l83 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 100 2280 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {opens first, small to keep its charge off the output} 150 2320 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2280 0 0 {name=M18 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 2280 0 0 {name=l86 sig_type=std_logic lab=FTEB}
C {lab_pin.sym} 660 2250 0 1 {name=l87 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 660 2280 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {twice the n width} 710 2320 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2280 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 2280 0 0 {name=l90 sig_type=std_logic lab=FTE}
C {lab_pin.sym} 1220 2310 0 1 {name=l91 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1220 2280 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {twin of M17} 1270 2320 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2280 0 0 {name=M20 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2310 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1740 2280 0 0 {name=l94 sig_type=std_logic lab=FTEB}
C {lab_pin.sym} 1780 2250 0 1 {name=l95 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1780 2280 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {twin of M18} 1830 2320 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 2570 0 0 0.4 0.4 {}
C {capa.sym} 80 2680 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 80 2650 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 2710 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal to the comparator} 150 2720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2680 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 640 2650 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 2710 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire load, about 20 um of metal to the comparator} 710 2720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 2680 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 1200 2650 0 0 {name=l101 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1200 2710 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {metal-3 plate and strap to substrate} 1270 2720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 2680 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 1760 2650 0 0 {name=l103 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1760 2710 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {metal-3 plate and strap to substrate} 1830 2720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 2940 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 80 2910 0 0 {name=l105 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 80 2970 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {three metal-3 plates and strap to substrate} 150 2980 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2940 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 640 2910 0 0 {name=l107 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 640 2970 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {three metal-3 plates and strap to substrate} 710 2980 0 0 0.2 0.2 {layer=8}
