* Offset trim s34, step, signal dependence and alpha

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

* H = +X and L = -X from the previous pair, common mode 0.8 V below VDD, through 200 ohm
* X = 112 mV puts the held amplifier near 0.23 V of output residue and keeps M at zero.
vcmh CMH 0 {vdd - 0.8}
vx X 0 0.112
bhp hp_s 0 v=v(CMH)+v(X)/2
bhn hn_s 0 v=v(CMH)-v(X)/2
blp lp_s 0 v=v(CMH)-v(X)/2
bln ln_s 0 v=v(CMH)+v(X)/2
rhp hp_s HP 200
rhn hn_s HN 200
rlp lp_s LP 200
rln ln_s LN 200

* one track phase until 20.5 ns, then a hold long enough for the pair to settle
vph ph_s 0 pwl(0 {vdd} 20.3n {vdd} 20.5n 0)
vphb phb_s 0 pwl(0 0 20.3n 0 20.5n {vdd})
vphe phe_s 0 pwl(0 {vdd} 20.1n {vdd} 20.3n 0)
vpheb pheb_s 0 pwl(0 0 20.1n 0 20.3n {vdd})
vhold hold_s 0 pwl(0 0 20.6n 0 20.8n {vdd})
vholdb holdb_s 0 pwl(0 {vdd} 20.6n {vdd} 20.8n 0)
rph ph_s PH 50
rphb phb_s PHB 50
rphe phe_s PHE 50
rpheb pheb_s PHEB 50
rhold hold_s HOLD 50
rholdb holdb_s HOLDB 50

* the trims' own copy of the hold phase, so that a run can keep them at rest
vholdt holdt_s 0 pwl(0 0 20.6n 0 20.8n {vdd})
vholdbt holdbt_s 0 pwl(0 {vdd} 20.6n {vdd} 20.8n 0)
rholdt holdt_s HOLDT 50
rholdbt holdbt_s HOLDBT 50

* decision resolved 6 ns into the track phase, DN until the control block picks
vdp dp_s 0 0
vdn dn_s 0 pwl(0 0 6n 0 6.2n {vdd} 20.7n {vdd} 20.9n 0)
rdp dp_s DP 50
rdn dn_s DN 50

* select and hold, both trims and the pair
xsel HP HN LP LN DP DN VTOP PH PHB PHE PHEB HOLD HOLDB TOPHP TOPHN TOPLP TOPLN VDD VSS sample_select
xtrimh TOPHP TOPHN B0 B1 B2 B3 B4 VTL VTH VCM HOLDT HOLDBT VDD VSS offset_trim_s34
xtriml TOPLP TOPLN B0 B1 B2 B3 B4 VTL VTH VCM HOLDT HOLDBT VDD VSS offset_trim_s34
xpair TOPHP TOPHN TOPLP TOPLN VBN VBC OUTHP OUTHN OUTLP OUTLN PH PHB VDD VSS pair_s34

* stage 4 after stage 3: three 200 fF halves, two 30 fF interpolator capacitors, 20 fF of wire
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
save v(TOPHP) v(TOPHN) v(TOPLP) v(TOPLN) v(OUTHP) v(OUTHN) v(OUTLP) v(OUTLN) v(VDD) v(VTH) v(VTL) v(X)

* codes -16, 0 and +15, first with DN (H at the residue, L at zero), then with DP (H at zero, L at the residue)
op
let vsup = v(VDD)
let x = v(X)
foreach decision 0 1
  if $decision = 0
    alter @vdn[pwl] = [ 0 0 6n 0 6.2n $&op1.vsup 20.7n $&op1.vsup 20.9n 0 ]
    alter @vdp[pwl] = [ 0 0 1n 0 ]
  else
    alter @vdp[pwl] = [ 0 0 6n 0 6.2n $&op1.vsup 20.7n $&op1.vsup 20.9n 0 ]
    alter @vdn[pwl] = [ 0 0 1n 0 ]
  end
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
    let toph = 1000*(v(TOPHP)[last] - v(TOPHN)[last])
    let topl = 1000*(v(TOPLP)[last] - v(TOPLN)[last])
    let outh = 1000*(v(OUTHP)[last] - v(OUTHN)[last])
    let outl = 1000*(v(OUTLP)[last] - v(OUTLN)[last])
    let cmh = 500*(v(TOPHP)[last] + v(TOPHN)[last])
    let cml = 500*(v(TOPLP)[last] + v(TOPLN)[last])
    echo "decision $decision, code $code: tops $&toph $&topl mV, outputs $&outh $&outl mV"
  end
end

* code 0 again with DP, the trims kept at rest, against tran5 for what the trims put on the tops at HOLD
foreach bit vb0 vb1 vb2 vb3 vb4
  alter $bit dc = 0
end
alter @vholdt[pwl] = [ 0 0 1n 0 ]
alter @vholdbt[pwl] = [ 0 $&op1.vsup 1n $&op1.vsup ]
tran 20p 100n
let last = length(time) - 1
let toph = 1000*(v(TOPHP)[last] - v(TOPHN)[last])
let topl = 1000*(v(TOPLP)[last] - v(TOPLN)[last])
let cmh = 500*(v(TOPHP)[last] + v(TOPHN)[last])
let cml = 500*(v(TOPLP)[last] + v(TOPLN)[last])
echo "decision 1, code 0, trims at rest: tops $&toph $&topl mV"

* tran1 to tran3 ran with DN, tran4 to tran6 with DP; the amplifier inverts, so an output step is counted downwards
let step = (tran6.toph - tran4.toph)/31
let shift_low = tran4.toph - tran5.toph
let shift_high = tran6.toph - tran5.toph
let step_h_zero = (tran4.outh - tran6.outh)/31
let step_h_res = (tran1.outh - tran3.outh)/31
let ratio_h = step_h_res/step_h_zero
let step_l_zero = (tran1.outl - tran3.outl)/31
let step_l_res = (tran4.outl - tran6.outl)/31
let ratio_l = step_l_res/step_l_zero
let residue_h = tran2.outh
let residue_l = tran5.outl
let alpha_h = (tran5.toph - tran2.toph)/(1000*op1.x)
let alpha_l = (tran5.topl - tran2.topl)/(1000*op1.x)
let ladder = 1000*(v(VTH)[last] - v(VTL)[last])
let kick_h = tran5.toph - tran7.toph
let kick_l = tran5.topl - tran7.topl
let kick_cm_h = tran5.cmh - tran7.cmh
let kick_cm_l = tran5.cml - tran7.cml
echo "step_mv = $&step"
echo "shift_code_minus16_mv = $&shift_low"
echo "shift_code_plus15_mv = $&shift_high"
echo "out_step_zero_h_mv = $&step_h_zero"
echo "out_step_residue_h_mv = $&step_h_res"
echo "step_ratio_h = $&ratio_h"
echo "out_step_zero_l_mv = $&step_l_zero"
echo "out_step_residue_l_mv = $&step_l_res"
echo "step_ratio_l = $&ratio_l"
echo "residue_h_mv = $&residue_h"
echo "residue_l_mv = $&residue_l"
echo "alpha_h = $&alpha_h"
echo "alpha_l = $&alpha_l"
echo "vth_minus_vtl_mv = $&ladder"
echo "kick_code0_h_mv = $&kick_h"
echo "kick_code0_l_mv = $&kick_l"
echo "kick_code0_cm_h_mv = $&kick_cm_h"
echo "kick_code0_cm_l_mv = $&kick_cm_l"
.endc
.end
