* dual-residue select and hold, stages 5 to 7

* supplies and levels
vdd VDD 0 {vdd}
vss VSS 0 0
vtop vtop_s 0 1.0
rvtop vtop_s VTOP 50

* H and L from the previous pair, common mode 0.8 V below VDD, through its 16 kohm load (50 uA)
.param hcm = {vdd - 0.8}
.param rout = 16k
vcmh cmh 0 {hcm}
vhp hp_s cmh pwl(0 0.15 60n 0.15 61n 0.15 110n 0.15 111n 0.1 160n 0.1 161n 0.225 210n 0.225 211n 0.025 260n 0.025 261n 0.125 310n 0.125 311n 0.125)
vhn cmh hn_s pwl(0 0.15 60n 0.15 61n 0.15 110n 0.15 111n 0.1 160n 0.1 161n 0.225 210n 0.225 211n 0.025 260n 0.025 261n 0.125 310n 0.125 311n 0.125)
vlp lp_s cmh pwl(0 -0.1 60n -0.1 61n -0.1 110n -0.1 111n -0.15 160n -0.15 161n -0.025 210n -0.025 211n -0.225 260n -0.225 261n -0.125 310n -0.125 311n -0.125)
vln cmh ln_s pwl(0 -0.1 60n -0.1 61n -0.1 110n -0.1 111n -0.15 160n -0.15 161n -0.025 210n -0.025 211n -0.225 260n -0.225 261n -0.125 310n -0.125 311n -0.125)
rhp hp_s HP {rout}
rhn hn_s HN {rout}
rlp lp_s LP {rout}
rln ln_s LN {rout}

* the same levels through 200 ohm, for the stiff-source reference copy
rhp2 hp_s HP2 200
rhn2 hn_s HN2 200
rlp2 lp_s LP2 200
rln2 ln_s LN2 200

* decisions, resolved 6 ns into the track phase and cleared when it ends
vdp dp_s 0 pwl(0 0 35.5n 0 35.7n {vdd} 54.4n {vdd} 54.6n 0 85.5n 0 85.7n {vdd} 104.4n {vdd} 104.6n 0 185.5n 0 185.7n {vdd} 204.4n {vdd} 204.6n 0 335.5n 0 335.7n {vdd} 354.4n {vdd} 354.6n 0)
vdn dn_s 0 pwl(0 0 135.5n 0 135.7n {vdd} 154.4n {vdd} 154.6n 0 235.5n 0 235.7n {vdd} 254.4n {vdd} 254.6n 0 285.5n 0 285.7n {vdd} 304.4n {vdd} 304.6n 0)
rdp dp_s DP 50
rdn dn_s DN 50

* phases of stage 2 (PH2 track, PH1 hold), CLK rising at 0 and every 50 ns
* The bottoms leave their short 1 ns after the tops return to VTOP, as PH2L follows PH2E, so no held top reaches H or L.
vph ph_s 0 pwl(0 {vdd} 4.2n {vdd} 4.4n 0 30.5n 0 30.7n {vdd} 50n {vdd}) r=0
vphb phb_s 0 pwl(0 0 4.2n 0 4.4n {vdd} 30.5n {vdd} 30.7n 0 50n 0) r=0
vphe phe_s 0 pwl(0 {vdd} 4n {vdd} 4.2n 0 29.5n 0 29.7n {vdd} 50n {vdd}) r=0
vpheb pheb_s 0 pwl(0 0 4n 0 4.2n {vdd} 29.5n {vdd} 29.7n 0 50n 0) r=0
vhold hold_s 0 pwl(0 0 4.5n 0 4.7n {vdd} 30.3n {vdd} 30.5n 0 50n 0) r=0
vholdb holdb_s 0 pwl(0 {vdd} 4.5n {vdd} 4.7n 0 30.3n 0 30.5n {vdd} 50n {vdd}) r=0
rph ph_s PH 50
rphb phb_s PHB 50
rphe phe_s PHE 50
rpheb pheb_s PHEB 50
rhold hold_s HOLD 50
rholdb holdb_s HOLDB 50

* the network through the pair's output resistance, its tops loaded by the next pair (20 fF)
xsel HP HN LP LN DP DN VTOP PH PHB PHE PHEB HOLD HOLDB TOPHP TOPHN TOPLP TOPLN VDD VSS sample_select_small
cphp TOPHP VSS 20f
cphn TOPHN VSS 20f
cplp TOPLP VSS 20f
cpln TOPLN VSS 20f
xref HP2 HN2 LP2 LN2 DP DN VTOP PH PHB PHE PHEB HOLD HOLDB TOPHP2 TOPHN2 TOPLP2 TOPLN2 VDD VSS sample_select_small
cphp2 TOPHP2 VSS 20f
cphn2 TOPHN2 VSS 20f
cplp2 TOPLP2 VSS 20f
cpln2 TOPLN2 VSS 20f

* half capacitance at this corner, for the parasitic estimate
.param chalf = {sw_cap_mim_ca*(5.3 + sw_cap_mim_dw*1e6)**2}
vchalf CHALF 0 {chalf*1e15}

.control
set num_threads=1
save v(TOPHP) v(TOPHN) v(TOPLP) v(TOPLN) v(TOPHP2) v(TOPHN2) v(TOPLP2) v(TOPLN2) v(CHALF)
tran 20p 410n
linearize v(TOPHP) v(TOPHN) v(TOPLP) v(TOPLN) v(TOPHP2) v(TOPHN2) v(TOPLP2) v(TOPLN2) v(CHALF)
let toph = v(TOPHP) - v(TOPHN)
let topl = v(TOPLP) - v(TOPLN)
let toph2 = v(TOPHP2) - v(TOPHN2)
let topl2 = v(TOPLP2) - v(TOPLN2)

* read both tops at the end of each hold
let count = 6
let high = vector(count)
let low = vector(count)
let high2 = vector(count)
let low2 = vector(count)
let h = vector(count)
let l = vector(count)
let dp = vector(count)
let h[0] = 0.3
let l[0] = -0.2
let dp[0] = 1
let h[1] = 0.2
let l[1] = -0.3
let dp[1] = 0
let h[2] = 0.45
let l[2] = -0.05
let dp[2] = 1
let h[3] = 0.05
let l[3] = -0.45
let dp[3] = 0
let h[4] = 0.25
let l[4] = -0.25
let dp[4] = 0
let h[5] = 0.25
let l[5] = -0.25
let dp[5] = 1
let i = 0
while i < count
  let index = floor((50n*(i + 1) + 78.5n)/20p + 0.5)
  let high[i] = toph[index]
  let low[i] = topl[index]
  let high2[i] = toph2[index]
  let low2[i] = topl2[index]
  let i = i + 1
end

* expected pair: DN gives (H, M), DP gives (M, L), both inverted
let m = (h + l)/2
let xh = dp*m + (1 - dp)*h
let xl = dp*l + (1 - dp)*m
let alpha = -(mean(xh*high) + mean(xl*low))/(mean(xh*xh) + mean(xl*xl))
let error_high = 1000*(high + alpha*xh)
let error_low = 1000*(low + alpha*xl)
print h l dp high error_high low error_low
let error_dn = vecmax(abs((1 - dp)*error_high))
let error_dn = vecmax(abs((1 - dp)*error_low)) > error_dn ? vecmax(abs((1 - dp)*error_low)) : error_dn
let error_dp = vecmax(abs(dp*error_high))
let error_dp = vecmax(abs(dp*error_low)) > error_dp ? vecmax(abs(dp*error_low)) : error_dp

* repeat for the stiff-source copy
let alpha_stiff = -(mean(xh*high2) + mean(xl*low2))/(mean(xh*xh) + mean(xl*xl))
let error_high2 = 1000*(high2 + alpha_stiff*xh)
let error_low2 = 1000*(low2 + alpha_stiff*xl)
print high2 error_high2 low2 error_low2
let error_stiff = vecmax(abs(error_high2))
let error_stiff = vecmax(abs(error_low2)) > error_stiff ? vecmax(abs(error_low2)) : error_stiff

* parasitic on each top node, from the stiff alpha, two halves and the load
let two_halves = 2*v(CHALF)[0]
let parasitic = two_halves*(1/alpha_stiff - 1) - 20
echo "alpha = $&alpha"
echo "error_dn_mv = $&error_dn"
echo "error_dp_mv = $&error_dp"
echo "alpha_stiff = $&alpha_stiff"
echo "error_stiff_mv = $&error_stiff"
echo "top_parasitic_ff = $&parasitic"
.endc
.end
