* Residue pair s1, gain trim at every code
* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ib VDD IBIAS {ibias}
xbias IBIAS VBN VBC VTOP VDD VSS bias

* differential drive around VTOP, both amplifiers alike
vd ND 0 0
bhp INHP 0 v=v(VTOP)+v(ND)/2
bhn INHN 0 v=v(VTOP)-v(ND)/2

* static gain code on the H section
vg0 G0 0 0
vg1 G1 0 0
vg2 G2 0 0
vg3 G3 0 0
vg4 G4 0 {vdd}

xdut INHP INHN INHP INHN VBN VBC G0 G1 G2 G3 G4 OUTHP OUTHN OUTLP OUTLN VSS VDD VDD VSS pair_s1

.control
set num_threads=1
save v(OUTHP) v(OUTHN) v(OUTLP) v(OUTLN) v(VDD) v(xdut.HPT) v(xdut.LPT)
+ v(xdut.HPS0) v(xdut.HPS1) v(xdut.HPS2) v(xdut.HPS3) v(xdut.HPS4)

* gain of H over gain of L (code 16) at each code
op
let supply = v(VDD)
set first = $curplot
setplot const
let supply = {$first}.supply
let ratios = vector(32)
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let vb0 = b0*supply
  let vb1 = b1*supply
  let vb2 = b2*supply
  let vb3 = b3*supply
  let vb4 = b4*supply
  alter vg0 dc = $&vb0
  alter vg1 dc = $&vb1
  alter vg2 dc = $&vb2
  alter vg3 dc = $&vb3
  alter vg4 dc = $&vb4
  dc vd -0.004 0.004 0.008
  let gh = v(OUTHP)[0]-v(OUTHN)[0]-v(OUTHP)[1]+v(OUTHN)[1]
  let gl = v(OUTLP)[0]-v(OUTLN)[0]-v(OUTLP)[1]+v(OUTLN)[1]
  let ratio = gh/gl
  set sweep = $curplot
  setplot const
  let ratios[code] = {$sweep}.ratio
  let code = code + 1
end

* worst step against the smaller gain of each pair of codes; a step that does not lower the gain is non-monotonic
let step_max = 0
let step_min = 100
let nonmonotonic = 0
let code = 0
while code < 31
  let next = code + 1
  let drop = ratios[code] - ratios[next]
  let step = 100*abs(drop)/min(ratios[code], ratios[next])
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  if drop <= 0
    let nonmonotonic = nonmonotonic + 1
  end
  let code = code + 1
end
let ratio_0 = ratios[0]
let ratio_16 = ratios[16]
let ratio_31 = ratios[31]
let range_up = 100*(ratios[0]/ratios[16]-1)
let range_down = 100*(1-ratios[31]/ratios[16])
echo "ratio_code0 = $&ratio_0"
echo "ratio_code16 = $&ratio_16"
echo "ratio_code31 = $&ratio_31"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "range_up_pct = $&range_up"
echo "range_down_pct = $&range_down"
echo "nonmonotonic_steps = $&nonmonotonic"

* share of each switch in its branch with every switch on (code 31, the last sweep)
op
let above = v(VDD)-v(xdut.HPT)
let share0 = 100*(v(VDD)-v(xdut.HPS0))/above
let share1 = 100*(v(VDD)-v(xdut.HPS1))/above
let share2 = 100*(v(VDD)-v(xdut.HPS2))/above
let share3 = 100*(v(VDD)-v(xdut.HPS3))/above
let share4 = 100*(v(VDD)-v(xdut.HPS4))/above
let share_max = max(max(max(share0, share1), max(share2, share3)), share4)
echo "switch_share_b0_pct = $&share0"
echo "switch_share_b1_pct = $&share1"
echo "switch_share_b2_pct = $&share2"
echo "switch_share_b3_pct = $&share3"
echo "switch_share_b4_pct = $&share4"
echo "switch_share_max_pct = $&share_max"

* section share of the load and drop across it at code 16, from L
let drop_l = v(VDD)-v(OUTLP)
let section = 100*(v(VDD)-v(xdut.LPT))/drop_l
echo "load_drop_v = $&drop_l"
echo "section_share_pct = $&section"
.endc
.end
