v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Interpolator} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=AP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=AN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=BP}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=BN}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=VTOP}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=VCM}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=EVAL}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=EVALB}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=RST}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=RSTB}
C {opin.sym} 1600 -60 0 0 {name=p11 lab=OUTP}
C {opin.sym} 1760 -60 0 0 {name=p12 lab=OUTN}
C {iopin.sym} 1920 -60 0 0 {name=p13 lab=VDD}
C {iopin.sym} 2080 -60 0 0 {name=p14 lab=VSS}
T {capacitors, top plates on the outputs} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=bottom_ap}
T {32 fF, alpha near 0.8 with the comparator input and small load on the amplifier} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=bottom_bp}
T {equal to C1, so M is the midpoint} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C3 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=bottom_an}
T {equal to C1} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C4 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=bottom_bn}
T {equal to C1} 1830 200 0 0 0.2 0.2 {layer=8}
T {bottom plates to the inputs while EVAL} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 560 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 530 0 1 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 60 560 0 0 {name=l10 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 100 590 0 1 {name=l11 sig_type=std_logic lab=bottom_ap}
C {lab_pin.sym} 100 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low threshold against the dead zone at ss_cold, and the comparator kickback returns through it, so Ron and its mismatch must stay small} 150 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 560 0 0 {name=M2 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 590 0 1 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} 620 560 0 0 {name=l14 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 660 530 0 1 {name=l15 sig_type=std_logic lab=bottom_ap}
C {lab_pin.sym} 660 560 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {twice the NMOS width, at the low-threshold minimum length} 710 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 560 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1180 560 0 0 {name=l18 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1220 590 0 1 {name=l19 sig_type=std_logic lab=bottom_bp}
C {lab_pin.sym} 1220 560 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as M1, so A and B see the same load} 1270 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 560 0 0 {name=M4 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l21 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1740 560 0 0 {name=l22 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 1780 530 0 1 {name=l23 sig_type=std_logic lab=bottom_bp}
C {lab_pin.sym} 1780 560 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {as M2} 1830 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 820 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 790 0 1 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 60 820 0 0 {name=l26 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 100 850 0 1 {name=l27 sig_type=std_logic lab=bottom_an}
C {lab_pin.sym} 100 820 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as M1} 150 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 820 0 0 {name=M6 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l29 sig_type=std_logic lab=AN}
C {lab_pin.sym} 620 820 0 0 {name=l30 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 660 790 0 1 {name=l31 sig_type=std_logic lab=bottom_an}
C {lab_pin.sym} 660 820 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {as M2} 710 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 820 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l33 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1180 820 0 0 {name=l34 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1220 850 0 1 {name=l35 sig_type=std_logic lab=bottom_bn}
C {lab_pin.sym} 1220 820 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as M1} 1270 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 820 0 0 {name=M8 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 850 0 1 {name=l37 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1740 820 0 0 {name=l38 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 1780 790 0 1 {name=l39 sig_type=std_logic lab=bottom_bn}
C {lab_pin.sym} 1780 820 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as M2} 1830 860 0 0 0.2 0.2 {layer=8}
T {bottom plates to VCM while EVAL is low} 0 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1220 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1190 0 1 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 1220 0 0 {name=l42 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 100 1250 0 1 {name=l43 sig_type=std_logic lab=bottom_ap}
C {lab_pin.sym} 100 1220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {the bottoms rest on VCM for 20 ns, so a small switch settles} 150 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1220 0 0 {name=M10 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1250 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1220 0 0 {name=l46 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 660 1190 0 1 {name=l47 sig_type=std_logic lab=bottom_ap}
C {lab_pin.sym} 660 1220 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {twice the NMOS width, at the low-threshold minimum length} 710 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1220 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 1220 0 0 {name=l50 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 1220 1250 0 1 {name=l51 sig_type=std_logic lab=bottom_bp}
C {lab_pin.sym} 1220 1220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as M9} 1270 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1220 0 0 {name=M12 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 1 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1740 1220 0 0 {name=l54 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1780 1190 0 1 {name=l55 sig_type=std_logic lab=bottom_bp}
C {lab_pin.sym} 1780 1220 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as M10} 1830 1260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1480 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1450 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 1480 0 0 {name=l58 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 100 1510 0 1 {name=l59 sig_type=std_logic lab=bottom_an}
C {lab_pin.sym} 100 1480 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as M9} 150 1520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1480 0 0 {name=M14 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1510 0 1 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1480 0 0 {name=l62 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 660 1450 0 1 {name=l63 sig_type=std_logic lab=bottom_an}
C {lab_pin.sym} 660 1480 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as M10} 710 1520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1480 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 1 {name=l65 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 1480 0 0 {name=l66 sig_type=std_logic lab=EVALB}
C {lab_pin.sym} 1220 1510 0 1 {name=l67 sig_type=std_logic lab=bottom_bn}
C {lab_pin.sym} 1220 1480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as M9} 1270 1520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1480 0 0 {name=M16 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1510 0 1 {name=l69 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1740 1480 0 0 {name=l70 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1780 1450 0 1 {name=l71 sig_type=std_logic lab=bottom_bn}
C {lab_pin.sym} 1780 1480 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {as M10} 1830 1520 0 0 0.2 0.2 {layer=8}
T {top plates to VTOP while RST} 0 1770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1880 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1850 0 1 {name=l73 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 60 1880 0 0 {name=l74 sig_type=std_logic lab=RST}
C {lab_pin.sym} 100 1910 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 1880 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum width keeps charge injection and its mismatch small} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1880 0 0 {name=M18 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l77 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 1880 0 0 {name=l78 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 660 1850 0 1 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 1880 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {cancels part of the NMOS charge and conducts at VTOP when the NMOS cannot} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1880 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l81 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1180 1880 0 0 {name=l82 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1910 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 1880 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as M17} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1880 0 0 {name=M20 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1910 0 1 {name=l85 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1740 1880 0 0 {name=l86 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1780 1850 0 1 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 1880 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {as M18} 1830 1920 0 0 0.2 0.2 {layer=8}
T {wire and plate loads} 0 2170 0 0 0.4 0.4 {}
C {capa.sym} 80 2280 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 80 2250 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 2310 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire load, about 15 um of metal to the comparator} 150 2320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2280 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 640 2250 0 0 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 2310 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire load, about 15 um of metal to the comparator} 710 2320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 2280 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1200 2250 0 0 {name=l93 sig_type=std_logic lab=bottom_ap}
C {lab_pin.sym} 1200 2310 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {metal3 bottom plate to substrate} 1270 2320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 2280 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1760 2250 0 0 {name=l95 sig_type=std_logic lab=bottom_bp}
C {lab_pin.sym} 1760 2310 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {metal3 bottom plate to substrate} 1830 2320 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 2540 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 80 2510 0 0 {name=l97 sig_type=std_logic lab=bottom_an}
C {lab_pin.sym} 80 2570 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {metal3 bottom plate to substrate} 150 2580 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2540 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 640 2510 0 0 {name=l99 sig_type=std_logic lab=bottom_bn}
C {lab_pin.sym} 640 2570 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {metal3 bottom plate to substrate} 710 2580 0 0 0.2 0.2 {layer=8}
