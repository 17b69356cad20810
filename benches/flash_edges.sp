PARZEL flash-edge bench, 18 DC levels within 6 mV of the two flash thresholds on the whole converter

.include ../spice/parzel.sp

* Supplies and references through their source impedance
vvdd vdd 0 {vdd}
vvss vss 0 0
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
ibias vdd ibias {ibias}

* Clock with 1 ns edges through 50 ohm, reset for the first cycle
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
rrst rst_src rst_n 50

* Input through 200 ohm with 1 ns edges: two warm-up samples at 0 V, then 18 levels next to the
* flash thresholds at -125 and +125 mV (the lower edges of codes 96 and 160), alternating between the
* two: 6, 3 and 1 mV outside, 0.4 mV either side, and 1, 2, 3 and 6 mV inside. Each level starts
* 40 ns into a cycle, after both stage-1 sampling edges.
.param e1=-0.1310 e2=+0.1310 e3=-0.1280 e4=+0.1280 e5=-0.1260 e6=+0.1260
.param e7=-0.1254 e8=+0.1254 e9=-0.1246 e10=+0.1246 e11=-0.1240 e12=+0.1240
.param e13=-0.1230 e14=+0.1230 e15=-0.1220 e16=+0.1220 e17=-0.1190 e18=+0.1190
vinp_src inp_src 0 pwl(0 {vincm}
+ 90n {vincm} 91n {vincm+e1/2}
+ 140n {vincm+e1/2} 141n {vincm+e2/2}
+ 190n {vincm+e2/2} 191n {vincm+e3/2}
+ 240n {vincm+e3/2} 241n {vincm+e4/2}
+ 290n {vincm+e4/2} 291n {vincm+e5/2}
+ 340n {vincm+e5/2} 341n {vincm+e6/2}
+ 390n {vincm+e6/2} 391n {vincm+e7/2}
+ 440n {vincm+e7/2} 441n {vincm+e8/2}
+ 490n {vincm+e8/2} 491n {vincm+e9/2}
+ 540n {vincm+e9/2} 541n {vincm+e10/2}
+ 590n {vincm+e10/2} 591n {vincm+e11/2}
+ 640n {vincm+e11/2} 641n {vincm+e12/2}
+ 690n {vincm+e12/2} 691n {vincm+e13/2}
+ 740n {vincm+e13/2} 741n {vincm+e14/2}
+ 790n {vincm+e14/2} 791n {vincm+e15/2}
+ 840n {vincm+e15/2} 841n {vincm+e16/2}
+ 890n {vincm+e16/2} 891n {vincm+e17/2}
+ 940n {vincm+e17/2} 941n {vincm+e18/2})
vinn_src inn_src 0 pwl(0 {vincm}
+ 90n {vincm} 91n {vincm-e1/2}
+ 140n {vincm-e1/2} 141n {vincm-e2/2}
+ 190n {vincm-e2/2} 191n {vincm-e3/2}
+ 240n {vincm-e3/2} 241n {vincm-e4/2}
+ 290n {vincm-e4/2} 291n {vincm-e5/2}
+ 340n {vincm-e5/2} 341n {vincm-e6/2}
+ 390n {vincm-e6/2} 391n {vincm-e7/2}
+ 440n {vincm-e7/2} 441n {vincm-e8/2}
+ 490n {vincm-e8/2} 491n {vincm-e9/2}
+ 540n {vincm-e9/2} 541n {vincm-e10/2}
+ 590n {vincm-e10/2} 591n {vincm-e11/2}
+ 640n {vincm-e11/2} 641n {vincm-e12/2}
+ 690n {vincm-e12/2} 691n {vincm-e13/2}
+ 740n {vincm-e13/2} 741n {vincm-e14/2}
+ 790n {vincm-e14/2} 791n {vincm-e15/2}
+ 840n {vincm-e15/2} 841n {vincm-e16/2}
+ 890n {vincm-e16/2} 891n {vincm-e17/2}
+ 940n {vincm-e17/2} 941n {vincm-e18/2})
rinp inp_src vinp 200
rinn inn_src vinn 200

* Trims at mid code: offsets 0, gains 16
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

xdut vdd vss vinp vinn vrefp vrefn ibias clk rst_n
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_high
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low
+ d0 d1 d2 d3 d4 d5 d6 d7 parzel

* Start every comparator latch at Q = 0, since the operating point may leave it metastable
.nodeset v(xdut.high)=0 v(xdut.xs1.high_b)={vdd} v(xdut.low)=0 v(xdut.xs1.low_b)={vdd}
.nodeset v(xdut.dec2)=0 v(xdut.xs2.d_b)={vdd}
.nodeset v(xdut.dec3)=0 v(xdut.xs3.d_b)={vdd}
.nodeset v(xdut.dec4)=0 v(xdut.xs4.d_b)={vdd}
.nodeset v(xdut.dec5)=0 v(xdut.xs5.d_b)={vdd}
.nodeset v(xdut.dec6)=0 v(xdut.xs6.d_b)={vdd}
.nodeset v(xdut.dec7)=0 v(xdut.xs7.d_b)={vdd}
.nodeset v(xdut.dec8)=0 v(xdut.xs8.d_b)={vdd}

* Decisions at reltol 3e-4, as the decision benches (DECISION_RELTOL in parzel/stages.py): at the
* configuration's 1e-3 ngspice crosses a comparator's regeneration in 0.2 ns steps, and a stage-2
* decision on -12 mV at ff_hot went the wrong way (decision-error note)
.option reltol=3e-4

.control
set num_threads=1
save vinp vinn d0 d1 d2 d3 d4 d5 d6 d7 vdd vrefp_src vrefn_src vvdd#branch vvrefp#branch vvrefn#branch
tran 0.2n 1230n

* Table for the code and power figures
let inp = v(vinp)
let inn = v(vinn)
let v_vdd = v(vdd)
let i_vdd = -i(vvdd)
let v_vrefp = v(vrefp_src)
let i_vrefp = -i(vvrefp)
let v_vrefn = v(vrefn_src)
let i_vrefn = -i(vvrefn)
set wr_singlescale
set wr_vecnames
rusage all
wrdata convert.txt inp inn d0 d1 d2 d3 d4 d5 d6 d7 v_vdd i_vdd v_vrefp i_vrefp v_vrefn i_vrefn
.endc
.end
