* Residue pair s2, output step and settling

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ib VDD IBIAS {ibias}
xbias IBIAS VBN VBC VTOP VDD VSS bias

* input step from zero to full residue, 200 ohm and 1 ns edges
vd ND 0 pulse(0 -0.19 2n 1n 1n 200n 400n)
bhp HP 0 v=v(VTOP)+v(ND)/2
bhn HN 0 v=v(VTOP)-v(ND)/2
rhp HP INP 200
rhn HN INN 200

* next stage: three 200 fF halves, two 30 fF interpolator capacitors, 20 fF of wire
.subckt load_big OUT VSS
xh OUT VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=3 m=3
xi OUT VSS sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=2 m=2
cw OUT VSS 20f
.ends

* H at codes 0 and 31, L at code 16
xc0 INP INN INP INN VBN VBC VSS VSS VSS VSS VSS c0HP c0HN c0LP c0LN VSS VDD VDD VSS pair_s2
xlc0HP c0HP VSS load_big
xlc0HN c0HN VSS load_big
xlc0LP c0LP VSS load_big
xlc0LN c0LN VSS load_big

xc31 INP INN INP INN VBN VBC VDD VDD VDD VDD VDD c31HP c31HN c31LP c31LN VSS VDD VDD VSS pair_s2
xlc31HP c31HP VSS load_big
xlc31HN c31HN VSS load_big
xlc31LP c31LP VSS load_big
xlc31LN c31LN VSS load_big

* untrimmed pair with the same drive and load, the reference for the time constant
xs34 INP INN INP INN VBN VBC s34HP s34HN s34LP s34LN VSS VDD VDD VSS pair_s34
xls34HP s34HP VSS load_big
xls34HN s34HN VSS load_big
xls34LP s34LP VSS load_big
xls34LN s34LN VSS load_big

.control
set num_threads=1
save v(c0HP) v(c0HN) v(c0LP) v(c0LN) v(c31HP) v(c31HN) v(s34HP) v(s34HN)
tran 20p 80n

* time constant to 63 % and error at the sampling instants of ss_cold (21 ns) and tt (23 ns)
foreach out c0H c31H c0L s34H
  let diff = v({$out}P)-v({$out}N)
  meas tran fin_{$out} find diff at=78n
  let level = 0.632*fin_{$out}
  meas tran t_{$out} when diff=$&level rise=1
  meas tran at21_{$out} find diff at=23.5n
  meas tran at23_{$out} find diff at=25.5n
  let tau = 1e9*(t_{$out}-2.5e-9)
  let tau_{$out} = tau
  let err21 = 100*(1-at21_{$out}/fin_{$out})
  let err23 = 100*(1-at23_{$out}/fin_{$out})
  echo "tau_{$out}_ns = $&tau"
  echo "settle_err_21ns_{$out}_pct = $&err21"
  echo "settle_err_23ns_{$out}_pct = $&err23"
end

* each trimmed case against the untrimmed pair, and the move of H between the end codes
foreach out c0H c31H c0L
  let ratio = tau_{$out}/tau_s34H
  echo "tau_ratio_{$out} = $&ratio"
end
let shift = 100*(tau_c31H/tau_c0H-1)
echo "tau_code_shift_pct = $&shift"
.endc
.end
