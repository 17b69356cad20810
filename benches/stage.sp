* Comparator decision time through the drawn stage 2

.param m_input = 1m
.param span = 0.5
.param amp_cm = {vdd-0.8}

* Clock generator, bias and ladder are their schematics, read from the build, because they have
* no layout and a listed cell without one keeps the row from running on the extracted stage.
.include ../build/layout/stage_bench_cells.spice

* supplies, references, bias and ladder
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp_source vrefp_src 0 {vrefp}
rrefp vrefp_src VREFP 10
vrefn_source vrefn_src 0 {vrefn}
rrefn vrefn_src VREFN 10
ibias VDD IBIAS {ibias}
xbias IBIAS VBN VBC VTOP VDD VSS bias
xladder VREFP VREFN VCM VTL VTH VDD VSS ladder

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 5n 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_source CLK 50
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_source RST_N 200

xclock CLK RST_N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FT FTB FTE FTEB FH FHB FSTB FDL
+ STBA DLA STBB DLB PH1L PH1LB PH2L PH2LB VDD VSS clockgen

* clock line loads, 1 pF a main phase and 0.3 pF for the rest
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

* stage-1 residues H = span/2 + M and L = -span/2 + M, with M changing sign every period
vap ap_level 0 pulse({amp_cm+span/4-m_input/2} {amp_cm+span/4+m_input/2} 20n 1n 1n {1/fclk-1n} {2/fclk})
van an_level 0 pulse({amp_cm-span/4+m_input/2} {amp_cm-span/4-m_input/2} 20n 1n 1n {1/fclk-1n} {2/fclk})
vbp bp_level 0 pulse({amp_cm-span/4-m_input/2} {amp_cm-span/4+m_input/2} 20n 1n 1n {1/fclk-1n} {2/fclk})
vbn bn_level 0 pulse({amp_cm+span/4+m_input/2} {amp_cm+span/4-m_input/2} 20n 1n 1n {1/fclk-1n} {2/fclk})

* Stage 1 resets its outputs to the common mode while PH1 is high, as its pair does. Held at their
* levels instead, H and L met arrays that left their hold short at zero, and that kick had not
* settled to 1 mV at M by the strobe.
bap ap_source 0 v = {amp_cm} + (v(ap_level) - {amp_cm}) * (1 - v(PH1) / {vdd})
ban an_source 0 v = {amp_cm} + (v(an_level) - {amp_cm}) * (1 - v(PH1) / {vdd})
bbp bp_source 0 v = {amp_cm} + (v(bp_level) - {amp_cm}) * (1 - v(PH1) / {vdd})
bbn bn_source 0 v = {amp_cm} + (v(bn_level) - {amp_cm}) * (1 - v(PH1) / {vdd})

* stage-1 amplifier output resistance; the drawn stage is the rest of the load
rap ap_source HIP 7k
ran an_source HIN 7k
rbp bp_source LIP 7k
rbn bn_source LIN 7k

* trims at mid code: offsets 0, gain 16
vosh0 TRIM_OSH0 0 0
vosh1 TRIM_OSH1 0 0
vosh2 TRIM_OSH2 0 0
vosh3 TRIM_OSH3 0 0
vosh4 TRIM_OSH4 0 0
vosl0 TRIM_OSL0 0 0
vosl1 TRIM_OSL1 0 0
vosl2 TRIM_OSL2 0 0
vosl3 TRIM_OSL3 0 0
vosl4 TRIM_OSL4 0 0
vg0 TRIM_G0 0 0
vg1 TRIM_G1 0 0
vg2 TRIM_G2 0 0
vg3 TRIM_G3 0 0
vg4 TRIM_G4 VDD 0

* drawn stage 2 with the latch starting low, and stage 3's input as its load
xstage HIP HIN LIP LIN VCM VTOP VBN VBC VTL VTH PH1 PH1B PH2 PH2B PH2E PH2EB PH2L PH2LB STBB DLB
+ TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4
+ TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4 HP HN LP LN D VDD VSS stage_trim
.nodeset v(D)=0
chp HP 0 660f
chn HN 0 660f
clp LP 0 660f
cln LN 0 660f

.control
set num_threads=1
save VDD STBB D
tran 0.05n 320n

let mid = v(VDD)[1]/2
let worst = 0
let worst_rise = 0
let worst_fall = 0
let errors = 0

* decisions 1 to 5, M is negative in odd periods
let k = 1
while k lt 6
  let n = k + 1
  let strobe = -1
  let edge = -1
  meas tran strobe when v(STBB)=$&mid rise=$&n
  meas tran edge when v(D)=$&mid cross=1 td=$&strobe
  let settled = strobe + 8n
  let level = -1
  meas tran level find v(D) at=$&settled
  let delay = (edge - strobe)*1e9
* count a decision that never crossed, or a missing level, as a miss
  if (strobe lt 0) | (edge lt strobe) | (level lt -0.5)
    let delay = 1000
    let errors = errors + 1
  end
  let expect_high = (k % 2) eq 0
  if expect_high
    let worst_rise = max(worst_rise, delay)
    if level lt mid
      let errors = errors + 1
    end
  else
    let worst_fall = max(worst_fall, delay)
    if level gt mid
      let errors = errors + 1
    end
  end
  let worst = max(worst, delay)
  echo "decision $&k: $&delay ns, D = $&level V"
  let k = k + 1
end

echo "decision_ns = $&worst"
echo "decision_rise_ns = $&worst_rise"
echo "decision_fall_ns = $&worst_fall"
echo "decision_errors = $&errors"
.endc
.end
