v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=VREFP}
C {ipin.sym} 160 -60 0 0 {name=p2 lab=VREFN}
C {opin.sym} 320 -60 0 0 {name=p3 lab=VCM}
C {opin.sym} 480 -60 0 0 {name=p4 lab=VTL}
C {opin.sym} 640 -60 0 0 {name=p5 lab=VTH}
C {iopin.sym} 800 -60 0 0 {name=p6 lab=VDD}
C {iopin.sym} 960 -60 0 0 {name=p7 lab=VSS}
T {divider, twenty-two units of 625 ohm} 0 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 160 0 0 {name=R1 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 190 0 0 {name=l1 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 80 130 0 0 {name=l2 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 60 160 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {625 ohm unit, twenty-two units draw 36 uA from 0.5 V} 150 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 160 0 0 {name=R2 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 190 0 0 {name=l4 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 640 130 0 0 {name=l5 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 620 160 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {unit} 710 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 160 0 0 {name=R3 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 190 0 0 {name=l7 sig_type=std_logic lab=NA3}
C {lab_pin.sym} 1200 130 0 0 {name=l8 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 1180 160 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {unit} 1270 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 160 0 0 {name=R4 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 190 0 0 {name=l10 sig_type=std_logic lab=NA4}
C {lab_pin.sym} 1760 130 0 0 {name=l11 sig_type=std_logic lab=NA3}
C {lab_pin.sym} 1740 160 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit} 1830 200 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 420 0 0 {name=R5 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 450 0 0 {name=l13 sig_type=std_logic lab=NA5}
C {lab_pin.sym} 80 390 0 0 {name=l14 sig_type=std_logic lab=NA4}
C {lab_pin.sym} 60 420 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {unit} 150 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 420 0 0 {name=R6 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 450 0 0 {name=l16 sig_type=std_logic lab=NA6}
C {lab_pin.sym} 640 390 0 0 {name=l17 sig_type=std_logic lab=NA5}
C {lab_pin.sym} 620 420 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {unit} 710 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 420 0 0 {name=R7 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 450 0 0 {name=l19 sig_type=std_logic lab=NA7}
C {lab_pin.sym} 1200 390 0 0 {name=l20 sig_type=std_logic lab=NA6}
C {lab_pin.sym} 1180 420 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {unit} 1270 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 420 0 0 {name=R8 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 450 0 0 {name=l22 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1760 390 0 0 {name=l23 sig_type=std_logic lab=NA7}
C {lab_pin.sym} 1740 420 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit, eight above VTH} 1830 460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 680 0 0 {name=R9 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 710 0 0 {name=l25 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 80 650 0 0 {name=l26 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 60 680 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {unit} 150 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 680 0 0 {name=R10 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 710 0 0 {name=l28 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 640 650 0 0 {name=l29 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 620 680 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {three units from VTH to VCM and three on to VTL, so VTH - VTL is 6/22 of VREFP - VREFN} 710 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 680 0 0 {name=R11 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 710 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1200 650 0 0 {name=l32 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1180 680 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {unit} 1270 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 680 0 0 {name=R12 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 710 0 0 {name=l34 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1760 650 0 0 {name=l35 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1740 680 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {unit} 1830 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2320 680 0 0 {name=R21 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2320 710 0 0 {name=l67 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2320 650 0 0 {name=l68 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2300 680 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {unit, first below VCM} 2390 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2880 680 0 0 {name=R22 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2880 710 0 0 {name=l70 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 2880 650 0 0 {name=l71 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2860 680 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {unit} 2950 720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 940 0 0 {name=R13 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 970 0 0 {name=l37 sig_type=std_logic lab=NB7}
C {lab_pin.sym} 80 910 0 0 {name=l38 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 60 940 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {unit, eight below VTL} 150 980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 940 0 0 {name=R14 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 970 0 0 {name=l40 sig_type=std_logic lab=NB6}
C {lab_pin.sym} 640 910 0 0 {name=l41 sig_type=std_logic lab=NB7}
C {lab_pin.sym} 620 940 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {unit} 710 980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 940 0 0 {name=R15 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l43 sig_type=std_logic lab=NB5}
C {lab_pin.sym} 1200 910 0 0 {name=l44 sig_type=std_logic lab=NB6}
C {lab_pin.sym} 1180 940 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {unit} 1270 980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 940 0 0 {name=R16 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 970 0 0 {name=l46 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 1760 910 0 0 {name=l47 sig_type=std_logic lab=NB5}
C {lab_pin.sym} 1740 940 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit} 1830 980 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 1200 0 0 {name=R17 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 1230 0 0 {name=l49 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 80 1170 0 0 {name=l50 sig_type=std_logic lab=NB4}
C {lab_pin.sym} 60 1200 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {unit} 150 1240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 1200 0 0 {name=R18 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1230 0 0 {name=l52 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 640 1170 0 0 {name=l53 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 620 1200 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {unit} 710 1240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1200 0 0 {name=R19 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1230 0 0 {name=l55 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1200 1170 0 0 {name=l56 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1180 1200 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {unit} 1270 1240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 1200 0 0 {name=R20 L=1.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1230 0 0 {name=l58 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1760 1170 0 0 {name=l59 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1740 1200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit} 1830 1240 0 0 0.2 0.2 {layer=8}
T {decoupling} 0 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 1600 0 0 {name=CCM W=20 L=20 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 80 1570 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 80 1630 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {8 pF holds VCM while the interpolators and selects reset to it} 150 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1600 0 0 {name=CTH W=20 L=20 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 0 {name=l63 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 640 1630 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {4 pF keeps the trim bits' kick under 5 mV} 710 1640 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CTL W=20 L=20 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l65 sig_type=std_logic lab=VTL}
C {lab_pin.sym} 1200 1630 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {4 pF keeps the trim bits' kick under 5 mV} 1270 1640 0 0 0.2 0.2 {layer=8}
