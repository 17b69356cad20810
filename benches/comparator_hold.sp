* Comparator: a decision forced at the deadline must hold until the next strobe

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* three decisions 50 ns apart; the strobe rises at 6, 56 and 106 ns and falls 22 ns later
vstb stb_source 0 pulse(0 {vdd} 6n 0.2n 0.2n 22n 50n)
rstb stb_source STB 50

* deadlines 0.3 ns after the first two strobes, before a 1 mV input resolves, so that DN is
* forced while the latch goes on to resolve high; at 5 ns after the third, after it resolved
vdl dl_source 0 pwl(0 0 6.3n 0 6.5n {vdd} 28n {vdd} 28.2n 0 56.3n 0 56.5n {vdd} 78n {vdd} 78.2n 0
+ 111n 0 111.2n {vdd} 128n {vdd} 128.2n 0)
rdl dl_source DL 50

* +1 mV (INP above INN) around the common mode that the interpolator gives at tt
vinp INP 0 1.0805
vinn INN 0 1.0795

xcomparator INP INN STB DL DP DN Q QB VDD VSS comparator
.nodeset v(Q)=0 v(QB)={vdd}

* select inputs and logic, as in the comparator bench
cdp DP 0 20f
cdn DN 0 20f
cq Q 0 5f
cqb QB 0 5f

.control
set num_threads=1
save VDD DP DN Q xcomparator.latch_n
tran 0.02n 150n

let mid = v(VDD)[1]/2

* forced decisions: DP must stay low from the deadline to the next strobe, and Q low
let dp1 = -1
let dp2 = -1
let q1 = -1
let q2 = -1
meas tran dp1 max v(DP) from=6.5n to=56n
meas tran dp2 max v(DP) from=56.5n to=106n
meas tran q1 find v(Q) at=55n
meas tran q2 find v(Q) at=105n

* the latch must have resolved high before the strobe fell, or the case is not the one meant
let ln1 = -1
meas tran ln1 find v(xcomparator.latch_n) at=27.9n

* the third decision, its deadline late, must give DP and Q high
let q3 = -1
meas tran q3 find v(Q) at=130n

let flips = (dp1 gt mid) + (dp2 gt mid) + (q1 gt mid) + (q2 gt mid)
let errors = (q3 lt mid) + (ln1 gt mid) + (dp1 lt -0.5) + (dp2 lt -0.5) + (q1 lt -0.5) + (q2 lt -0.5)
let errors = errors + (q3 lt -0.5) + (ln1 lt -0.5)
echo "forced DP peaks: $&dp1 and $&dp2 V"
* no figure, so a failing row, when the case was not reached or a measure is missing
if errors eq 0
  echo "forced_flips = $&flips"
else
  echo "hold bench: $&errors checks of the case failed (latch not resolved high, third decision not high, or a missing measure)"
end
.endc
.end
