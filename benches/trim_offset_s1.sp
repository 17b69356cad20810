* Offset trim s1, step, signal dependence and alpha1

* supplies, references and bias
vdd VDD 0 {vdd}
vss VSS 0 0
vrp RP 0 {vrefp}
vrn RN 0 {vrefn}
rrp RP VREFP 50
rrn RN VREFN 50
ib VDD IBIAS {ibias}
xbias IBIAS VBN VBC VTOP VDD VSS bias
xladder VREFP VREFN VCM VTL VTH VDD VSS ladder

* input through 200 ohm; k = 1, so L is zero at VIN = 250 mV and near -0.23 V of output at 30 mV
vincm INCM 0 {vincm}
vin IN 0 0.25
binp inp_s 0 v=v(INCM)+v(IN)/2
binn inn_s 0 v=v(INCM)-v(IN)/2
rinp inp_s VINP 200
rinn inn_s VINN 200
va A 0 {vdd}
vb B 0 0

* one track phase (PH1) until 20.5 ns, then a hold (PH2) long enough for the pair to settle
vph1 ph1_s 0 pwl(0 {vdd} 20.3n {vdd} 20.5n 0)
vph1b ph1b_s 0 pwl(0 0 20.3n 0 20.5n {vdd})
vph1e ph1e_s 0 pwl(0 {vdd} 20.1n {vdd} 20.3n 0)
vph1eb ph1eb_s 0 pwl(0 0 20.1n 0 20.3n {vdd})
vph2 ph2_s 0 pwl(0 0 20.6n 0 20.8n {vdd})
vph2b ph2b_s 0 pwl(0 {vdd} 20.6n {vdd} 20.8n 0)
rph1 ph1_s PH1 50
rph1b ph1b_s PH1B 50
rph1e ph1e_s PH1E 50
rph1eb ph1eb_s PH1EB 50
rph2 ph2_s PH2 50
rph2b ph2b_s PH2B 50

* the trims' own copy of PH2, so that a run can keep them at rest
vph2t ph2t_s 0 pwl(0 0 20.6n 0 20.8n {vdd})
vph2bt ph2bt_s 0 pwl(0 {vdd} 20.6n {vdd} 20.8n 0)
rph2t ph2t_s PH2T 50
rph2bt ph2bt_s PH2BT 50

* DAC, the trim on L, its twin at code 0 on H, and the pair at gain code 16
xdac VINP VINN VREFP VREFN VTOP A B PH1 PH1B PH1E PH1EB PH2 PH2B TOPHP TOPHN TOPLP TOPLN VDD VSS sample_dac
xtrimh TOPHP TOPHN VSS VSS VSS VSS VSS VTL VTH VCM PH2T PH2BT VDD VSS offset_trim_s1
xtriml TOPLP TOPLN B0 B1 B2 B3 B4 VTL VTH VCM PH2T PH2BT VDD VSS offset_trim_s1
xpair TOPHP TOPHN TOPLP TOPLN VBN VBC VSS VSS VSS VSS VDD OUTHP OUTHN OUTLP OUTLN PH1 PH1B VDD VSS pair_s1

* next stage: three 200 fF halves, two 30 fF interpolator capacitors, 20 fF of wire
.subckt load_big OUT VSS
xh OUT VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=3 m=3
xi OUT VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=2 m=2
cw OUT VSS 20f
.ends
xlhp OUTHP VSS load_big
xlhn OUTHN VSS load_big
xllp OUTLP VSS load_big
xlln OUTLN VSS load_big

* static trim code
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 0

.control
set num_threads=1
save v(TOPHP) v(TOPHN) v(TOPLP) v(TOPLN) v(OUTLP) v(OUTLN) v(VDD) v(VTH) v(VTL) v(IN)

* codes -16, 0 and +15, first with L at zero (VIN = 250 mV), then at the residue (VIN = 30 mV)
op
let vsup = v(VDD)
foreach level 0.25 0.03
  alter vin dc = $level
  foreach code -16 0 15
    let bits = $code + 32*($code lt 0)
    let vb0 = op1.vsup*(bits - 2*floor(bits/2))
    let vb1 = op1.vsup*(floor(bits/2) - 2*floor(bits/4))
    let vb2 = op1.vsup*(floor(bits/4) - 2*floor(bits/8))
    let vb3 = op1.vsup*(floor(bits/8) - 2*floor(bits/16))
    let vb4 = op1.vsup*floor(bits/16)
    alter vb0 dc = $&vb0
    alter vb1 dc = $&vb1
    alter vb2 dc = $&vb2
    alter vb3 dc = $&vb3
    alter vb4 dc = $&vb4
    tran 20p 100n
    let last = length(time) - 1
    let topl = 1000*(v(TOPLP)[last] - v(TOPLN)[last])
    let outl = 1000*(v(OUTLP)[last] - v(OUTLN)[last])
    let toph = 1000*(v(TOPHP)[last] - v(TOPHN)[last])
    let cmh = 500*(v(TOPHP)[last] + v(TOPHN)[last])
    let cml = 500*(v(TOPLP)[last] + v(TOPLN)[last])
    echo "input $level V, code $code: top $&topl mV, output $&outl mV"
  end
end

* code 0 again at the residue, the trims kept at rest, against tran5 for what the trims put on the tops at PH2
foreach bit vb0 vb1 vb2 vb3 vb4
  alter $bit dc = 0
end
alter @vph2t[pwl] = [ 0 0 1n 0 ]
alter @vph2bt[pwl] = [ 0 $&op1.vsup 1n $&op1.vsup ]
tran 20p 100n
let last = length(time) - 1
let toph = 1000*(v(TOPHP)[last] - v(TOPHN)[last])
let topl = 1000*(v(TOPLP)[last] - v(TOPLN)[last])
let cmh = 500*(v(TOPHP)[last] + v(TOPHN)[last])
let cml = 500*(v(TOPLP)[last] + v(TOPLN)[last])
echo "input 0.03 V, code 0, trims at rest: tops $&toph $&topl mV"

* tran1 to tran3 at zero, tran4 to tran6 at the residue; the amplifier inverts, so an output step is counted downwards
let step = (tran3.topl - tran1.topl)/31
let shift_low = tran1.topl - tran2.topl
let shift_high = tran3.topl - tran2.topl
let step_zero = (tran1.outl - tran3.outl)/31
let step_res = (tran4.outl - tran6.outl)/31
let ratio = step_res/step_zero
let residue = tran5.outl
let alpha1 = (tran5.topl - tran2.topl)/(1000*(0.25 - 0.03))
let ladder = 1000*(v(VTH)[last] - v(VTL)[last])
let kick_h = tran5.toph - tran7.toph
let kick_l = tran5.topl - tran7.topl
let kick_cm_h = tran5.cmh - tran7.cmh
let kick_cm_l = tran5.cml - tran7.cml
echo "step_mv = $&step"
echo "shift_code_minus16_mv = $&shift_low"
echo "shift_code_plus15_mv = $&shift_high"
echo "out_step_zero_mv = $&step_zero"
echo "out_step_residue_mv = $&step_res"
echo "step_ratio = $&ratio"
echo "residue_mv = $&residue"
echo "alpha1 = $&alpha1"
echo "vth_minus_vtl_mv = $&ladder"
echo "kick_code0_h_mv = $&kick_h"
echo "kick_code0_l_mv = $&kick_l"
echo "kick_code0_cm_h_mv = $&kick_cm_h"
echo "kick_code0_cm_l_mv = $&kick_cm_l"
.endc
.end
