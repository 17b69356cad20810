v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim, stage 2} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=TOPP}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=TOPN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=B0}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=B1}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=B2}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=B3}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=VTL}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=VTH}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=HOLD}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=HOLDB}
C {iopin.sym} 1600 -60 0 0 {name=p11 lab=VDD}
C {iopin.sym} 1760 -60 0 0 {name=p12 lab=VSS}
T {trim capacitors} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C0 W=2.15 L=2.15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=BOT0}
T {1 unit on the P side for B0, 10.6 fF units give 1.0 mV against 530 fF of top plate} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C1 W=2.15 L=2.15 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=BOT1}
T {2 units on the P side for B1} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C2 W=2.15 L=2.15 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=BOT2}
T {4 units on the P side for B2} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=CD W=2.15 L=2.15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=VTL}
T {dummy unit, bottom held at VTL, so each side carries eight units} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 420 0 0 {name=C3 W=2.15 L=2.15 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 390 0 0 {name=l9 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 80 450 0 0 {name=l10 sig_type=std_logic lab=BOT3}
T {eight units on the N side, B3 weighs -8} 150 460 0 0 0.2 0.2 {layer=8}
T {bottom-plate drivers} 0 710 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 80 820 0 0 {name=XN0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l11 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 840 0 0 {name=l12 sig_type=std_logic lab=B0}
C {lab_pin.sym} 140 820 0 1 {name=l13 sig_type=std_logic lab=ONB0}
T {bit 0 set while HOLD} 150 860 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 820 0 0 {name=XI0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 820 0 0 {name=l14 sig_type=std_logic lab=ONB0}
C {lab_pin.sym} 680 820 0 1 {name=l15 sig_type=std_logic lab=ON0}
T {gate of the NMOS switches} 710 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 820 0 0 {name=MH0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l16 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1180 820 0 0 {name=l17 sig_type=std_logic lab=ON0}
C {lab_pin.sym} 1220 850 0 1 {name=l18 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 820 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {lvt, the levels sit near 0.9 V where standard devices barely conduct at ss_cold} 1270 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 820 0 0 {name=MH0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 850 0 1 {name=l20 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 1740 820 0 0 {name=l21 sig_type=std_logic lab=ONB0}
C {lab_pin.sym} 1780 790 0 1 {name=l22 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1780 820 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {lvt, a few kohm is fast enough for 80 fF} 1830 860 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1080 0 0 {name=ML0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1050 0 1 {name=l24 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 60 1080 0 0 {name=l25 sig_type=std_logic lab=ONB0}
C {lab_pin.sym} 100 1110 0 1 {name=l26 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 100 1080 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {lvt, same as the VTH switch} 150 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1080 0 0 {name=ML0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1110 0 1 {name=l28 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} 620 1080 0 0 {name=l29 sig_type=std_logic lab=ON0}
C {lab_pin.sym} 660 1050 0 1 {name=l30 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 660 1080 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {lvt, same as the VTH switch} 710 1120 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 1080 0 0 {name=XN1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1060 0 0 {name=l32 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1140 1100 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1260 1080 0 1 {name=l34 sig_type=std_logic lab=ONB1}
T {bit 1 set while HOLD} 1270 1120 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1080 0 0 {name=XI1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1080 0 0 {name=l35 sig_type=std_logic lab=ONB1}
C {lab_pin.sym} 1800 1080 0 1 {name=l36 sig_type=std_logic lab=ON1}
T {gate of the NMOS switches} 1830 1120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1340 0 0 {name=MH1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1310 0 1 {name=l37 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 60 1340 0 0 {name=l38 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 100 1370 0 1 {name=l39 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 1340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {lvt, the levels sit near 0.9 V where standard devices barely conduct at ss_cold} 150 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1340 0 0 {name=MH1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l41 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 620 1340 0 0 {name=l42 sig_type=std_logic lab=ONB1}
C {lab_pin.sym} 660 1310 0 1 {name=l43 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 1340 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {lvt, a few kohm is fast enough for 80 fF} 710 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1340 0 0 {name=ML1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1310 0 1 {name=l45 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 1180 1340 0 0 {name=l46 sig_type=std_logic lab=ONB1}
C {lab_pin.sym} 1220 1370 0 1 {name=l47 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 1340 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {lvt, same as the VTH switch} 1270 1380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1340 0 0 {name=ML1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l49 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} 1740 1340 0 0 {name=l50 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1780 1310 0 1 {name=l51 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 1340 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {lvt, same as the VTH switch} 1830 1380 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 80 1600 0 0 {name=XN2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 1580 0 0 {name=l53 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 1620 0 0 {name=l54 sig_type=std_logic lab=B2}
C {lab_pin.sym} 140 1600 0 1 {name=l55 sig_type=std_logic lab=ONB2}
T {bit 2 set while HOLD} 150 1640 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1600 0 0 {name=XI2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1600 0 0 {name=l56 sig_type=std_logic lab=ONB2}
C {lab_pin.sym} 680 1600 0 1 {name=l57 sig_type=std_logic lab=ON2}
T {gate of the NMOS switches} 710 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MH2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l58 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 1180 1600 0 0 {name=l59 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1220 1630 0 1 {name=l60 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 1600 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {lvt, the levels sit near 0.9 V where standard devices barely conduct at ss_cold} 1270 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1600 0 0 {name=MH2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 1 {name=l62 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 1740 1600 0 0 {name=l63 sig_type=std_logic lab=ONB2}
C {lab_pin.sym} 1780 1570 0 1 {name=l64 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1780 1600 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {lvt, a few kohm is fast enough for 80 fF} 1830 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1860 0 0 {name=ML2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1830 0 1 {name=l66 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 60 1860 0 0 {name=l67 sig_type=std_logic lab=ONB2}
C {lab_pin.sym} 100 1890 0 1 {name=l68 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 100 1860 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {lvt, same as the VTH switch} 150 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1860 0 0 {name=ML2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1890 0 1 {name=l70 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 620 1860 0 0 {name=l71 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 660 1830 0 1 {name=l72 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 660 1860 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {lvt, same as the VTH switch} 710 1900 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 1860 0 0 {name=XN3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1840 0 0 {name=l74 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1140 1880 0 0 {name=l75 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1260 1860 0 1 {name=l76 sig_type=std_logic lab=ONB3}
T {bit 3 set while HOLD} 1270 1900 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1860 0 0 {name=XI3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1860 0 0 {name=l77 sig_type=std_logic lab=ONB3}
C {lab_pin.sym} 1800 1860 0 1 {name=l78 sig_type=std_logic lab=ON3}
T {gate of the NMOS switches} 1830 1900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2120 0 0 {name=MH3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2090 0 1 {name=l79 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 60 2120 0 0 {name=l80 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 100 2150 0 1 {name=l81 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2120 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {lvt, the levels sit near 0.9 V where standard devices barely conduct at ss_cold} 150 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2120 0 0 {name=MH3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2150 0 1 {name=l83 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 620 2120 0 0 {name=l84 sig_type=std_logic lab=ONB3}
C {lab_pin.sym} 660 2090 0 1 {name=l85 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 2120 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {lvt, a few kohm is fast enough for 80 fF} 710 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2120 0 0 {name=ML3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2090 0 1 {name=l87 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 1180 2120 0 0 {name=l88 sig_type=std_logic lab=ONB3}
C {lab_pin.sym} 1220 2150 0 1 {name=l89 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 2120 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {lvt, same as the VTH switch} 1270 2160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2120 0 0 {name=ML3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2150 0 1 {name=l91 sig_type=std_logic lab=BOT3}
C {lab_pin.sym} 1740 2120 0 0 {name=l92 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1780 2090 0 1 {name=l93 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 2120 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {lvt, same as the VTH switch} 1830 2160 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 2410 0 0 0.4 0.4 {}
C {capa.sym} 80 2520 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 80 2490 0 0 {name=l95 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 2550 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire load, about 30 um of metal} 150 2560 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 2520 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 640 2490 0 0 {name=l97 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 640 2550 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load, about 30 um of metal} 710 2560 0 0 0.2 0.2 {layer=8}
