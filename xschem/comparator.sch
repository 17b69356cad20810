v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=INN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=STB}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=DL}
C {opin.sym} 640 -60 0 0 {name=p5 lab=DP}
C {opin.sym} 800 -60 0 0 {name=p6 lab=DN}
C {opin.sym} 960 -60 0 0 {name=p7 lab=Q}
C {opin.sym} 1120 -60 0 0 {name=p8 lab=QB}
C {iopin.sym} 1280 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1440 -60 0 0 {name=p10 lab=VSS}
T {local strobe buffer} 0 50 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 80 160 0 0 {name=X10 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 160 0 0 {name=l1 sig_type=std_logic lab=STB}
C {lab_pin.sym} 120 160 0 1 {name=l2 sig_type=std_logic lab=strobe_n}
T {small load on the shared strobe line} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_4.sym} 640 160 0 0 {name=X11 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 160 0 0 {name=l3 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 680 160 0 1 {name=l4 sig_type=std_logic lab=strobe}
T {one sharp edge for the tail and the four reset gates, whatever the line's slope} 710 200 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 160 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire load, about 10 um of metal} 1270 200 0 0 0.2 0.2 {layer=8}
T {tail and input pair} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 560 0 0 {name=M1 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 530 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 560 0 0 {name=l8 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 100 590 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 560 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {fast common-mode discharge, its mismatch is common to both sides} 150 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=M2 W=6 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l11 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 620 560 0 0 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} 660 590 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 560 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {6 um2 sets the offset near 2.6 mV sigma, its gate keeps alpha at 0.8} 710 600 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=M3 W=6 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l15 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1180 560 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 590 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 560 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {matches M2} 1270 600 0 0 0.2 0.2 {layer=8}
T {latch, latch_n falls when INP is above INN} 0 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 960 0 0 {name=M4 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 930 0 1 {name=l19 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 60 960 0 0 {name=l20 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 100 990 0 1 {name=l21 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 100 960 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {L=0.3 halves the latch's share of the offset and still regenerates in 3 ns at ss_cold} 150 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 1 {name=l23 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 620 960 0 0 {name=l24 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 660 990 0 1 {name=l25 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 660 960 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {matches M4} 710 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l27 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1180 960 0 0 {name=l28 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1220 930 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 960 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {restores the winning node to VDD, L=0.3 as M4} 1270 1000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 960 0 0 {name=M7 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 990 0 1 {name=l31 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1740 960 0 0 {name=l32 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1780 930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 960 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {matches M6} 1830 1000 0 0 0.2 0.2 {layer=8}
T {reset while STB is low} 0 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 1360 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1390 0 1 {name=l35 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 60 1360 0 0 {name=l36 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 100 1330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1360 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {the reset lasts more than 15 ns, so a small device suffices, L=0.5 for matching} 150 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 640 1360 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1390 0 1 {name=l39 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 620 1360 0 0 {name=l40 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 660 1330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1360 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {matches M8} 710 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1360 0 0 {name=M10 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 1 {name=l43 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1180 1360 0 0 {name=l44 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 1330 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1360 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {clears the memory of the last decision on the pair drains} 1270 1400 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1360 0 0 {name=M11 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1390 0 1 {name=l47 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1740 1360 0 0 {name=l48 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1780 1330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1360 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {matches M10} 1830 1400 0 0 0.2 0.2 {layer=8}
T {sense the latch} 0 1650 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 80 1760 0 0 {name=X1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 1760 0 0 {name=l51 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 120 1760 0 1 {name=l52 sig_type=std_logic lab=high}
T {equal load on both latch nodes} 150 1800 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1760 0 0 {name=X2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1760 0 0 {name=l53 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 680 1760 0 1 {name=l54 sig_type=std_logic lab=low}
T {equal load on both latch nodes} 710 1800 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1200 1760 0 0 {name=X3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 1760 0 0 {name=l55 sig_type=std_logic lab=high}
C {lab_pin.sym} 1240 1760 0 1 {name=l56 sig_type=std_logic lab=high_n}
T {restores the polarity for the gates} 1270 1800 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1760 0 0 {name=X4 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1760 0 0 {name=l57 sig_type=std_logic lab=low}
C {lab_pin.sym} 1800 1760 0 1 {name=l58 sig_type=std_logic lab=low_n}
T {restores the polarity for the gates} 1830 1800 0 0 0.2 0.2 {layer=8}
T {gate the decision against the deadline} 0 2050 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 80 2160 0 0 {name=X5 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 2140 0 0 {name=l59 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 2180 0 0 {name=l60 sig_type=std_logic lab=STB}
C {lab_pin.sym} 140 2160 0 1 {name=l61 sig_type=std_logic lab=late_n}
T {the deadline acts only while STB is high} 150 2200 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_2.sym} 640 2160 0 0 {name=X6 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 580 2140 0 0 {name=l62 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 580 2180 0 0 {name=l63 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 2160 0 1 {name=l64 sig_type=std_logic lab=DP}
T {DP when resolved high and DN not taken, drives the select} 710 2200 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/a31oi_2.sym} 1200 2160 0 0 {name=X7 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1120 2100 0 0 {name=l65 sig_type=std_logic lab=low_n}
C {lab_pin.sym} 1120 2140 0 0 {name=l66 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 1120 2180 0 0 {name=l95 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1120 2220 0 0 {name=l67 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1280 2160 0 1 {name=l68 sig_type=std_logic lab=DN}
T {DN when resolved low, late or held, and DP not taken, drives the select} 1270 2240 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1760 2160 0 0 {name=X12 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1700 2140 0 0 {name=l96 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1700 2180 0 0 {name=l97 sig_type=std_logic lab=high}
C {lab_pin.sym} 1820 2160 0 1 {name=l98 sig_type=std_logic lab=hold_n}
T {holds DN while the latch still shows high, so that DP cannot follow a DN forced at the deadline before the strobe resets the latch} 1830 2200 0 0 0.2 0.2 {layer=8}
T {hold the decision} 0 2450 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 80 2560 0 0 {name=X8 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 2540 0 0 {name=l69 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 2580 0 0 {name=l70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 140 2560 0 1 {name=l71 sig_type=std_logic lab=Q}
T {set-reset latch, cleared by DN} 150 2600 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 640 2560 0 0 {name=X9 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 580 2540 0 0 {name=l72 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 2580 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 2560 0 1 {name=l74 sig_type=std_logic lab=QB}
T {set-reset latch, set by DP} 710 2600 0 0 0.2 0.2 {layer=8}
T {defined start} 0 2850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 2960 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2930 0 1 {name=l75 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 2960 0 0 {name=l76 sig_type=std_logic lab=QB}
C {lab_pin.sym} 100 2990 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2960 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {helps the NOR pull Q low while QB is high, so the operating point and a cold start settle with Q low} 150 3000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 2960 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2930 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2960 0 0 {name=l80 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 2990 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2960 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {gate load on Q equal to that of M12 on QB, so the start is set by M12 alone} 710 3000 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 3250 0 0 0.4 0.4 {}
C {capa.sym} 80 3360 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 80 3330 0 0 {name=l83 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 80 3390 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire load, about 5 um of metal} 150 3400 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 3360 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 640 3330 0 0 {name=l85 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 640 3390 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {wire load, about 5 um of metal} 710 3400 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 3360 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 1200 3330 0 0 {name=l87 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1200 3390 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wire load, about 5 um of metal} 1270 3400 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 3360 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 1760 3330 0 0 {name=l89 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1760 3390 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire load, about 5 um of metal} 1830 3400 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 3620 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 80 3590 0 0 {name=l91 sig_type=std_logic lab=DP}
C {lab_pin.sym} 80 3650 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire load, about 10 um of metal} 150 3660 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 3620 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 640 3590 0 0 {name=l93 sig_type=std_logic lab=DN}
C {lab_pin.sym} 640 3650 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire load, about 10 um of metal} 710 3660 0 0 0.2 0.2 {layer=8}
