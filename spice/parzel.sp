* PARZEL top cell

.include stage_conv.sp
.include stage_trim.sp
.include stage_dual_trim.sp
.include stage_dual_trim5.sp
.include stage_dual_small.sp
.include stage_last.sp

* D[7:0] and the trim buses appear bit by bit, as D0 to D7 and TRIM_G1_0 to TRIM_G1_4
.subckt parzel VDD VSS VINP VINN VREFP VREFN IBIAS CLK RST_N
+ TRIM_OS1_0 TRIM_OS1_1 TRIM_OS1_2 TRIM_OS1_3 TRIM_OS1_4
+ TRIM_G1_0 TRIM_G1_1 TRIM_G1_2 TRIM_G1_3 TRIM_G1_4
+ TRIM_OSH2_0 TRIM_OSH2_1 TRIM_OSH2_2 TRIM_OSH2_3 TRIM_OSH2_4
+ TRIM_OSL2_0 TRIM_OSL2_1 TRIM_OSL2_2 TRIM_OSL2_3 TRIM_OSL2_4
+ TRIM_G2_0 TRIM_G2_1 TRIM_G2_2 TRIM_G2_3 TRIM_G2_4
+ TRIM_OSH3_0 TRIM_OSH3_1 TRIM_OSH3_2 TRIM_OSH3_3 TRIM_OSH3_4
+ TRIM_OSL3_0 TRIM_OSL3_1 TRIM_OSL3_2 TRIM_OSL3_3 TRIM_OSL3_4
+ TRIM_OSH4_0 TRIM_OSH4_1 TRIM_OSH4_2 TRIM_OSH4_3 TRIM_OSH4_4
+ TRIM_OSL4_0 TRIM_OSL4_1 TRIM_OSL4_2 TRIM_OSL4_3 TRIM_OSL4_4
+ TRIM_OSH5_0 TRIM_OSH5_1 TRIM_OSH5_2 TRIM_OSH5_3
+ TRIM_OSL5_0 TRIM_OSL5_1 TRIM_OSL5_2 TRIM_OSL5_3
+ D0 D1 D2 D3 D4 D5 D6 D7

* Bias, references and clocks
xbias IBIAS vbn vbc vtop VDD VSS bias
xladder VREFP VREFN vcm vtl vth VDD VSS ladder
xclock CLK RST_N ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ft ftb fte fteb fh fhb fstb fdl
+ stba dla stbb dlb ph1l ph1lb ph2l ph2lb VDD VSS clockgen

* Stage 1
xs1 VINP VINN VREFP VREFN vcm vtop vbn vbc vtl vth ph1 ph1b ph1e ph1eb ph2 ph2b
+ ft ftb fte fteb fh fhb fstb fdl
+ TRIM_OS1_0 TRIM_OS1_1 TRIM_OS1_2 TRIM_OS1_3 TRIM_OS1_4 TRIM_G1_0 TRIM_G1_1 TRIM_G1_2 TRIM_G1_3 TRIM_G1_4
+ h1p h1n l1p l1n high low VDD VSS stage_conv

* Stage 2
xs2 h1p h1n l1p l1n vcm vtop vbn vbc vtl vth ph1 ph1b ph2 ph2b ph2e ph2eb ph2l ph2lb stbb dlb
+ TRIM_OSH2_0 TRIM_OSH2_1 TRIM_OSH2_2 TRIM_OSH2_3 TRIM_OSH2_4 TRIM_OSL2_0 TRIM_OSL2_1 TRIM_OSL2_2 TRIM_OSL2_3 TRIM_OSL2_4
+ TRIM_G2_0 TRIM_G2_1 TRIM_G2_2 TRIM_G2_3 TRIM_G2_4
+ h2p h2n l2p l2n dec2 VDD VSS stage_trim

* Stages 3 and 4
xs3 h2p h2n l2p l2n vcm vtop vbn vbc vtl vth ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b stba dla
+ TRIM_OSH3_0 TRIM_OSH3_1 TRIM_OSH3_2 TRIM_OSH3_3 TRIM_OSH3_4 TRIM_OSL3_0 TRIM_OSL3_1 TRIM_OSL3_2 TRIM_OSL3_3 TRIM_OSL3_4
+ h3p h3n l3p l3n dec3 VDD VSS stage_dual_trim
xs4 h3p h3n l3p l3n vcm vtop vbn vbc vtl vth ph2 ph2b ph2e ph2eb ph2l ph2lb ph1 ph1b stbb dlb
+ TRIM_OSH4_0 TRIM_OSH4_1 TRIM_OSH4_2 TRIM_OSH4_3 TRIM_OSH4_4 TRIM_OSL4_0 TRIM_OSL4_1 TRIM_OSL4_2 TRIM_OSL4_3 TRIM_OSL4_4
+ h4p h4n l4p l4n dec4 VDD VSS stage_dual_trim

* Stage 5
xs5 h4p h4n l4p l4n vcm vtop vbn vbc VREFN VREFP ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b stba dla
+ TRIM_OSH5_0 TRIM_OSH5_1 TRIM_OSH5_2 TRIM_OSH5_3 TRIM_OSL5_0 TRIM_OSL5_1 TRIM_OSL5_2 TRIM_OSL5_3
+ h5p h5n l5p l5n dec5 VDD VSS stage_dual_trim5

* Stages 6 and 7
xs6 h5p h5n l5p l5n vcm vtop vbn vbc ph2 ph2b ph2e ph2eb ph2l ph2lb ph1 ph1b stbb dlb h6p h6n l6p l6n dec6 VDD VSS stage_dual_small
xs7 h6p h6n l6p l6n vcm vtop vbn vbc ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b stba dla h7p h7n l7p l7n dec7 VDD VSS stage_dual_small

* Stage 8
xs8 h7p h7n l7p l7n vcm vtop ph2 ph2b ph1 ph1b stbb dlb dec8 VDD VSS stage_last

* Alignment and correction logic, co-simulated in Icarus from the latched decisions
* d_cosim takes its vectors most significant bit first.
abits [dec8 dec7 dec6 dec5 dec4 dec3 dec2 low high RST_N CLK] [l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_low l_high l_rst l_clk] to_logic
alogic [l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_low l_high l_rst l_clk] [l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0] align_logic
acode [l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7] [D0 D1 D2 D3 D4 D5 D6 D7] to_pins
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/align_correct_cosim"]
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends parzel
