v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim, stage 5} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=TOPP}
C {iopin.sym} 160 -60 0 0 {name=p2 lab=TOPN}
C {ipin.sym} 320 -60 0 0 {name=p3 lab=B0}
C {ipin.sym} 480 -60 0 0 {name=p4 lab=B1}
C {ipin.sym} 640 -60 0 0 {name=p5 lab=B2}
C {ipin.sym} 800 -60 0 0 {name=p6 lab=B3}
C {ipin.sym} 960 -60 0 0 {name=p7 lab=VREFN}
C {ipin.sym} 1120 -60 0 0 {name=p8 lab=VREFP}
C {ipin.sym} 1280 -60 0 0 {name=p9 lab=VCM}
C {ipin.sym} 1440 -60 0 0 {name=p10 lab=HOLD}
C {ipin.sym} 1600 -60 0 0 {name=p11 lab=HOLDB}
C {iopin.sym} 1760 -60 0 0 {name=p12 lab=VDD}
C {iopin.sym} 1920 -60 0 0 {name=p13 lab=VSS}
T {bridge and trim capacitors} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=CBP W=1.55 L=1.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=XP}
T {bridge (5.8 fF), passes 0.28 of each unit's charge, so that units of the smallest MIM can swing VREFP - VREFN. TOPP sees about 4 fF. A larger bridge takes alpha under 0.75 at ff_hot} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=C0P W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=BP0}
T {smallest MIM unit (2.6 fF), swings VCM to VREFP (250 mV) behind the bridge, one step of 2.4 mV on 155 fF at tt} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=CXP W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=PHALF0}
T {extra one-step unit, sits on the negative half rail, so it moves down at every negative code} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C1P W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=BP1}
T {one unit over the full VREFN to VREFP swing, two steps} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 420 0 0 {name=C2P W=1 L=1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 390 0 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 450 0 0 {name=l10 sig_type=std_logic lab=BP2}
T {two units, four steps} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 420 0 0 {name=CBN W=1.55 L=1.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l11 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 640 450 0 0 {name=l12 sig_type=std_logic lab=XN}
T {twin of CBP} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=C0N W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1200 450 0 0 {name=l14 sig_type=std_logic lab=BN0}
T {twin of C0P, moves the other way} 1270 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=CXN W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 390 0 0 {name=l15 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1760 450 0 0 {name=l16 sig_type=std_logic lab=NHALF0}
T {twin of CXP} 1830 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 680 0 0 {name=C1N W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 650 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 80 710 0 0 {name=l18 sig_type=std_logic lab=BN1}
T {twin of C1P} 150 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 680 0 0 {name=C2N W=1 L=1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 650 0 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 710 0 0 {name=l20 sig_type=std_logic lab=BN2}
T {twin of C2P} 710 720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1200 680 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 1200 650 0 0 {name=l21 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 710 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {wire load, about 10 um of metal. The bridge must sit on the top-plate route from the select to the pair} 1270 720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1760 680 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 1760 650 0 0 {name=l23 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1760 710 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wire load, as CW1} 1830 720 0 0 0.2 0.2 {layer=8}
C {capa.sym} 80 940 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 80 910 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 970 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {wire load of the bridge node, about 10 um} 150 980 0 0 0.2 0.2 {layer=8}
C {capa.sym} 640 940 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 640 910 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 970 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wire load, as CW3} 710 980 0 0 0.2 0.2 {layer=8}
T {bridge reset} 0 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 1280 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1250 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 60 1280 0 0 {name=l30 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 100 1310 0 1 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 100 1280 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {holds XP on VCM while the stage tracks, the only DC path of the bridge node. Smallest lvt device, so that it leaves little charge on XP when HOLDB falls, before the rails move} 150 1320 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1280 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1250 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 1280 0 0 {name=l34 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 660 1310 0 1 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 1280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {twin of MRP} 710 1320 0 0 0.2 0.2 {layer=8}
T {code complements and hold gating} 0 1510 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 80 1620 0 0 {name=XI0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 1620 0 0 {name=l37 sig_type=std_logic lab=B0}
C {lab_pin.sym} 120 1620 0 1 {name=l38 sig_type=std_logic lab=B0B}
T {the unit switches are pfets only, so each bit needs both polarities} 150 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1620 0 0 {name=XI1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1620 0 0 {name=l39 sig_type=std_logic lab=B1}
C {lab_pin.sym} 680 1620 0 1 {name=l40 sig_type=std_logic lab=B1B}
T {same for bit 1} 710 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1200 1620 0 0 {name=XI2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 1620 0 0 {name=l41 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1240 1620 0 1 {name=l42 sig_type=std_logic lab=B2B}
T {same for bit 2} 1270 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1620 0 0 {name=XI3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1620 0 0 {name=l43 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1800 1620 0 1 {name=l44 sig_type=std_logic lab=B3B}
T {sign complement for the negative gate} 1830 1660 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 80 1880 0 0 {name=XGP prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 20 1860 0 0 {name=l45 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 20 1900 0 0 {name=l46 sig_type=std_logic lab=B3}
C {lab_pin.sym} 140 1880 0 1 {name=l47 sig_type=std_logic lab=POS}
T {POS is HOLD while B3 is clear. It rises before POSB falls, so every rail leaves its rest level before it reaches its hold level} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1880 0 0 {name=XGPB prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1880 0 0 {name=l48 sig_type=std_logic lab=POS}
C {lab_pin.sym} 680 1880 0 1 {name=l49 sig_type=std_logic lab=POSB}
T {late complement, closes the hold switches} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 1200 1880 0 0 {name=XGN prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1860 0 0 {name=l50 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1140 1900 0 0 {name=l51 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 1260 1880 0 1 {name=l52 sig_type=std_logic lab=NEG}
T {NEG is HOLD while B3 is set} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1880 0 0 {name=XGNB prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1880 0 0 {name=l53 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 1800 1880 0 1 {name=l54 sig_type=std_logic lab=NEGB}
T {late complement} 1830 1920 0 0 0.2 0.2 {layer=8}
T {rails} 0 2110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2220 0 0 {name=MPH1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2250 0 1 {name=l55 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 60 2220 0 0 {name=l56 sig_type=std_logic lab=POS}
C {lab_pin.sym} 100 2190 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 100 2220 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {lvt pfet alone, as in the other offset trims. A rail carries at most three units behind the bridge, so every rail is 2 um} 150 2260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2220 0 0 {name=MPH1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2250 0 1 {name=l59 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 620 2220 0 0 {name=l60 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 660 2190 0 1 {name=l61 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 660 2220 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {same as MPH1R, PHALF1 rises by one step at a positive code} 710 2260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2220 0 0 {name=MNH1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 1 {name=l63 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1180 2220 0 0 {name=l64 sig_type=std_logic lab=POS}
C {lab_pin.sym} 1220 2190 0 1 {name=l65 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1220 2220 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1270 2260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2220 0 0 {name=MNH1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 1 {name=l67 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1740 2220 0 0 {name=l68 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 1780 2190 0 1 {name=l69 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 2220 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {same as MPH1R, NHALF1 falls by one step at a positive code} 1830 2260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2480 0 0 {name=MPF1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2510 0 1 {name=l71 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 60 2480 0 0 {name=l72 sig_type=std_logic lab=POS}
C {lab_pin.sym} 100 2450 0 1 {name=l73 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 100 2480 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {passes VREFN (0.65 V) with the least gate drive of any switch here, but its load is a few fF} 150 2520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2480 0 0 {name=MPF1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2510 0 1 {name=l75 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 620 2480 0 0 {name=l76 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 660 2450 0 1 {name=l77 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 660 2480 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {same as MPH1R} 710 2520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2480 0 0 {name=MNF1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2510 0 1 {name=l79 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1180 2480 0 0 {name=l80 sig_type=std_logic lab=POS}
C {lab_pin.sym} 1220 2450 0 1 {name=l81 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1220 2480 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1270 2520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2480 0 0 {name=MNF1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2510 0 1 {name=l83 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1740 2480 0 0 {name=l84 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 1780 2450 0 1 {name=l85 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1780 2480 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1830 2520 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2740 0 0 {name=MPH0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2770 0 1 {name=l87 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 60 2740 0 0 {name=l88 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 100 2710 0 1 {name=l89 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 100 2740 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {same as MPH1R, PHALF0 falls by one step at a negative code} 150 2780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2740 0 0 {name=MPH0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2770 0 1 {name=l91 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 620 2740 0 0 {name=l92 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 660 2710 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 2740 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {same as MPH1R} 710 2780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2740 0 0 {name=MNH0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l95 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1180 2740 0 0 {name=l96 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 1220 2710 0 1 {name=l97 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2740 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {same as MPH1R, NHALF0 rises by one step at a negative code} 1270 2780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2740 0 0 {name=MNH0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2770 0 1 {name=l99 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1740 2740 0 0 {name=l100 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 1780 2710 0 1 {name=l101 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1780 2740 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1830 2780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3000 0 0 {name=MPF0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3030 0 1 {name=l103 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 60 3000 0 0 {name=l104 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 100 2970 0 1 {name=l105 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 100 3000 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {same as MPH1R} 150 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3000 0 0 {name=MPF0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3030 0 1 {name=l107 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 620 3000 0 0 {name=l108 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 660 2970 0 1 {name=l109 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 660 3000 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {same as MPF1R} 710 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3000 0 0 {name=MNF0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=l111 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1180 3000 0 0 {name=l112 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 1220 2970 0 1 {name=l113 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1220 3000 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1270 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3000 0 0 {name=MNF0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3030 0 1 {name=l115 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1740 3000 0 0 {name=l116 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 1780 2970 0 1 {name=l117 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1780 3000 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1830 3040 0 0 0.2 0.2 {layer=8}
T {unit switches} 0 3230 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3340 0 0 {name=MP0S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3370 0 1 {name=l119 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 3340 0 0 {name=l120 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 100 3310 0 1 {name=l121 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 100 3340 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {static, BP0 on PHALF1 while B0 is set. Same lvt pfet and width as in the other offset trims, at most two units behind one switch} 150 3380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3340 0 0 {name=MP0C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3370 0 1 {name=l123 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 620 3340 0 0 {name=l124 sig_type=std_logic lab=B0}
C {lab_pin.sym} 660 3310 0 1 {name=l125 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 660 3340 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {same as MP0S, BP0 on PHALF0 while B0 is clear} 710 3380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3340 0 0 {name=MN0S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=l127 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1180 3340 0 0 {name=l128 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1220 3310 0 1 {name=l129 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1220 3340 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3340 0 0 {name=MN0C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3370 0 1 {name=l131 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1740 3340 0 0 {name=l132 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1780 3310 0 1 {name=l133 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1780 3340 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3600 0 0 {name=MP1S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3630 0 1 {name=l135 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 60 3600 0 0 {name=l136 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 100 3570 0 1 {name=l137 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 100 3600 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {same as MP0S} 150 3640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3600 0 0 {name=MP1C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3630 0 1 {name=l139 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 620 3600 0 0 {name=l140 sig_type=std_logic lab=B1}
C {lab_pin.sym} 660 3570 0 1 {name=l141 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 660 3600 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {same as MP0S} 710 3640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3600 0 0 {name=MN1S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 1 {name=l143 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1180 3600 0 0 {name=l144 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1220 3570 0 1 {name=l145 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1220 3600 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3600 0 0 {name=MN1C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3630 0 1 {name=l147 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1740 3600 0 0 {name=l148 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1780 3570 0 1 {name=l149 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1780 3600 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3860 0 0 {name=MP2S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3890 0 1 {name=l151 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 60 3860 0 0 {name=l152 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 100 3830 0 1 {name=l153 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 100 3860 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {same as MP0S} 150 3900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3860 0 0 {name=MP2C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3890 0 1 {name=l155 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 620 3860 0 0 {name=l156 sig_type=std_logic lab=B2}
C {lab_pin.sym} 660 3830 0 1 {name=l157 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 660 3860 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {same as MP0S} 710 3900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3860 0 0 {name=MN2S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3890 0 1 {name=l159 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1180 3860 0 0 {name=l160 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 1220 3830 0 1 {name=l161 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1220 3860 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3900 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3860 0 0 {name=MN2C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3890 0 1 {name=l163 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1740 3860 0 0 {name=l164 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1780 3830 0 1 {name=l165 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1780 3860 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3900 0 0 0.2 0.2 {layer=8}
