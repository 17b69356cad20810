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
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 160 0 0 {name=C0P W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 130 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=BP0}
T {1.22 um unit (3.8 fF), swings VCM to VTH (68 mV), one step of 1.02 mV on 500 fF at tt, so that code +15 still reaches 12.5 mV at ff_hot} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=CXP W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l3 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=PHALF0}
T {extra one-step unit, sits on the negative half rail, so it moves down at every negative code} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=C1P W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1200 190 0 0 {name=l6 sig_type=std_logic lab=BP1}
T {one unit over the full VTL to VTH swing, two steps} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 160 0 0 {name=C2P W=1.22 L=1.22 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 130 0 0 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1760 190 0 0 {name=l8 sig_type=std_logic lab=BP2}
T {two units, four steps} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 420 0 0 {name=C3P W=1.22 L=1.22 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 390 0 0 {name=l9 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 80 450 0 0 {name=l10 sig_type=std_logic lab=BP3}
T {four units, eight steps} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 420 0 0 {name=C0N W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l11 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 640 450 0 0 {name=l12 sig_type=std_logic lab=BN0}
T {twin of C0P, moves the other way} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 420 0 0 {name=CXN W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l13 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1200 450 0 0 {name=l14 sig_type=std_logic lab=NHALF0}
T {twin of CXP} 1270 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=C1N W=1.22 L=1.22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 390 0 0 {name=l15 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1760 450 0 0 {name=l16 sig_type=std_logic lab=BN1}
T {twin of C1P} 1830 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 680 0 0 {name=C2N W=1.22 L=1.22 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 650 0 0 {name=l17 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 80 710 0 0 {name=l18 sig_type=std_logic lab=BN2}
T {twin of C2P} 150 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 680 0 0 {name=C3N W=1.22 L=1.22 MF=4 model=cap_mim_m3_1 spiceprefix=X}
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
T {code complements and hold gating} 0 910 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 80 1020 0 0 {name=XI0 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 1020 0 0 {name=l25 sig_type=std_logic lab=B0}
C {lab_pin.sym} 120 1020 0 1 {name=l26 sig_type=std_logic lab=B0B}
T {the unit switches are pfets only, so each bit needs both polarities} 150 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 640 1020 0 0 {name=XI1 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 600 1020 0 0 {name=l27 sig_type=std_logic lab=B1}
C {lab_pin.sym} 680 1020 0 1 {name=l28 sig_type=std_logic lab=B1B}
T {same for bit 1} 710 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1200 1020 0 0 {name=XI2 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 1020 0 0 {name=l29 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1240 1020 0 1 {name=l30 sig_type=std_logic lab=B2B}
T {same for bit 2} 1270 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1760 1020 0 0 {name=XI3 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1720 1020 0 0 {name=l31 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1800 1020 0 1 {name=l32 sig_type=std_logic lab=B3B}
T {same for bit 3} 1830 1060 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 80 1280 0 0 {name=XI4 prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 1280 0 0 {name=l33 sig_type=std_logic lab=B4}
C {lab_pin.sym} 120 1280 0 1 {name=l34 sig_type=std_logic lab=B4B}
T {sign complement for the negative gate} 150 1320 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 640 1280 0 0 {name=XGP prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 580 1260 0 0 {name=l35 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 580 1300 0 0 {name=l36 sig_type=std_logic lab=B4}
C {lab_pin.sym} 700 1280 0 1 {name=l37 sig_type=std_logic lab=POS}
T {POS is HOLD while B4 is clear. It rises before POSB falls, so every rail leaves its rest level before it reaches its hold level} 710 1320 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 1200 1280 0 0 {name=XGPB prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 1280 0 0 {name=l38 sig_type=std_logic lab=POS}
C {lab_pin.sym} 1240 1280 0 1 {name=l39 sig_type=std_logic lab=POSB}
T {late complement, closes the hold switches} 1270 1320 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/nor2_1.sym} 1760 1280 0 0 {name=XGN prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1700 1260 0 0 {name=l40 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1700 1300 0 0 {name=l41 sig_type=std_logic lab=B4B}
C {lab_pin.sym} 1820 1280 0 1 {name=l42 sig_type=std_logic lab=NEG}
T {NEG is HOLD while B4 is set} 1830 1320 0 0 0.2 0.2 {layer=8}
C {sky130_stdcells/inv_1.sym} 80 1540 0 0 {name=XGNB prefix=sky130_fd_sc_hd__ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 40 1540 0 0 {name=l43 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 120 1540 0 1 {name=l44 sig_type=std_logic lab=NEGB}
T {late complement} 150 1580 0 0 0.2 0.2 {layer=8}
T {rails} 0 1770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 1880 0 0 {name=MPH1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1910 0 1 {name=l45 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 60 1880 0 0 {name=l46 sig_type=std_logic lab=POS}
C {lab_pin.sym} 100 1850 0 1 {name=l47 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 100 1880 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {lvt pfet alone. At ss_cold it passes the levels near 0.9 V with 9 to 21 kohm (2 um), where the lvt nfet has 0.07 to 6.5 Mohm. A half rail carries two units} 150 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1880 0 0 {name=MPH1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1910 0 1 {name=l49 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 620 1880 0 0 {name=l50 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 660 1850 0 1 {name=l51 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 1880 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {same as MPH1R, PHALF1 rises by one step at a positive code} 710 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1880 0 0 {name=MNH1R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 1 {name=l53 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1180 1880 0 0 {name=l54 sig_type=std_logic lab=POS}
C {lab_pin.sym} 1220 1850 0 1 {name=l55 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 1880 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1270 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1880 0 0 {name=MNH1H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1910 0 1 {name=l57 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1740 1880 0 0 {name=l58 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 1780 1850 0 1 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1780 1880 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same as MPH1R, NHALF1 falls by one step at a positive code} 1830 1920 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2140 0 0 {name=MPF1R W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2170 0 1 {name=l61 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 60 2140 0 0 {name=l62 sig_type=std_logic lab=POS}
C {lab_pin.sym} 100 2110 0 1 {name=l63 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 100 2140 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {a full rail carries up to seven units, twice the width of a half rail. Wider rails kick the ladder harder at every hold edge} 150 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2140 0 0 {name=MPF1H W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l65 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 620 2140 0 0 {name=l66 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 660 2110 0 1 {name=l67 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 2140 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as MPF1R} 710 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2140 0 0 {name=MNF1R W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l69 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1180 2140 0 0 {name=l70 sig_type=std_logic lab=POS}
C {lab_pin.sym} 1220 2110 0 1 {name=l71 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 2140 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1270 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2140 0 0 {name=MNF1H W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2170 0 1 {name=l73 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1740 2140 0 0 {name=l74 sig_type=std_logic lab=POSB}
C {lab_pin.sym} 1780 2110 0 1 {name=l75 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1780 2140 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1830 2180 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2400 0 0 {name=MPH0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2430 0 1 {name=l77 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 60 2400 0 0 {name=l78 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 100 2370 0 1 {name=l79 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {same as MPH1R, PHALF0 falls by one step at a negative code} 150 2440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2400 0 0 {name=MPH0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2430 0 1 {name=l81 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 620 2400 0 0 {name=l82 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 660 2370 0 1 {name=l83 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 2400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as MPH1R} 710 2440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MNH0R W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 1 {name=l85 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1180 2400 0 0 {name=l86 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 1220 2370 0 1 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 2400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {same as MPH1R, NHALF0 rises by one step at a negative code} 1270 2440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2400 0 0 {name=MNH0H W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2430 0 1 {name=l89 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1740 2400 0 0 {name=l90 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 1780 2370 0 1 {name=l91 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1780 2400 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {same as MPH1R} 1830 2440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 2660 0 0 {name=MPF0R W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2690 0 1 {name=l93 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 60 2660 0 0 {name=l94 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 100 2630 0 1 {name=l95 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 100 2660 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {same as MPF1R} 150 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2660 0 0 {name=MPF0H W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 2690 0 1 {name=l97 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 620 2660 0 0 {name=l98 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 660 2630 0 1 {name=l99 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 660 2660 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {same as MPF1R} 710 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2660 0 0 {name=MNF0R W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2690 0 1 {name=l101 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1180 2660 0 0 {name=l102 sig_type=std_logic lab=NEG}
C {lab_pin.sym} 1220 2630 0 1 {name=l103 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1220 2660 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1270 2700 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2660 0 0 {name=MNF0H W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2690 0 1 {name=l105 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1740 2660 0 0 {name=l106 sig_type=std_logic lab=NEGB}
C {lab_pin.sym} 1780 2630 0 1 {name=l107 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1780 2660 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {same as MPF1R} 1830 2700 0 0 0.2 0.2 {layer=8}
T {unit switches} 0 2890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3000 0 0 {name=MP0S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3030 0 1 {name=l109 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 60 3000 0 0 {name=l110 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 100 2970 0 1 {name=l111 sig_type=std_logic lab=PHALF1}
C {lab_pin.sym} 100 3000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {static, BP0 on PHALF1 while B0 is set. Same lvt pfet and width as the earlier bottom switches, at most four units behind one switch} 150 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3000 0 0 {name=MP0C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3030 0 1 {name=l113 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 620 3000 0 0 {name=l114 sig_type=std_logic lab=B0}
C {lab_pin.sym} 660 2970 0 1 {name=l115 sig_type=std_logic lab=PHALF0}
C {lab_pin.sym} 660 3000 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {same as MP0S, BP0 on PHALF0 while B0 is clear} 710 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3000 0 0 {name=MN0S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=l117 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1180 3000 0 0 {name=l118 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1220 2970 0 1 {name=l119 sig_type=std_logic lab=NHALF1}
C {lab_pin.sym} 1220 3000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3000 0 0 {name=MN0C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3030 0 1 {name=l121 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1740 3000 0 0 {name=l122 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1780 2970 0 1 {name=l123 sig_type=std_logic lab=NHALF0}
C {lab_pin.sym} 1780 3000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3040 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3260 0 0 {name=MP1S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3290 0 1 {name=l125 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 60 3260 0 0 {name=l126 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 100 3230 0 1 {name=l127 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 100 3260 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {same as MP0S} 150 3300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3260 0 0 {name=MP1C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3290 0 1 {name=l129 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 620 3260 0 0 {name=l130 sig_type=std_logic lab=B1}
C {lab_pin.sym} 660 3230 0 1 {name=l131 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 660 3260 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {same as MP0S} 710 3300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3260 0 0 {name=MN1S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3290 0 1 {name=l133 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1180 3260 0 0 {name=l134 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1220 3230 0 1 {name=l135 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1220 3260 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3260 0 0 {name=MN1C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3290 0 1 {name=l137 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1740 3260 0 0 {name=l138 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1780 3230 0 1 {name=l139 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1780 3260 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3520 0 0 {name=MP2S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3550 0 1 {name=l141 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 60 3520 0 0 {name=l142 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 100 3490 0 1 {name=l143 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 100 3520 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {same as MP0S} 150 3560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3520 0 0 {name=MP2C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3550 0 1 {name=l145 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 620 3520 0 0 {name=l146 sig_type=std_logic lab=B2}
C {lab_pin.sym} 660 3490 0 1 {name=l147 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 660 3520 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {same as MP0S} 710 3560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3520 0 0 {name=MN2S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 1 {name=l149 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1180 3520 0 0 {name=l150 sig_type=std_logic lab=B2B}
C {lab_pin.sym} 1220 3490 0 1 {name=l151 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1220 3520 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3520 0 0 {name=MN2C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3550 0 1 {name=l153 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1740 3520 0 0 {name=l154 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1780 3490 0 1 {name=l155 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1780 3520 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 3780 0 0 {name=MP3S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 3810 0 1 {name=l157 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 60 3780 0 0 {name=l158 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 100 3750 0 1 {name=l159 sig_type=std_logic lab=PFULL1}
C {lab_pin.sym} 100 3780 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {same as MP0S} 150 3820 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 3780 0 0 {name=MP3C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 3810 0 1 {name=l161 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 620 3780 0 0 {name=l162 sig_type=std_logic lab=B3}
C {lab_pin.sym} 660 3750 0 1 {name=l163 sig_type=std_logic lab=PFULL0}
C {lab_pin.sym} 660 3780 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {same as MP0S} 710 3820 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3780 0 0 {name=MN3S W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3810 0 1 {name=l165 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1180 3780 0 0 {name=l166 sig_type=std_logic lab=B3B}
C {lab_pin.sym} 1220 3750 0 1 {name=l167 sig_type=std_logic lab=NFULL1}
C {lab_pin.sym} 1220 3780 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {same as MP0S} 1270 3820 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 3780 0 0 {name=MN3C W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3810 0 1 {name=l169 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1740 3780 0 0 {name=l170 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1780 3750 0 1 {name=l171 sig_type=std_logic lab=NFULL0}
C {lab_pin.sym} 1780 3780 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {same as MP0S} 1830 3820 0 0 0.2 0.2 {layer=8}
