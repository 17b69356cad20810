* Clock generator timing

* supplies and clock
vdd VDD 0 {vdd}
vss VSS 0 0
vclk clk_source 0 pulse(0 {vdd} 5n 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_source CLK 50
vreset reset_source 0 pwl(0 0 60n 0 61n {vdd})
rreset reset_source RST_N 200

xclock CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FT FTB FTE FTEB FH FHB FSTB FDL
+ STBA DLA STBB DLB PH1L PH1LB PH2L PH2LB VDD VSS clockgen

* line loads, 1 pF a main phase and 0.3 pF for the rest
cph1 PH1 0 1p
cph1b PH1B 0 1p
cph1e PH1E 0 1p
cph1eb PH1EB 0 1p
cph2 PH2 0 1p
cph2b PH2B 0 1p
cph2e PH2E 0 1p
cph2eb PH2EB 0 1p
cft FT 0 0.3p
cftb FTB 0 0.3p
cfte FTE 0 0.3p
cfteb FTEB 0 0.3p
cfh FH 0 0.3p
cfhb FHB 0 0.3p
cfstb FSTB 0 0.3p
cfdl FDL 0 0.3p
cstba STBA 0 0.3p
cdla DLA 0 0.3p
cstbb STBB 0 0.3p
cdlb DLB 0 0.3p
cph1l PH1L 0 0.3p
cph1lb PH1LB 0 0.3p
cph2l PH2L 0 0.3p
cph2lb PH2LB 0 0.3p

* pair bias, on its own supply so that power_uw is the clock generator's
vdda VDDA 0 {vdd}
ib VDDA IBIAS {ibias}
xbias IBIAS VBN VBC VTOP VDDA VSS bias

* next stage: three 200 fF halves, two 30 fF interpolator capacitors, 20 fF of wire
.subckt load_big OUT VSS
xh OUT VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=3 m=3
xi OUT VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=2 m=2
cw OUT VSS 20f
.ends

* Each settling pair has its outputs shorted in its own track phase, and its input steps to
* full residue when the hold phase starts, as the held residue does when the bottoms switch.
* The reference pair never resets and gives the settled value.
bstep_a NDA 0 v=-0.19*v(PH1)/v(VDD)
bstep_b NDB 0 v=-0.19*v(PH2)/v(VDD)
bap APS 0 v=v(VTOP)+v(NDA)/2
ban ANS 0 v=v(VTOP)-v(NDA)/2
bbp BPS 0 v=v(VTOP)+v(NDB)/2
bbn BNS 0 v=v(VTOP)-v(NDB)/2
brp RPS 0 v=v(VTOP)-0.095
brn RNS 0 v=v(VTOP)+0.095
rap APS AP 200
ran ANS AN 200
rbp BPS BP 200
rbn BNS BN 200
rrp RPS RP 200
rrn RNS RN 200

* pair A holds in PH1 and is read at STBA, pair B holds in PH2 and is read at STBB
xpair_a AP AN AP AN VBN VBC AHP AHN ALP ALN PH2 PH2B VDDA VSS pair_s34
xla1 AHP VSS load_big
xla2 AHN VSS load_big
xla3 ALP VSS load_big
xla4 ALN VSS load_big
xpair_b BP BN BP BN VBN VBC BHP BHN BLP BLN PH1 PH1B VDDA VSS pair_s34
xlb1 BHP VSS load_big
xlb2 BHN VSS load_big
xlb3 BLP VSS load_big
xlb4 BLN VSS load_big
xpair_ref RP RN RP RN VBN VBC RHP RHN RLP RLN VSS VDDA VDDA VSS pair_s34
xlr1 RHP VSS load_big
xlr2 RHN VSS load_big
xlr3 RLP VSS load_big
xlr4 RLN VSS load_big

.control
set num_threads=1
save VDD CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FT FTE FH FSTB FDL STBA DLA STBB DLB PH1L PH2L
+ AHP AHN BHP BHN RHP RHN vdd#branch
tran 0.05n 260n

* thresholds
let supply = v(VDD)[1]
let mid = supply/2

* check the reset
meas tran reset_strobe max v(STBA) from=0 to=60n
meas tran reset_deadline max v(DLB) from=0 to=60n
let reset_max = max(reset_strobe, reset_deadline)

* phase 1, from the CLK rise at 155 ns
meas tran clock_rise when v(CLK)=$&mid rise=1 td=150n
meas tran ph1_rise when v(PH1)=$&mid rise=1 td=$&clock_rise
meas tran stba_rise when v(STBA)=$&mid rise=1 td=$&clock_rise
meas tran dla_rise when v(DLA)=$&mid rise=1 td=$&clock_rise
meas tran clock_fall when v(CLK)=$&mid fall=1 td=$&clock_rise
meas tran fte_fall when v(FTE)=$&mid fall=1 td=$&clock_rise
meas tran fstb_rise when v(FSTB)=$&mid rise=1 td=$&clock_fall
meas tran fdl_rise when v(FDL)=$&mid rise=1 td=$&clock_fall
meas tran ph1e_fall when v(PH1E)=$&mid fall=1 td=$&clock_rise
meas tran stba_fall when v(STBA)=$&mid fall=1 td=$&stba_rise
meas tran ph1l_rise when v(PH1L)=$&mid rise=1 td=$&clock_rise
meas tran ph1l_fall when v(PH1L)=$&mid fall=1 td=$&ph1l_rise

* phase 2, up to the next CLK rise
meas tran ph2_rise when v(PH2)=$&mid rise=1 td=$&clock_fall
meas tran ph2e_rise when v(PH2E)=$&mid rise=1 td=$&clock_fall
meas tran stbb_rise when v(STBB)=$&mid rise=1 td=$&clock_fall
meas tran dlb_rise when v(DLB)=$&mid rise=1 td=$&clock_fall
meas tran clock_rise2 when v(CLK)=$&mid rise=1 td=$&clock_fall
meas tran ph2e_fall when v(PH2E)=$&mid fall=1 td=$&clock_fall
meas tran stbb_fall when v(STBB)=$&mid fall=1 td=$&stbb_rise
meas tran ph2l_rise when v(PH2L)=$&mid rise=1 td=$&clock_fall
meas tran ph2l_fall when v(PH2L)=$&mid fall=1 td=$&ph2l_rise

* non-overlap at mid-supply, true and complement lines
meas tran ph1_off when v(PH1)=$&mid fall=1 td=$&clock_rise
meas tran ph2e_on when v(PH2E)=$&mid rise=1 td=$&clock_fall
meas tran ph1b_off when v(PH1B)=$&mid rise=1 td=$&clock_rise
meas tran ph2eb_on when v(PH2EB)=$&mid fall=1 td=$&clock_fall
meas tran ph2_off when v(PH2)=$&mid fall=1 td=$&ph2_rise
meas tran ph1e_on when v(PH1E)=$&mid rise=1 td=$&clock_rise2
meas tran ph2b_off when v(PH2B)=$&mid rise=1 td=$&ph2_rise
meas tran ph1eb_on when v(PH1EB)=$&mid fall=1 td=$&clock_rise2
meas tran ft_off when v(FT)=$&mid fall=1 td=$&clock_fall
meas tran fh_on when v(FH)=$&mid rise=1 td=$&clock_fall
meas tran fh_off when v(FH)=$&mid fall=1 td=$&clock_fall
meas tran fte_on when v(FTE)=$&mid rise=1 td=$&clock_rise2

* average supply power over two periods
meas tran supply_current avg vdd#branch from=160n to=260n

* settled fraction of each pair at its strobe, against the reference pair
let pair_a = v(AHP)-v(AHN)
let pair_b = v(BHP)-v(BHN)
let pair_ref = v(RHP)-v(RHN)
meas tran settled_ref find pair_ref at=$&stba_rise
meas tran reach_a find pair_a at=$&stba_rise
meas tran reach_b find pair_b at=$&stbb_rise
let tau_level = 0.632*settled_ref
meas tran tau_cross_b when pair_b=$&tau_level cross=1 td=$&ph2_rise
meas tran sample_b find pair_b at=$&ph2e_fall

* figures
let strobe_a_ns = (stba_rise - ph1_rise)*1e9
let deadline_a_ns = (dla_rise - ph1_rise)*1e9
let strobe_b_ns = (stbb_rise - ph2_rise)*1e9
let deadline_b_ns = (dlb_rise - ph2_rise)*1e9
let decision_room_a_ns = (dla_rise - stba_rise)*1e9
let decision_room_b_ns = (dlb_rise - stbb_rise)*1e9
let settled_at_strobe_a = reach_a/settled_ref
let settled_at_strobe_b = reach_b/settled_ref
let settled_at_sample_b = sample_b/settled_ref
let pair_tau_ns = (tau_cross_b - ph2_rise)*1e9
let sample_a_ns = (ph1e_fall - clock_fall)*1e9
let sample_b_ns = (ph2e_fall - clock_rise2)*1e9
let phase_a_ns = (ph1e_fall - ph1_rise)*1e9
let phase_b_ns = (ph2e_fall - ph2_rise)*1e9
let flash_lead_ns = (ph1e_fall - fte_fall)*1e9
let flash_hold_ns = (fh_on - clock_fall)*1e9
let flash_strobe_ns = (fstb_rise - fh_on)*1e9
let flash_deadline_ns = (fdl_rise - clock_fall)*1e9
let flash_margin_ns = (ph2e_rise - fdl_rise)*1e9
let strobe_width_a_ns = (stba_fall - stba_rise)*1e9
let strobe_width_b_ns = (stbb_fall - stbb_rise)*1e9
let strobe_lag_a_ns = (stba_fall - ph1_off)*1e9
let strobe_lag_b_ns = (stbb_fall - ph2_off)*1e9
let late_lag_a_ns = (ph1l_fall - ph1_off)*1e9
let late_lag_b_ns = (ph2l_fall - ph2_off)*1e9
let nonoverlap_12_ns = min(ph2e_on - ph1_off, ph2eb_on - ph1b_off)*1e9
let nonoverlap_21_ns = min(ph1e_on - ph2_off, ph1eb_on - ph2b_off)*1e9
let nonoverlap_flash_ns = min(fh_on - ft_off, fte_on - fh_off)*1e9
let late_a_ns = (ph1l_rise - ph1_rise)*1e9
let late_b_ns = (ph2l_rise - ph2_rise)*1e9
let window_a_ns = (ph1e_fall - dla_rise)*1e9
let window_b_ns = (ph2e_fall - dlb_rise)*1e9
let power_uw = -supply_current*supply*1e6
let timepoints = length(time)
let timepoints_per_ns = timepoints/260

echo "strobe_a_ns = $&strobe_a_ns"
echo "deadline_a_ns = $&deadline_a_ns"
echo "strobe_b_ns = $&strobe_b_ns"
echo "deadline_b_ns = $&deadline_b_ns"
echo "decision_room_a_ns = $&decision_room_a_ns"
echo "decision_room_b_ns = $&decision_room_b_ns"
echo "settled_at_strobe_a = $&settled_at_strobe_a"
echo "settled_at_strobe_b = $&settled_at_strobe_b"
echo "settled_at_sample_b = $&settled_at_sample_b"
echo "pair_tau_ns = $&pair_tau_ns"
echo "sample_a_ns = $&sample_a_ns"
echo "sample_b_ns = $&sample_b_ns"
echo "phase_a_ns = $&phase_a_ns"
echo "phase_b_ns = $&phase_b_ns"
echo "flash_lead_ns = $&flash_lead_ns"
echo "flash_hold_ns = $&flash_hold_ns"
echo "flash_strobe_ns = $&flash_strobe_ns"
echo "flash_deadline_ns = $&flash_deadline_ns"
echo "flash_margin_ns = $&flash_margin_ns"
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_flash_ns = $&nonoverlap_flash_ns"
echo "late_a_ns = $&late_a_ns"
echo "late_b_ns = $&late_b_ns"
echo "late_lag_a_ns = $&late_lag_a_ns"
echo "late_lag_b_ns = $&late_lag_b_ns"
echo "window_a_ns = $&window_a_ns"
echo "window_b_ns = $&window_b_ns"
echo "strobe_width_a_ns = $&strobe_width_a_ns"
echo "strobe_width_b_ns = $&strobe_width_b_ns"
echo "strobe_lag_a_ns = $&strobe_lag_a_ns"
echo "strobe_lag_b_ns = $&strobe_lag_b_ns"
echo "reset_strobe_v = $&reset_max"
echo "power_uw = $&power_uw"
echo "timepoints = $&timepoints"
echo "timepoints_per_ns = $&timepoints_per_ns"
rusage time totiter traniter tranpoints accept rejected trantime
.endc
.end
