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
C {ipin.sym} 960 -60 0 0 {name=p7 lab=B4}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=VTL}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=VTH}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=VCM}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=HOLD}
C {ipin.sym} 1760 -60 0 0 {name=p12 lab=HOLDB}
C {iopin.sym} 1920 -60 0 0 {name=p13 lab=VDD}
C {iopin.sym} 2080 -60 0 0 {name=p14 lab=VSS}
T {trim capacitors} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C0P W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=BP0}
T {smallest MIM unit (2.6 fF), swings VCM to VTH (68 mV), one step of 0.74 mV on 490 fF} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=CXP W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=BPX}
T {extra one-step unit, moves down at every negative code} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C1P W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=BP1}
T {one unit over the full VTL to VTH swing, two steps} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C2P W=1 L=1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=BP2}
T {two units, four steps} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 420 0 0 {name=C3P W=1 L=1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 390 0 0 {name=l9 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 450 0 0 {name=l10 sig_type=std_logic lab=BP3}
T {four units, eight steps} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 420 0 0 {name=C0N W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l11 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 640 450 0 0 {name=l12 sig_type=std_logic lab=BN0}
T {twin of C0P, moves the other way} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=CXN W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l13 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 450 0 0 {name=l14 sig_type=std_logic lab=BNX}
T {twin of CXP} 1270 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=C1N W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 390 0 0 {name=l15 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1760 450 0 0 {name=l16 sig_type=std_logic lab=BN1}
T {twin of C1P} 1830 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 680 0 0 {name=C2N W=1 L=1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 650 0 0 {name=l17 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 80 710 0 0 {name=l18 sig_type=std_logic lab=BN2}
T {twin of C2P} 150 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 680 0 0 {name=C3N W=1 L=1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 650 0 0 {name=l19 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 640 710 0 0 {name=l20 sig_type=std_logic lab=BN3}
T {twin of C3P} 710 720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 680 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 1200 650 0 0 {name=l21 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 710 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {wire load, about 30 um of metal} 1270 720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 680 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1760 650 0 0 {name=l23 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1760 710 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wire load, about 30 um of metal} 1830 720 0 0 0.2 0.2 {layer=8}
T {sign and phase} 0 910 0 0 0.4 0.4 {}
C {sky130_stdcells/xor2_1.sym} 80 1020 0 0 {name=XS prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l25 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 1040 0 0 {name=l26 sig_type=std_logic lab=B4}
C {lab_pin.sym} 140 1020 0 1 {name=l27 sig_type=std_logic lab=PHP}
T {phase in which the P-side units sit high, a negative code swaps rest and hold} 150 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1020 0 0 {name=XIS prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1020 0 0 {name=l28 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 680 1020 0 1 {name=l29 sig_type=std_logic lab=PHN}
T {phase of the N-side units} 710 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/xor2_1.sym} 1200 1020 0 0 {name=XA0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1000 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1140 1040 0 0 {name=l31 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1260 1020 0 1 {name=l32 sig_type=std_logic lab=ACT0}
T {bit 0 moves its units when it differs from the sign} 1270 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/xor2_1.sym} 1760 1020 0 0 {name=XA1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1700 1000 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1700 1040 0 0 {name=l34 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1820 1020 0 1 {name=l35 sig_type=std_logic lab=ACT1}
T {same for bit 1} 1830 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/xor2_1.sym} 80 1280 0 0 {name=XA2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 1260 0 0 {name=l36 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 1300 0 0 {name=l37 sig_type=std_logic lab=B4}
C {lab_pin.sym} 140 1280 0 1 {name=l38 sig_type=std_logic lab=ACT2}
T {same for bit 2} 150 1320 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/xor2_1.sym} 640 1280 0 0 {name=XA3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 580 1260 0 0 {name=l39 sig_type=std_logic lab=B3}
C {lab_pin.sym} 580 1300 0 0 {name=l40 sig_type=std_logic lab=B4}
C {lab_pin.sym} 700 1280 0 1 {name=l41 sig_type=std_logic lab=ACT3}
T {same for bit 3} 710 1320 0 0 0.2 0.2 {layer=8}
T {bottom-plate drivers} 0 1510 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 80 1620 0 0 {name=XNP0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l42 sig_type=std_logic lab=ACT0}
C {lab_pin.sym} 20 1640 0 0 {name=l43 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 140 1620 0 1 {name=l44 sig_type=std_logic lab=SPB0}
T {BP0 on VTH while unit 0 acts in the P phase} 150 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1620 0 0 {name=XIP0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1620 0 0 {name=l45 sig_type=std_logic lab=SPB0}
C {lab_pin.sym} 680 1620 0 1 {name=l46 sig_type=std_logic lab=SP0}
T {true select} 710 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 1620 0 0 {name=XNN0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1600 0 0 {name=l47 sig_type=std_logic lab=ACT0}
C {lab_pin.sym} 1140 1640 0 0 {name=l48 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 1260 1620 0 1 {name=l49 sig_type=std_logic lab=SNB0}
T {BN0 on VTH while unit 0 acts in the N phase} 1270 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1620 0 0 {name=XIN0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1620 0 0 {name=l50 sig_type=std_logic lab=SNB0}
C {lab_pin.sym} 1800 1620 0 1 {name=l51 sig_type=std_logic lab=SN0}
T {true select} 1830 1660 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1880 0 0 {name=MHP0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1850 0 1 {name=l52 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 1880 0 0 {name=l53 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 100 1910 0 1 {name=l54 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 1880 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {lvt, the levels sit near 0.9 V where standard devices barely conduct at ss_cold} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1880 0 0 {name=MHP0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l56 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 620 1880 0 0 {name=l57 sig_type=std_logic lab=SPB0}
C {lab_pin.sym} 660 1850 0 1 {name=l58 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 1880 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {lvt, a few kohm settles the largest bottom (four units) in well under 1 ns} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1880 0 0 {name=MLP0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l60 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1180 1880 0 0 {name=l61 sig_type=std_logic lab=SPB0}
C {lab_pin.sym} 1220 1910 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 1880 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {the one-step units rest on VCM, half of the full swing} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1880 0 0 {name=MLP0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1910 0 1 {name=l64 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1740 1880 0 0 {name=l65 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1780 1850 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 1880 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2140 0 0 {name=MHN0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2110 0 1 {name=l68 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 60 2140 0 0 {name=l69 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 100 2170 0 1 {name=l70 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2140 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2140 0 0 {name=MHN0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l72 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 620 2140 0 0 {name=l73 sig_type=std_logic lab=SNB0}
C {lab_pin.sym} 660 2110 0 1 {name=l74 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 2140 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2140 0 0 {name=MLN0N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l76 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1180 2140 0 0 {name=l77 sig_type=std_logic lab=SNB0}
C {lab_pin.sym} 1220 2170 0 1 {name=l78 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2140 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2140 0 0 {name=MLN0P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l80 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1740 2140 0 0 {name=l81 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1780 2110 0 1 {name=l82 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 2140 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 2180 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 80 2400 0 0 {name=XNPX prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 2380 0 0 {name=l84 sig_type=std_logic lab=B4}
C {lab_pin.sym} 20 2420 0 0 {name=l85 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 140 2400 0 1 {name=l86 sig_type=std_logic lab=SPBX}
T {the extra unit acts at every negative code} 150 2440 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 2400 0 0 {name=XIPX prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 2400 0 0 {name=l87 sig_type=std_logic lab=SPBX}
C {lab_pin.sym} 680 2400 0 1 {name=l88 sig_type=std_logic lab=SPX}
T {true select} 710 2440 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 2400 0 0 {name=XNNX prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 2380 0 0 {name=l89 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1140 2420 0 0 {name=l90 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 1260 2400 0 1 {name=l91 sig_type=std_logic lab=SNBX}
T {N side of the extra unit} 1270 2440 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 2400 0 0 {name=XINX prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 2400 0 0 {name=l92 sig_type=std_logic lab=SNBX}
C {lab_pin.sym} 1800 2400 0 1 {name=l93 sig_type=std_logic lab=SNX}
T {true select} 1830 2440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2660 0 0 {name=MHPXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2630 0 1 {name=l94 sig_type=std_logic lab=BPX}
C {lab_pin.sym} 60 2660 0 0 {name=l95 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 100 2690 0 1 {name=l96 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2660 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2660 0 0 {name=MHPXP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2690 0 1 {name=l98 sig_type=std_logic lab=BPX}
C {lab_pin.sym} 620 2660 0 0 {name=l99 sig_type=std_logic lab=SPBX}
C {lab_pin.sym} 660 2630 0 1 {name=l100 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 2660 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2660 0 0 {name=MLPXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 1 {name=l102 sig_type=std_logic lab=BPX}
C {lab_pin.sym} 1180 2660 0 0 {name=l103 sig_type=std_logic lab=SPBX}
C {lab_pin.sym} 1220 2690 0 1 {name=l104 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2660 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2660 0 0 {name=MLPXP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2690 0 1 {name=l106 sig_type=std_logic lab=BPX}
C {lab_pin.sym} 1740 2660 0 0 {name=l107 sig_type=std_logic lab=SPX}
C {lab_pin.sym} 1780 2630 0 1 {name=l108 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 2660 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 2920 0 0 {name=MHNXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2890 0 1 {name=l110 sig_type=std_logic lab=BNX}
C {lab_pin.sym} 60 2920 0 0 {name=l111 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 100 2950 0 1 {name=l112 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2920 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 2960 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2920 0 0 {name=MHNXP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2950 0 1 {name=l114 sig_type=std_logic lab=BNX}
C {lab_pin.sym} 620 2920 0 0 {name=l115 sig_type=std_logic lab=SNBX}
C {lab_pin.sym} 660 2890 0 1 {name=l116 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 2920 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 2960 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2920 0 0 {name=MLNXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l118 sig_type=std_logic lab=BNX}
C {lab_pin.sym} 1180 2920 0 0 {name=l119 sig_type=std_logic lab=SNBX}
C {lab_pin.sym} 1220 2950 0 1 {name=l120 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2920 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 2960 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2920 0 0 {name=MLNXP W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2950 0 1 {name=l122 sig_type=std_logic lab=BNX}
C {lab_pin.sym} 1740 2920 0 0 {name=l123 sig_type=std_logic lab=SNX}
C {lab_pin.sym} 1780 2890 0 1 {name=l124 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 2920 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 2960 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 80 3180 0 0 {name=XNP1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 3160 0 0 {name=l126 sig_type=std_logic lab=ACT1}
C {lab_pin.sym} 20 3200 0 0 {name=l127 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 140 3180 0 1 {name=l128 sig_type=std_logic lab=SPB1}
T {bit 1, P side} 150 3220 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 3180 0 0 {name=XIP1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 3180 0 0 {name=l129 sig_type=std_logic lab=SPB1}
C {lab_pin.sym} 680 3180 0 1 {name=l130 sig_type=std_logic lab=SP1}
T {true select} 710 3220 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 3180 0 0 {name=XNN1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 3160 0 0 {name=l131 sig_type=std_logic lab=ACT1}
C {lab_pin.sym} 1140 3200 0 0 {name=l132 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 1260 3180 0 1 {name=l133 sig_type=std_logic lab=SNB1}
T {bit 1, N side} 1270 3220 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 3180 0 0 {name=XIN1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 3180 0 0 {name=l134 sig_type=std_logic lab=SNB1}
C {lab_pin.sym} 1800 3180 0 1 {name=l135 sig_type=std_logic lab=SN1}
T {true select} 1830 3220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 3440 0 0 {name=MHP1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3410 0 1 {name=l136 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 60 3440 0 0 {name=l137 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 100 3470 0 1 {name=l138 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 3440 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3440 0 0 {name=MHP1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3470 0 1 {name=l140 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 620 3440 0 0 {name=l141 sig_type=std_logic lab=SPB1}
C {lab_pin.sym} 660 3410 0 1 {name=l142 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 3440 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3440 0 0 {name=MLP1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l144 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1180 3440 0 0 {name=l145 sig_type=std_logic lab=SPB1}
C {lab_pin.sym} 1220 3470 0 1 {name=l146 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 3440 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {full-swing units rest on VTL} 1270 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3440 0 0 {name=MLP1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3470 0 1 {name=l148 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1740 3440 0 0 {name=l149 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1780 3410 0 1 {name=l150 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 3440 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 3480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 3700 0 0 {name=MHN1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3670 0 1 {name=l152 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 60 3700 0 0 {name=l153 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 100 3730 0 1 {name=l154 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 3700 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3700 0 0 {name=MHN1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3730 0 1 {name=l156 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 620 3700 0 0 {name=l157 sig_type=std_logic lab=SNB1}
C {lab_pin.sym} 660 3670 0 1 {name=l158 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 3700 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3700 0 0 {name=MLN1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l160 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1180 3700 0 0 {name=l161 sig_type=std_logic lab=SNB1}
C {lab_pin.sym} 1220 3730 0 1 {name=l162 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 3700 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 3740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3700 0 0 {name=MLN1P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3730 0 1 {name=l164 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1740 3700 0 0 {name=l165 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1780 3670 0 1 {name=l166 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 3700 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 3740 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 80 3960 0 0 {name=XNP2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 3940 0 0 {name=l168 sig_type=std_logic lab=ACT2}
C {lab_pin.sym} 20 3980 0 0 {name=l169 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 140 3960 0 1 {name=l170 sig_type=std_logic lab=SPB2}
T {bit 2, P side} 150 4000 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 3960 0 0 {name=XIP2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 3960 0 0 {name=l171 sig_type=std_logic lab=SPB2}
C {lab_pin.sym} 680 3960 0 1 {name=l172 sig_type=std_logic lab=SP2}
T {true select} 710 4000 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 3960 0 0 {name=XNN2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 3940 0 0 {name=l173 sig_type=std_logic lab=ACT2}
C {lab_pin.sym} 1140 3980 0 0 {name=l174 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 1260 3960 0 1 {name=l175 sig_type=std_logic lab=SNB2}
T {bit 2, N side} 1270 4000 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 3960 0 0 {name=XIN2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 3960 0 0 {name=l176 sig_type=std_logic lab=SNB2}
C {lab_pin.sym} 1800 3960 0 1 {name=l177 sig_type=std_logic lab=SN2}
T {true select} 1830 4000 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 4220 0 0 {name=MHP2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4190 0 1 {name=l178 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 60 4220 0 0 {name=l179 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 100 4250 0 1 {name=l180 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 4220 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4220 0 0 {name=MHP2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4250 0 1 {name=l182 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 620 4220 0 0 {name=l183 sig_type=std_logic lab=SPB2}
C {lab_pin.sym} 660 4190 0 1 {name=l184 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 4220 0 1 {name=l185 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4220 0 0 {name=MLP2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4190 0 1 {name=l186 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1180 4220 0 0 {name=l187 sig_type=std_logic lab=SPB2}
C {lab_pin.sym} 1220 4250 0 1 {name=l188 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 4220 0 1 {name=l189 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 4220 0 0 {name=MLP2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4250 0 1 {name=l190 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1740 4220 0 0 {name=l191 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1780 4190 0 1 {name=l192 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 4220 0 1 {name=l193 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 4260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 4480 0 0 {name=MHN2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4450 0 1 {name=l194 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 60 4480 0 0 {name=l195 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 100 4510 0 1 {name=l196 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 4480 0 1 {name=l197 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 4480 0 0 {name=MHN2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 4510 0 1 {name=l198 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 620 4480 0 0 {name=l199 sig_type=std_logic lab=SNB2}
C {lab_pin.sym} 660 4450 0 1 {name=l200 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 4480 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4480 0 0 {name=MLN2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4450 0 1 {name=l202 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1180 4480 0 0 {name=l203 sig_type=std_logic lab=SNB2}
C {lab_pin.sym} 1220 4510 0 1 {name=l204 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 4480 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 4520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 4480 0 0 {name=MLN2P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4510 0 1 {name=l206 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1740 4480 0 0 {name=l207 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1780 4450 0 1 {name=l208 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 4480 0 1 {name=l209 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 4520 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 80 4740 0 0 {name=XNP3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 4720 0 0 {name=l210 sig_type=std_logic lab=ACT3}
C {lab_pin.sym} 20 4760 0 0 {name=l211 sig_type=std_logic lab=PHP}
C {lab_pin.sym} 140 4740 0 1 {name=l212 sig_type=std_logic lab=SPB3}
T {bit 3, P side} 150 4780 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 4740 0 0 {name=XIP3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 4740 0 0 {name=l213 sig_type=std_logic lab=SPB3}
C {lab_pin.sym} 680 4740 0 1 {name=l214 sig_type=std_logic lab=SP3}
T {true select} 710 4780 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nand2_1.sym} 1200 4740 0 0 {name=XNN3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 4720 0 0 {name=l215 sig_type=std_logic lab=ACT3}
C {lab_pin.sym} 1140 4760 0 0 {name=l216 sig_type=std_logic lab=PHN}
C {lab_pin.sym} 1260 4740 0 1 {name=l217 sig_type=std_logic lab=SNB3}
T {bit 3, N side} 1270 4780 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 4740 0 0 {name=XIN3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 4740 0 0 {name=l218 sig_type=std_logic lab=SNB3}
C {lab_pin.sym} 1800 4740 0 1 {name=l219 sig_type=std_logic lab=SN3}
T {true select} 1830 4780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 5000 0 0 {name=MHP3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 4970 0 1 {name=l220 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 60 5000 0 0 {name=l221 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 100 5030 0 1 {name=l222 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 5000 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 5040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 5000 0 0 {name=MHP3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 5030 0 1 {name=l224 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 620 5000 0 0 {name=l225 sig_type=std_logic lab=SPB3}
C {lab_pin.sym} 660 4970 0 1 {name=l226 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 5000 0 1 {name=l227 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 5040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 5000 0 0 {name=MLP3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 4970 0 1 {name=l228 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 1180 5000 0 0 {name=l229 sig_type=std_logic lab=SPB3}
C {lab_pin.sym} 1220 5030 0 1 {name=l230 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 5000 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 5040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 5000 0 0 {name=MLP3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 5030 0 1 {name=l232 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 1740 5000 0 0 {name=l233 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1780 4970 0 1 {name=l234 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 5000 0 1 {name=l235 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 5040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 5260 0 0 {name=MHN3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 5230 0 1 {name=l236 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 60 5260 0 0 {name=l237 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 100 5290 0 1 {name=l238 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 5260 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {same as MHP0N} 150 5300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 5260 0 0 {name=MHN3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 5290 0 1 {name=l240 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 620 5260 0 0 {name=l241 sig_type=std_logic lab=SNB3}
C {lab_pin.sym} 660 5230 0 1 {name=l242 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 5260 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {same as MHP0P} 710 5300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 5260 0 0 {name=MLN3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 5230 0 1 {name=l244 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1180 5260 0 0 {name=l245 sig_type=std_logic lab=SNB3}
C {lab_pin.sym} 1220 5290 0 1 {name=l246 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 5260 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {same as MHP0N} 1270 5300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 5260 0 0 {name=MLN3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 5290 0 1 {name=l248 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1740 5260 0 0 {name=l249 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1780 5230 0 1 {name=l250 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 5260 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {same as MHP0P} 1830 5300 0 0 0.2 0.2 {layer=8}
