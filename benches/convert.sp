PARZEL convert bench, 16 DC levels on the whole converter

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

* Input through 200 ohm with 1 ns edges: two warm-up samples at 0 V, then codes 8, 24, ... 248 at
* their centres. Each level starts 40 ns into a cycle, after both stage-1 sampling edges.
vinp_src inp_src 0 pwl(0 {vincm}
+ 90n {vincm+0.0000000} 91n {vincm-0.2333984}
+ 140n {vincm-0.2333984} 141n {vincm-0.2021484}
+ 190n {vincm-0.2021484} 191n {vincm-0.1708984}
+ 240n {vincm-0.1708984} 241n {vincm-0.1396484}
+ 290n {vincm-0.1396484} 291n {vincm-0.1083984}
+ 340n {vincm-0.1083984} 341n {vincm-0.0771484}
+ 390n {vincm-0.0771484} 391n {vincm-0.0458984}
+ 440n {vincm-0.0458984} 441n {vincm-0.0146484}
+ 490n {vincm-0.0146484} 491n {vincm+0.0166016}
+ 540n {vincm+0.0166016} 541n {vincm+0.0478516}
+ 590n {vincm+0.0478516} 591n {vincm+0.0791016}
+ 640n {vincm+0.0791016} 641n {vincm+0.1103516}
+ 690n {vincm+0.1103516} 691n {vincm+0.1416016}
+ 740n {vincm+0.1416016} 741n {vincm+0.1728516}
+ 790n {vincm+0.1728516} 791n {vincm+0.2041016}
+ 840n {vincm+0.2041016} 841n {vincm+0.2353516})
vinn_src inn_src 0 pwl(0 {vincm}
+ 90n {vincm+0.0000000} 91n {vincm+0.2333984}
+ 140n {vincm+0.2333984} 141n {vincm+0.2021484}
+ 190n {vincm+0.2021484} 191n {vincm+0.1708984}
+ 240n {vincm+0.1708984} 241n {vincm+0.1396484}
+ 290n {vincm+0.1396484} 291n {vincm+0.1083984}
+ 340n {vincm+0.1083984} 341n {vincm+0.0771484}
+ 390n {vincm+0.0771484} 391n {vincm+0.0458984}
+ 440n {vincm+0.0458984} 441n {vincm+0.0146484}
+ 490n {vincm+0.0146484} 491n {vincm-0.0166016}
+ 540n {vincm-0.0166016} 541n {vincm-0.0478516}
+ 590n {vincm-0.0478516} 591n {vincm-0.0791016}
+ 640n {vincm-0.0791016} 641n {vincm-0.1103516}
+ 690n {vincm-0.1103516} 691n {vincm-0.1416016}
+ 740n {vincm-0.1416016} 741n {vincm-0.1728516}
+ 790n {vincm-0.1728516} 791n {vincm-0.2041016}
+ 840n {vincm-0.2041016} 841n {vincm-0.2353516})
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
+ xdut.h1p xdut.h1n xdut.l1p xdut.l1n xdut.h2p xdut.h2n xdut.l2p xdut.l2n xdut.h3p xdut.h3n xdut.l3p xdut.l3n
+ xdut.h4p xdut.h4n xdut.l4p xdut.l4n xdut.h5p xdut.h5n xdut.l5p xdut.l5n xdut.h6p xdut.h6n xdut.l6p xdut.l6n
+ xdut.h7p xdut.h7n xdut.l7p xdut.l7n xdut.ph1e xdut.ph2e
tran 0.2n 1130n

* Span H - L at each stage input, at that stage's sampling edge, for the ninth level (sample 10)
let span2 = v(xdut.h1p) - v(xdut.h1n) - v(xdut.l1p) + v(xdut.l1n)
let span3 = v(xdut.h2p) - v(xdut.h2n) - v(xdut.l2p) + v(xdut.l2n)
let span4 = v(xdut.h3p) - v(xdut.h3n) - v(xdut.l3p) + v(xdut.l3n)
let span5 = v(xdut.h4p) - v(xdut.h4n) - v(xdut.l4p) + v(xdut.l4n)
let span6 = v(xdut.h5p) - v(xdut.h5n) - v(xdut.l5p) + v(xdut.l5n)
let span7 = v(xdut.h6p) - v(xdut.h6n) - v(xdut.l6p) + v(xdut.l6n)
let span8 = v(xdut.h7p) - v(xdut.h7n) - v(xdut.l7p) + v(xdut.l7n)
let half = v(vdd)[0] / 2
meas tran span2_v find span2 when v(xdut.ph2e)=$&half fall=1 td=530n
meas tran span3_v find span3 when v(xdut.ph1e)=$&half fall=1 td=560n
meas tran span4_v find span4 when v(xdut.ph2e)=$&half fall=1 td=580n
meas tran span5_v find span5 when v(xdut.ph1e)=$&half fall=1 td=610n
meas tran span6_v find span6 when v(xdut.ph2e)=$&half fall=1 td=630n
meas tran span7_v find span7 when v(xdut.ph1e)=$&half fall=1 td=660n
meas tran span8_v find span8 when v(xdut.ph2e)=$&half fall=1 td=680n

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
