# Trims

## Offset trim

offset_trim_s1, offset_trim_s2 and offset_trim_s34 are 5-bit MIM arrays on the amplifier-input top plates TOPP and TOPN. offset_trim_s5 is the 4-bit version for stage 5, described in section Stage 5. Every unit on TOPP has a twin on TOPN, and when HOLD rises the two bottoms move by the same amount in opposite directions. Each step therefore puts equal and opposite charge on the two plates and leaves their common mode where the hold network put it. The bottoms switch between three ladder levels, VTL, VCM and VTH, so the step is a ratio of VREFP - VREFN and of MIM capacitors and holds over supply and temperature.

The code B[4:0] is two's complement from -16 to +15, with B4 the sign. A positive code raises TOPP against TOPN, and the amplifier inverts it at its output.

| Port | Use |
|---|---|
| TOPP, TOPN | amplifier-input top plates |
| B0 to B4 | trim code, static, B4 the sign |
| VTL, VTH | ladder levels, VTH - VTL = 6/22 of VREFP - VREFN (136 mV with the bench references) |
| VCM | ladder midpoint, one end of the one-step swing |
| HOLDB | the complement of the stage's hold phase, which gates the rails. The units move when HOLD rises and return when it falls |
| HOLD | not used inside the cell, kept so that the port list matches the other hold-phase cells |
| VDD, VSS | supplies |

Each side carries nine units of one size:

| Unit | Capacitors | Swing | Steps | Acts when |
|---|---|---|---|---|
| 0 | 1 | VCM to VTH | 1 | B0 differs from B4 |
| X | 1 | VCM to VTH | 1 | B4 is set |
| 1 | 1 | VTL to VTH | 2 | B1 differs from B4 |
| 2 | 2 | VTL to VTH | 4 | B2 differs from B4 |
| 3 | 4 | VTL to VTH | 8 | B3 differs from B4 |

With B4 clear, an acting unit on TOPP rests on its low level and goes to VTH with HOLD, and its twin on TOPN does the reverse. With B4 set, rest and hold swap, so every acting unit moves down. The units of the clear bits then act together with unit X, and code -16 + m moves the plates by 16 - m steps downwards.

### Drive

Every bottom hangs on one of eight rails through a static switch, and only the rails move. A unit whose bit is set sits on its side's set rail, and a unit whose bit is clear on its clear rail. Unit X has no switch and sits on the clear half rail of its side. The set rails move only while B4 is clear and the clear rails only while B4 is set, so a bit that differs from B4 moves its unit and a bit equal to B4 leaves it on a rail that stays.

| Rail | Rest | Hold | Moves with | Carries |
|---|---|---|---|---|
| PHALF1 | VCM | VTH | POS | unit 0 on TOPP while B0 is set |
| PFULL1 | VTL | VTH | POS | units 1 to 3 on TOPP whose bit is set |
| PHALF0 | VTH | VCM | NEG | unit X on TOPP, and unit 0 while B0 is clear |
| PFULL0 | VTH | VTL | NEG | units 1 to 3 on TOPP whose bit is clear |
| NHALF1, NFULL1, NHALF0, NFULL0 | as the TOPP rail, levels swapped | | | the twins on TOPN |

POS is NOR(HOLDB, B4) and NEG is NOR(HOLDB, not B4), each with an inverter for its complement. A rail is two lvt pfets, one to its rest level gated by POS (or NEG) and one to its hold level gated by the complement. POS and NEG rise one gate delay before their complements fall, so at HOLD rising a rail leaves its rest level before it reaches its hold level. Each unit switch is an lvt pfet gated by its bit or by the bit's complement. Only the rail gates switch with the hold phase. HOLDB drives two gate inputs in each cell and HOLD none, where the earlier cells put one gate input on HOLD.

Every switch is an lvt pfet alone, L = 0.35 um (2 um wide, 4 um on the full rails, which carry up to seven units). The levels sit near 0.9 V. At ss_cold (1.62 V, -40 C) an lvt pfet of 2/0.35 passes them with 21, 12.5 and 8.7 kohm at VTL, VCM and VTH, where an lvt nfet of 1/0.15 has 73 kohm, 0.60 Mohm and 6.5 Mohm, so an nfet would add transistors and almost no conduction. These are one-off DC runs in ngspice with the kit's combined library (10 mV across the switch), not kept. The nfet is the better device only at high supply and low temperature (ss at 1.98 V, -40 C: 1.7 kohm against 33 kohm for the pfet at VTL), where the pfet-only rails are slowest.

| Cell | Lvt switches | Standard cells | Transistors |
|---|---|---|---|
| earlier cells (each of the three) | 40 (20 transmission gates) | 5 xor2_1, 10 nand2_1, 11 inv_1 (112 transistors) | 152 |
| present cells (each of the three) | 32 pfets (16 on the rails, 16 unit switches) | 7 inv_1, 2 nor2_1 (22 transistors) | 54 |

The converter holds eight cells, so its offset trims fall from 1,216 to 432 transistors. Each cell keeps its 10 MIM units (12 in offset_trim_s1, with the two fixed ones) and 2 wire capacitors. The capacitor lines of the netlists are identical to the earlier cells' apart from the bottom nets, so the units, their sizes and the total capacitance on TOPP and TOPN are unchanged.

### Sizing of the arrays

The one-step units swing half of VTH - VTL, from the midpoint VCM. This halves the smallest charge, so that the levels can be wide and the units few. The load that an array puts on a top plate is at least the charge it must deliver over the swing of its bottoms. At the former 50 mV between VTL and VTH, the range of stages 3 and 4 needs about 100 fF on each plate, which pulls alpha under 0.75. The ladder therefore places VTH and VTL three of its 22 units either side of VCM.

| Cell | Unit | Array on each top plate | Step at the amplifier input, tt | Range, tt |
|---|---|---|---|---|
| offset_trim_s1 | 1.16 um square (3.4 fF) | 31 fF, and 40 fF fixed to VSS | 0.545 mV | -8.7 to +8.2 mV |
| offset_trim_s2 | 1.22 um square (3.8 fF) | 34 fF | 1.021 mV | -16.3 to +15.3 mV |
| offset_trim_s34 | 1.35 um square (4.5 fF) | 41 fF | 1.21 mV | -19.4 to +18.2 mV |

Each cell also carries 3 fF of estimated wire on each top plate. The fixed 40 fF in offset_trim_s1 keeps the stage-1 trim at the 71 fF a side of the earlier cell, so that alpha1 and the stage-1 gain do not move. The stage-1 trim sits on L, and H carries an equal array at code 0.

The ranges are sized to three sigma of what each trim absorbs, at the amplifier input:

- Stage 1 absorbs the offset difference of pair_s1, about 2.7 mV sigma from the amplifiers' 1.56 and 2.25 mV in the 12-sample run of the residue-pair note, so 8.2 mV at three sigma. A step of exactly 0.5 mV reaches only +7.5 mV, so the step is 0.55 mV. Its residual of a quarter step is far inside the 1.2 mV offset-difference row.
- Stage 2 absorbs the own offset of each amplifier (2.56 mV sigma for L of pair_s2) and the comparator's 3 mV sigma at M, which appears at the amplifier input multiplied by alpha. That is 3.55 mV sigma, or 10.6 mV at three sigma, and 12.0 mV if the comparator acts as c/f_s with f_s = 0.8. The range must cover 12.5 mV at every corner, and ff_hot, where the small units lose most from the MIM edge, sets the unit. Section Stage-2 range gives the sizing.
- Stages 3 and 4 absorb the same quantities with pair_s34 (2.65 mV sigma), 10.7 mV at three sigma, 12 mV with f_s = 0.8, and up to 16 mV for the 6.6 mV sigma at M of design review T2. A step of 1.21 mV covers all three and stays under the stage-3 limit of 1.5 mV at ss_cold. Stage 4 uses the same cell, well inside its 2.5 mV.

Referred to the stage input, a step is the step at the amplifier input over alpha, 1.27 mV in stage 2 and 1.52 mV in stages 3 and 4 at tt.

### Benches

Each bench (benches/trim_offset_s1.sp, trim_offset_s2.sp and trim_offset_s34.sp) builds one stage's hold from its real network, sample_dac for stage 1 and sample_select for stages 2 to 4. Both trims and the real pair sit on the top plates, the pair at gain code 16 where it has a gain trim, and each output carries the next stage's load (three 200 fF halves, two 30 fF interpolator capacitors and 20 fF of wire). The inputs come through 200 ohm, the phases through 50 ohm with 0.2 ns edges, and VTL, VCM and VTH from the ladder, fed with VREFP and VREFN through 50 ohm. The trims take their own copy of the hold phase and its complement, with the same edges. The network tracks until 20.5 ns and then holds for 80 ns, long enough for the slowest pair to settle, and every figure is read at 100 ns.

Each bench runs codes -16, 0 and +15, once with the trimmed amplifier near zero and once near 0.23 V of output residue. In stages 2 to 4 the inputs are H = +X and L = -X, so M is zero. With DN the held pair is (H, M), so H is at the residue and L at zero, and DP gives the reverse. Both trims carry the same code, so each run measures both amplifiers. In stage 1 the flash code is k = 1, an input of 250 mV puts L at zero, and 30 mV puts it near -0.23 V. A seventh run repeats code 0 of the second half (DP, or 30 mV in stage 1) with the trims' own phase held at rest, and the kick figures compare the two.

| Figure | Meaning |
|---|---|
| step_mv | mean step at the amplifier input at zero residue, (code +15 - code -16) / 31 |
| shift_code_minus16_mv, shift_code_plus15_mv | top-plate shift at the end codes against code 0 |
| out_step_zero_*_mv, out_step_residue_*_mv | mean step at the amplifier output, counted downwards because the amplifier inverts, at zero and at the residue |
| step_ratio_* | residue step over zero step |
| residue_*_mv | output residue at code 0 |
| alpha_h, alpha_l (alpha1 in stage 1) | top-plate differential over the input differential at code 0, from the two runs, so every capacitance on the top plate counts, gates included |
| vth_minus_vtl_mv | VTH - VTL from the ladder |
| kick_code0_h_mv, kick_code0_l_mv | top-plate differential at code 0 with the trims switching, less the same with the trims at rest, the charge that the trims leave at HOLD over the top-plate capacitance |
| kick_code0_cm_h_mv, kick_code0_cm_l_mv | the same for the top-plate common mode |

### Results

Figures printed by `make trim-offset`, which then ran `signoff sim benches/trims.toml -j 2 trim_offset_s1 trim_offset_s2 trim_offset_s34 --corner CORNER` (it now runs trim_offset_s5 as well) at tt, ss_cold and ff_hot, schematic (transistors, estimated wire loads). The earlier columns come from the same command and benches with the earlier cells (152 transistors), run just before the change. Both sets of offset_trim_s2 rows were run with its 1.0 um units, before the resize of section Stage-2 range.

| Figure | tt, earlier | tt | ss_cold, earlier | ss_cold | ff_hot, earlier | ff_hot |
|---|---|---|---|---|---|---|
| offset_trim_s1 step_mv | 0.545 | 0.545 | 0.625 | 0.625 | 0.467 | 0.467 |
| offset_trim_s1 shift at -16 / +15 (mV) | -8.72 / +8.18 | -8.72 / +8.18 | -10.00 / +9.37 | -10.00 / +9.37 | -7.47 / +7.01 | -7.47 / +7.01 |
| offset_trim_s1 output step, zero / residue (mV) | 1.207 / 1.206 | 1.207 / 1.206 | 1.465 / 1.462 | 1.465 / 1.462 | 0.978 / 0.977 | 0.978 / 0.977 |
| offset_trim_s1 step_ratio | 0.999 | 0.999 | 0.998 | 0.998 | 0.998 | 0.998 |
| offset_trim_s1 residue_mv | -226.7 | -226.7 | -245.7 | -245.7 | -207.8 | -207.8 |
| alpha1 | 0.469 | 0.469 | 0.479 | 0.479 | 0.455 | 0.455 |
| offset_trim_s1 kick at code 0, H / L (nV) | 17.6 / -16.8 | 0.5 / 0.2 | 10.9 / -8.2 | 0.2 / -2.5 | 2.4 / -3.5 | 3.0 / -0.7 |
| offset_trim_s1 common-mode kick at code 0, H / L (uV) | -0.02 / -0.01 | -0.02 / -0.02 | 0.00 / 0.00 | 0.02 / 0.02 | 0.00 / 0.00 | -0.04 / -0.04 |
| offset_trim_s2 step_mv | 0.735 | 0.734 | 0.852 | 0.852 | 0.621 | 0.621 |
| offset_trim_s2 shift at -16 / +15 (mV) | -11.75 / +11.02 | -11.75 / +11.01 | -13.63 / +12.78 | -13.63 / +12.77 | -9.94 / +9.32 | -9.93 / +9.31 |
| offset_trim_s2 output step H, zero / residue (mV) | 1.933 / 1.925 | 1.932 / 1.924 | 2.413 / 2.407 | 2.413 / 2.407 | 1.534 / 1.526 | 1.533 / 1.526 |
| offset_trim_s2 output step L, zero / residue (mV) | 1.933 / 1.924 | 1.932 / 1.923 | 2.413 / 2.405 | 2.413 / 2.405 | 1.534 / 1.526 | 1.533 / 1.525 |
| offset_trim_s2 step_ratio H / L | 0.996 / 0.996 | 0.996 / 0.996 | 0.998 / 0.997 | 0.998 / 0.997 | 0.995 / 0.995 | 0.995 / 0.995 |
| offset_trim_s2 residue H / L (mV) | 230.8 / -230.7 | 230.8 / -230.7 | 250.5 / -250.3 | 250.5 / -250.3 | 213.7 / -213.6 | 213.7 / -213.6 |
| stage 2 alpha H / L | 0.820 / 0.820 | 0.820 / 0.820 | 0.826 / 0.826 | 0.826 / 0.826 | 0.810 / 0.810 | 0.810 / 0.810 |
| offset_trim_s2 kick at code 0, H / L (nV) | 0.0 / 5.8 | 0.7 / 14.2 | -0.2 / -1.0 | -2.0 / -0.6 | 0.0 / 5.7 | 1.6 / 28.3 |
| offset_trim_s2 common-mode kick at code 0, H / L (uV) | 0.14 / 0.14 | 5.57 / 5.24 | -0.01 / -0.01 | 0.69 / 0.73 | 0.59 / 0.53 | 10.92 / 10.88 |
| offset_trim_s34 step_mv | 1.211 | 1.210 | 1.351 | 1.351 | 1.070 | 1.070 |
| offset_trim_s34 shift at -16 / +15 (mV) | -19.37 / +18.16 | -19.36 / +18.15 | -21.62 / +20.26 | -21.62 / +20.25 | -17.12 / +16.05 | -17.11 / +16.04 |
| offset_trim_s34 output step H, zero / residue (mV) | 3.122 / 3.112 | 3.122 / 3.111 | 3.755 / 3.749 | 3.755 / 3.749 | 2.591 / 2.581 | 2.590 / 2.580 |
| offset_trim_s34 output step L, zero / residue (mV) | 3.122 / 3.111 | 3.121 / 3.110 | 3.754 / 3.746 | 3.754 / 3.746 | 2.591 / 2.580 | 2.590 / 2.579 |
| offset_trim_s34 step_ratio H / L | 0.997 / 0.996 | 0.996 / 0.996 | 0.999 / 0.998 | 0.999 / 0.998 | 0.996 / 0.996 | 0.996 / 0.996 |
| offset_trim_s34 residue H / L (mV) | 229.4 / -229.3 | 229.5 / -229.3 | 248.7 / -248.5 | 248.7 / -248.5 | 213.1 / -213.0 | 213.2 / -213.1 |
| stages 3 and 4 alpha H / L | 0.795 / 0.795 | 0.795 / 0.795 | 0.798 / 0.798 | 0.798 / 0.798 | 0.787 / 0.787 | 0.787 / 0.787 |
| offset_trim_s34 kick at code 0, H / L (nV) | 0.0 / 4.9 | 0.7 / 16.1 | -0.1 / -0.3 | -3.6 / -2.1 | 0.0 / 3.2 | 2.9 / 37.7 |
| offset_trim_s34 common-mode kick at code 0, H / L (uV) | 0.11 / 0.11 | 5.89 / 5.92 | -0.01 / -0.01 | 0.80 / 0.81 | 0.45 / 0.38 | 13.37 / 13.32 |
| vth_minus_vtl_mv | 135.4 | 135.4 | 135.5 | 135.5 | 135.3 | 135.3 |

Every step, shift, output step, ratio, residue and alpha of the present cells is within 0.07 % of the earlier cells' figure at every corner (the largest change is the +15 shift of stage 2 at ff_hot, 9.319 to 9.312 mV). The benches print only the mean step, so the step code by code was not compared. The step at the residue and near zero agree within 0.5 % at every corner, against the 10 % allowed. alpha stays at least 0.787 in stages 2 to 4, against 0.75. The steps stay under their limits at ss_cold (0.852 mV against 0.9 in stage 2, 1.351 mV against 1.5 in stage 3). The residue is set by a fixed input, so it follows the gain of the corner (0.21 to 0.25 V). The step moves by about 15 % between process corners, because the small units gain more from the MIM edge than the 200 fF halves and the gate capacitance of the pair does not follow the MIM corner. The codes are found at 27 C at each process corner, so the spread costs only range, and at ff_hot the ranges are 15 % narrower than at tt.

The differential kick at code 0 stays under 40 nV, under 0.01 % of the smallest step, in both designs. It is larger with the present cells at some corners (37.7 against 3.2 nV on L of stage 3 at ff_hot), and the common-mode kick grows from at most 0.6 uV to 13.4 uV in stages 2 to 4 (failures below). With the earlier cells `make trim-offset` took 27 min 31 s of wall time for the three corners and with the present cells 9 min 12 s, both on this machine while other jobs shared it, so the ratio is only indicative.

### Settling

The charge now passes through two switches in series, and the logic that gates the rails adds a gate delay, so the trim charge arrives later than with the earlier cells. One-off runs in ngspice with the kit's combined library and the schematic netlists (not kept) put offset_trim_s34 alone on the real ladder, with 460 fF from each top plate to VSS, and step HOLD with a 0.2 ns edge. The table gives the time after the edge at which the top-plate differential stays within 1 % and 0.1 % of its final shift, at codes -16 and +15.

| Corner | 1 %, earlier | 1 %, present | 0.1 %, earlier | 0.1 %, present |
|---|---|---|---|---|
| tt | 0.72 to 0.81 ns | 4.1 to 4.4 ns | 10.6 to 11.0 ns | 16.9 to 17.2 ns |
| ss_cold | 2.3 to 2.6 ns | 5.4 to 5.5 ns | 14.1 to 14.2 ns | 17.0 to 17.2 ns |
| ff_hot | 0.46 to 0.51 ns | 3.9 to 4.2 ns | 0.56 to 2.9 ns | 17.1 to 17.4 ns |

At ss_cold the gating adds about 0.8 ns, and the largest bottom (four units) is within 1 % of its swing about 4.8 ns after the edge. The 0.1 % tail comes from the ladder: every hold edge moves the charge of the units and of the rail junctions out of VTH and into VTL, the taps recover with the time constant of their decoupling, and the bottoms follow them. The kick is about 1.6 to 1.9 mV on VTH at ss_cold and ff_hot, against 1.3 mV with the earlier cells at ss_cold and a near cancellation at ff_hot. Wider switches did not help. Full rails and unit switches of 8 um gave 3 mV on VTH and slower settling. Both cells settle within 0.1 % before the next stage samples (21 ns after the hold edge at ss_cold). The comparator strobe at 8 to 10 ns sees M with the trim charge within about 1 %. This was not run in the clocked chain.

At code 0 the set rails still move at every hold edge with nothing on them, and the clear units rest at VTH on TOPP and at VTL or VCM on TOPN. The ladder kick from the rails therefore reaches the top plates differentially while the taps recover. In the same one-off setup at code 0, the top-plate differential peaks at 47 uV (tt), 33 uV (ss_cold) and 61 uV (ff_hot) against 32, 47 and 31 uV with the earlier cells, and is 1.2 to 1.3 uV 21 ns after the edge against under 0.01 uV. That is about 0.1 % of the step of offset_trim_s34.

### Stage-2 range

With 1.0 um units, offset_trim_s2 reached +11.0 mV at tt and +9.3 mV at ff_hot, short of the 12 mV that three sigma of its offsets needs with the comparator at its strobe (decision-errors note). The pins stay 5-bit, so the step had to grow. Every unit is now 1.22 um square (3.8 fF), and the array on each top plate grows from 24 to 34 fF. The unit is set by two corners. Code +15 must reach 12.5 mV at ff_hot, where the units lose most from the MIM edge, and the residual of one step at the stage input (step / sqrt(12), over alpha) must stay under the 0.46 mV allowed at boundary 2 at ss_cold, where the step is largest.

Figures printed by `make trim-offset` (trim_offset_s2, schematic). The residual is worked out by hand from the printed step and alpha. The 1.0 um columns are the present-cell columns of section Results.

| Figure | tt, 1.0 um | tt | ss_cold, 1.0 um | ss_cold | ff_hot, 1.0 um | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| step_mv | 0.734 | 1.021 | 0.852 | 1.154 | 0.621 | 0.890 | |
| shift at -16 / +15 (mV) | -11.75 / +11.01 | -16.34 / +15.32 | -13.63 / +12.77 | -18.47 / +17.30 | -9.93 / +9.31 | -14.24 / +13.35 | beyond -12.5 / +12.5 |
| output step H, zero / residue (mV) | 1.932 / 1.924 | 2.686 / 2.675 | 2.413 / 2.407 | 3.271 / 3.264 | 1.533 / 1.526 | 2.195 / 2.185 | |
| output step L, zero / residue (mV) | 1.932 / 1.923 | 2.686 / 2.675 | 2.413 / 2.405 | 3.270 / 3.261 | 1.533 / 1.525 | 2.195 / 2.185 | |
| step_ratio H / L | 0.996 / 0.996 | 0.996 / 0.996 | 0.998 / 0.997 | 0.998 / 0.997 | 0.995 / 0.995 | 0.995 / 0.995 | 0.9 to 1.1 |
| residue H / L (mV) | 230.8 / -230.7 | 226.1 / -226.0 | 250.5 / -250.3 | 245.2 / -245.1 | 213.7 / -213.6 | 209.6 / -209.5 | |
| alpha H / L | 0.820 / 0.820 | 0.804 / 0.804 | 0.826 / 0.826 | 0.809 / 0.809 | 0.810 / 0.810 | 0.795 / 0.795 | at least 0.75 |
| kick at code 0, H / L (nV) | 0.7 / 14.2 | 0.8 / 14.8 | -2.0 / -0.6 | -2.8 / -1.2 | 1.6 / 28.3 | 2.4 / 35.0 | |
| common-mode kick at code 0, H / L (uV) | 5.57 / 5.24 | 5.74 / 5.75 | 0.69 / 0.73 | 0.76 / 0.76 | 10.92 / 10.88 | 12.67 / 12.63 | |
| step at the stage input (mV) | 0.90 | 1.27 | 1.03 | 1.43 | 0.77 | 1.12 | |
| residual, step / sqrt(12) at the stage input (mV) | 0.26 | 0.37 | 0.30 | 0.41 | 0.22 | 0.32 | under 0.46 |

Every limit is met at the three corners. The range at ff_hot has 7 % of margin and the residual at ss_cold 10 %. alpha falls by 0.016 against the 1.0 um units and stays at least 0.795. The stage-2 search should start from a design step of 1.27 mV at the stage input (tt), where it used 0.90 mV.

The step at ss_cold is 1.154 mV at the amplifier input and 1.43 mV at the stage input, so it is above the 0.9 mV that the architecture expects for the stage-2 trims (section Blocks) wherever that figure applies. The step moves by a factor of 1.30 from ff_hot to ss_cold, so a range of 12.5 mV at ff_hot with 15 positive codes needs at least 0.83 mV there and about 1.08 mV at ss_cold. No unit size gives both that range and 0.9 mV with 5 bits.

The trim benches have no crossings in mk/crossings.mk, so no offset trim was run at the crossings.

### Stage 5

offset_trim_s5 gives each amplifier of stage 5 a 4-bit trim (pins TRIM_OSH5[3:0] and TRIM_OSL5[3:0]). The code B[3:0] is two's complement from -8 to +7, with B3 the sign, and the drive is that of the 5-bit cells with one bit fewer: four rails a side moved by POS and NEG, a static pfet pair for each unit, and the extra one-step unit X on the negative half rail. A positive code raises TOPP against TOPN.

Two things differ, both because the stage-5 top plates are small. Each carries about 145 fF (two 60 fF halves and the input of pair_s57), and without trims the hold gives alpha of only 0.777 at ff_hot and 0.803 at tt (a one-off copy of trim_offset_s5 without the trims, not kept), so the whole trim may add about 4.5 fF to a plate. Three sigma of the stage-5 offsets needs about 1 fC on each plate at ff_hot, which over the 136 mV from VTL to VTH would take at least 7.6 fF even with every unit swinging fully. The bottoms therefore swing between VREFN, VCM and VREFP (250 mV for a one-step unit, 500 mV for the others), and the step is a ratio of VREFP - VREFN directly. Over 250 mV even the smallest MIM unit would make a step of about 8 mV, so the units sit on a bridge node (XP, XN) behind one series capacitor on each plate, which passes 0.28 of their charge.

| Port | Use |
|---|---|
| TOPP, TOPN | amplifier-input top plates |
| B0 to B3 | trim code, static, B3 the sign |
| VREFN, VREFP | the ends of every swing |
| VCM | the other end of the one-step swing, and the level that the bridge nodes rest on while the stage tracks |
| HOLDB | the complement of the stage's hold phase. It gates the rails, and while it is high the bridge nodes are held on VCM |
| HOLD | not used inside the cell |
| VDD, VSS | supplies |

| Part, each side | Size | Use |
|---|---|---|
| CBP, CBN | 1.55 um square (5.8 fF) | bridge from the top plate to the bridge node |
| unit 0, unit X, unit 1 | 1.0 um square (2.6 fF), the smallest MIM | one step (VCM to VREFP), the extra negative step, two steps (VREFN to VREFP) |
| unit 2 | two 1.0 um units | four steps |
| MRP, MRN | lvt nfet, 0.42/0.15 um | hold the bridge node on VCM while HOLDB is high |
| rail and unit switches | lvt pfet, 2/0.35 um | as in the 5-bit cells. A rail carries at most three units, so no rail is 4 um |
| wire | 1 fF on each top plate and 1 fF on each bridge node | estimates |

The bridge node has no DC path in hold. MRP and MRN hold it on VCM while the stage tracks and open as HOLDB falls, a gate delay before POS or NEG moves a rail. The smallest device keeps the charge that they leave small, and it is alike on both sides. The 1 fF of wire on each top plate assumes that the bridge capacitor is placed on the route from the select array to the pair, which already carries 3 fF of estimated wire in sample_select_small. A longer route costs alpha at ff_hot, where 0.003 is left. The cell has 28 lvt pfets, 2 lvt nfets, 6 inv_1 and 2 nor2_1, 50 transistors against the 54 of offset_trim_s34, and 10 MIM capacitors.

spice/stage_dual_trim5.sp holds the stage (stage_dual_trim5). It is stage_dual_small with one offset_trim_s5 on each pair of top plates, driven by the stage's own HLD and HLDB, with VREFN and VREFP as two more ports after VBC and the eight trim bits before HP.

The bench benches/trim_offset_s5.sp is trim_offset_s34 with sample_select_small, pair_s57 and the stage-6 load (three 60 fF halves, two 30 fF interpolator capacitors and 20 fF of wire). It runs codes -8, 0 and +7, and its input X = 114 mV puts the held amplifier near 0.23 V of residue. It prints the figures of the other trim benches, with shift_code_minus8_mv and shift_code_plus7_mv for the end codes, steps over 15 codes, and vrefp_minus_vrefn_mv in place of the ladder figure.

Figures printed by `make trim-offset` (trim_offset_s5, schematic). The figures at the stage input are worked out by hand from the printed step, shifts and alpha.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| step_mv | 2.444 | 2.775 | 2.108 | |
| shift at -8 / +7 (mV) | -19.55 / +17.11 | -22.20 / +19.42 | -16.86 / +14.76 | |
| output step H, zero / residue (mV) | 6.396 / 6.373 | 7.746 / 7.717 | 5.225 / 5.200 | |
| output step L, zero / residue (mV) | 6.396 / 6.374 | 7.746 / 7.719 | 5.224 / 5.202 | |
| step_ratio H / L | 0.996 / 0.997 | 0.996 / 0.997 | 0.995 / 0.996 | 0.9 to 1.1 |
| residue H / L (mV) | 231.6 / -231.6 | 252.6 / -252.6 | 212.5 / -212.5 | |
| alpha H / L | 0.776 / 0.776 | 0.794 / 0.794 | 0.753 / 0.753 | at least 0.75 |
| vrefp_minus_vrefn_mv | 496.4 | 496.7 | 495.9 | |
| kick at code 0, H / L (mV) | -0.047 / 1.013 | 0.006 / 0.721 | -0.050 / 0.891 | |
| common-mode kick at code 0, H / L (mV) | -1.71 / -1.71 | -0.72 / -0.80 | -3.75 / -3.72 | |
| step at the stage input (mV) | 3.15 | 3.50 | 2.80 | |
| residual, step / sqrt(12) at the stage input (mV) | 0.91 | 1.01 | 0.81 | with the rest under 3.7 |
| range +7 at the stage input (mV) | 22.0 | 24.5 | 19.6 | |

At the amplifier input, three sigma of the worse side (L of pair_s57, 3.88 mV, with the comparator's 2.96 mV at M times alpha) is 13.5 mV with f_s = 1 and 14.5 mV with f_s = 0.8 at tt, and 14.3 mV at ff_hot with f_s = 0.8. Code +7 covers it at every corner (14.76 mV at ff_hot). At the stage input the range is at least 19.6 mV, beyond the 17.0 mV that is three times the untrimmed worse side of the decision-errors note. Code +7 reaches 17 mV at the amplifier input at tt and ss_cold, and not at ff_hot. The step at the residue and near zero agree within 0.5 %, and alpha is at least 0.753.

The kick figures of this bench are not a charge alone. With the trims held at rest the bridge nodes stay on VCM through the hold, so the whole bridge loads the top plates and alpha differs between the two runs. At zero residue (H) the differential kick is under 0.05 mV. At the residue (L) it is 0.7 to 1.0 mV, about 1 % of the 88 mV on the top plates, which is what the 1.6 fF between the bridge alone and the bridge in series with its units does to alpha. The common-mode kick of -0.7 to -3.8 mV is the channel charge of MRP and MRN when they open, passed to both plates alike through the bridges.

A one-off copy of trim_offset_s5 (not kept) ran codes 0, -8 and +7 with DP, so that H is at zero, and found the time after the middle of the hold edge from which the H top-plate differential stays within 1 % of the code's shift of its final value: 7.0 and 6.8 ns at tt, and 6.7 and 8.3 ns at ss_cold. That includes the settling of the hold network itself. The stage-6 comparator strobes 9.5 ns (tt) and 12.4 ns (ss_cold) into the same phase (clock generator notes), so the trim charge is within about 1 % at the strobe, with 2.5 to 4 ns to spare, while the pair behind it still has to carry the step to the stage-6 input. This was not run in the clocked chain, and the 0.1 % time was not measured.

With the four benches, `make trim-offset` took 13 min 37 s of wall time for the three corners, on this machine while other jobs shared it.

### Failures met

| What failed | Cause | Fix |
|---|---|---|
| alpha 0.733 in stage 2 at tt with the 4-bit cell on the top plates (one-off run of a copy of trim_offset_s2 with the earlier cell, not kept) | 85 fF a side of 10.6 fF units switched over 50 mV | levels 136 mV apart, one-step units on half the swing, 24 fF a side, alpha 0.82 |
| ranges of plus or minus 4 mV (stage 1) and 8 mV (stage 2) under three sigma (architecture, finding M5) | 4 bits | 5 bits, ranges sized above |
| 152 transistors a cell, about 40 % of the work in each Newton iteration of the whole-converter transient (architecture, section Budgets, and finding M7) | an XOR, a NAND and an inverter for every bottom, and two transmission gates on each | rails that move with the hold phase and static pfet switches chosen by the bits, 54 transistors |
| first rail design, 1 % settling in 5.6 ns at tt and 9.9 ns at ss_cold against 0.7 and 2.3 ns (58 transistors: four rails on HOLD and HOLDB, a static sign select behind them, then the unit switches; one-off run as in Settling) | three switches in series, and the rails' transmission-gate nfets carry almost nothing at ss_cold | sign moved into the gating of the rails (POS, NEG), two switches in series, 4.1 and 5.4 ns |
| common-mode kick at code 0 up to 13.4 uV in stages 2 to 4 (0.6 uV before), and a differential kick of up to 37.7 nV (17.6 nV before), both larger than with the earlier cells | the set rails move at every hold edge even at code 0, and their channel and junction charge kicks the ladder, while the clear units rest on different levels on TOPP and TOPN | not fixed. Full rails of 2 um halve the VTH kick and the peak at the top plates (one-off run at ff_hot: 30 uV), at the cost of slower settling, and transmission-gate rails would cancel part of the channel charge for 8 more transistors. Neither has been run in the benches |
| trim charge within 1 % only after 3.9 to 5.5 ns, against 0.5 to 2.6 ns with the earlier cells | the gate delay of the rail gating, two switches in series, and a larger ladder kick | not fixed. The charge is within 0.1 % before the next stage samples. Not run in the clocked chain |
| stage-2 range +11.0 mV at tt and +9.3 mV at ff_hot, against about 12 mV at three sigma with the comparator at its strobe (`make trim-offset`) | the smallest MIM unit, chosen to keep the step under 0.9 mV at ss_cold | 1.22 um units, +13.35 mV at ff_hot (section Stage-2 range) |
| stage-2 step 1.154 mV at ss_cold at the amplifier input (1.43 mV at the stage input), above the 0.9 mV that the architecture expects | a range of 12.5 mV at ff_hot needs at least 0.83 mV a step there, and the step grows by 1.30 from ff_hot to ss_cold | not fixed, open. The residual of one step meets boundary 2 at every corner (0.41 mV against 0.46) |
| stage 5 with the 5-bit scheme on VTL and VTH: about 13 fF on each top plate and alpha near 0.73 (hand estimate from the capacitances, not run) | 145 fF top plates, and a charge of about 1 fC over a 136 mV swing | bottoms on VREFN, VCM and VREFP behind a bridge capacitor |
| stage 5, first bridge of 7.6 fF with 2 fF of wire on each top plate: alpha 0.743 at ff_hot (`signoff sim benches/trims.toml trim_offset_s5 --corner ff_hot -j 1`; step 2.53 mV, +7 at 17.7 mV) | without trims the hold gives only 0.777 at ff_hot, so a plate can take about 4.5 fF | bridge of 5.8 fF and 1 fF of wire, with the bridge placed on the top-plate route. alpha 0.753, +7 at 14.8 mV |
| stage-5 range +14.8 mV at ff_hot at the amplifier input, against about 17 mV | alpha at ff_hot leaves no room for a larger bridge | not fixed. It covers three sigma at the amplifier input (14.3 mV with f_s = 0.8) and 17 mV at the stage input (19.6 mV). More range needs more hold capacitance in stage 5 |

## Gain trim

The gain trim is the trim section at the VDD end of every load in pair_s1 and pair_s2, described in the residue-pair note. G[4:0] is unsigned, code 16 is the middle, and the gain of H falls as the code rises, by about 0.2 % a code.

Figures printed by `signoff sim benches/pairs.toml pair_gain_trim_s1 pair_gain_trim_s2 --corner CORNER -j 2` (`make pair-gain-trim`), schematic, output reset in place with its gates off. The bench sets every code from 0 to 31 on H and takes the small-signal gain of H over that of L, which sits at code 16. A step is the change of that ratio between two adjacent codes, over the smaller of the two, and a step that does not lower the gain counts as non-monotonic. The switch share is the drop across each switch over the drop across its branch, with every switch on (code 31).

| Figure | pair_s1 tt | pair_s1 ss_cold | pair_s1 ff_hot | pair_s2 tt | pair_s2 ss_cold | pair_s2 ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| ratio at code 0 | 1.0377 | 1.0381 | 1.0369 | 1.0368 | 1.0367 | 1.0362 | |
| ratio at code 31 | 0.9685 | 0.9681 | 0.9691 | 0.9691 | 0.9691 | 0.9696 | |
| largest step (%) | 0.241 | 0.243 | 0.236 | 0.235 | 0.234 | 0.231 | at most 0.25 |
| smallest step (%) | 0.206 | 0.209 | 0.202 | 0.202 | 0.203 | 0.200 | |
| range above code 16, at code 0 (%) | 3.78 | 3.81 | 3.69 | 3.68 | 3.67 | 3.62 | at least 3 |
| range below code 16, at code 31 (%) | 3.15 | 3.19 | 3.09 | 3.09 | 3.09 | 3.04 | at least 3 |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| largest switch share (%) | 0.94 | 1.14 | 0.86 | 0.94 | 1.14 | 0.86 | at most 5 |
| section share of the load at code 16 (%) | 60.0 | 59.9 | 60.0 | 60.0 | 59.9 | 60.0 | |

Every limit is met at every corner. The narrowest margin is the range below code 16 in pair_s2 at ff_hot (3.04 %), where the output resistance of the input devices is lowest. The largest share is always the branch-0 switch, the narrowest device.

## Stage-2 trim bench

The pair_trim testbench (`python3 -m parzel pair-trim`, run by `make pair-trim`) trims one mismatch sample of stage 2 at 27 C and 1.8 V and then measures the same draw at the corner's own supply and temperature with the codes frozen. Stage 2 sits behind bias, ladder and clockgen and is driven as stage 1 drives it, gated by PH2 through 7 kohm (integration notes, section Ramp searches).

The first run, at the mid codes, fits both residues and takes the comparator threshold from a staircase of M. The three codes are then solved together from the design steps. The gain code brings the gain mismatch to zero, the H code brings H's zero onto the threshold, and the L code brings L's zero onto the zero that H is expected to reach. L aims at H and not at the threshold because the offset-difference row bounds their difference, and two zeros rounded onto the threshold one by one can end a whole step apart. One run at the solved codes confirms them. If a solve gives new codes, the search goes on with the step seen between its last two runs, stops when it solves for codes it has already run or after five runs, and keeps the run nearest its targets. The corner then gets two runs without the staircase, at the mid codes for the untrimmed figures and at the frozen codes. At tt the corner is the search condition, so the search's own runs at those codes are used.

| Run | Cycles | Simulated |
|---|---|---|
| first search run | warm-up, 8 fit points, 13 staircase points | 1.18 us |
| every other run | warm-up, 8 fit points | 0.53 us |

The design steps are kept in parzel/pair_trim.py (OFFSET_STEP, GAIN_STEP). They are 1.27 mV of M at the stage input for an offset code, from offset_trim_s2 with 1.22 um units at tt (section Stage-2 range), and -0.23 % of gain ratio for a gain code. A design step within a factor of three of the real one only costs runs, because every later solve uses the measured step.

| Figure | Meaning |
|---|---|
| search_threshold_mv | comparator threshold in M at 27 C and 1.8 V, from the staircase |
| search_gain_mismatch_raw, search_offset_diff_raw_mv | H/L gain - 1 and H's zero less L's, at the mid codes, 27 C and 1.8 V |
| search_gain_mismatch, search_offset_h_mv, search_offset_l_mv | the kept search run: gain mismatch, and each zero less the threshold |
| gain_code, offset_h_code, offset_l_code | the frozen codes |
| gain_mismatch_raw, offset_diff_raw_mv | at the corner, mid codes, signed |
| gain_h, gain_l | at the corner, frozen codes |
| gain_mismatch, offset_diff_mv | at the corner, frozen codes, magnitudes (rows gain_mismatch and offset_difference) |

### Cost and results

The figures below come from `signoff sim benches/converter.toml pair_trim --corner CORNER --samples 2 -j 2 --out build/signoff/pt_CORNER` at tt, ss_cold and ff_hot, schematic. The CPU time is ngspice's, which the bench prints after every run, on this machine while other simulations shared it.

| Figure | tt 1 | tt 2 | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|---|---|
| runs | 3 | 3 | 4 | 4 | 5 | 4 |
| simulated (us) | 2.24 | 2.24 | 2.77 | 2.77 | 3.30 | 2.77 |
| CPU (s) | 105 | 105 | 124 | 128 | 240 | 210 |
| codes (gain, H, L) | 16, 3, 4 | 15, -1, -3 | 16, 2, 3 | 15, -1, -3 | 16, 4, 4 | 15, -2, -4 |
| search_gain_mismatch (%) | -0.010 | +0.004 | -0.078 | +0.054 | -0.073 | -0.084 |
| search_offset_h_mv, search_offset_l_mv | -0.63, -0.05 | +0.59, +0.29 | +0.25, +0.88 | +0.22, -0.30 | -0.07, -0.59 | -0.32, -0.32 |
| gain_mismatch_raw (%) | -0.081 | -0.281 | -0.280 | -0.430 | -0.316 | -0.365 |
| offset_diff_raw_mv | +0.78 | -2.06 | -1.02 | -4.62 | +0.40 | -1.89 |
| gain_mismatch (%), at most 0.5 | 0.010 | 0.004 | 0.356 | 0.079 | 0.224 | 0.055 |
| offset_diff_mv, at most 1.2 | 0.57 | 0.31 | 2.40 | 1.89 | 0.41 | 0.02 |

A first search run takes 52 to 58 s at tt and ss_cold and 110 to 116 s at ff_hot, where the ff process runs at 27 C, and every other run 22 to 38 s. The worst case, five search runs and two corner runs, simulates 4.36 us, about 6 min at the ff_hot rate, so the bench has a limit of 15 min a sample.

Both ss_cold samples miss the offset-difference row (failures below). Their search runs were read back from the run tables of the same command with the bench's own fit. Between 27 C and 1.8 V and ss_cold, with the same draw, the untrimmed H-L difference moves from +0.80 to -1.02 mV (sample 1) and from -2.18 to -4.62 mV (sample 2). H's zero falls by 0.9 and 1.5 mV and L's rises by 0.9 and 1.0 mV, while an offset code moves either zero by 1.46 to 1.51 mV at both conditions. A zero taken from the line through its own two small points moves in the same way, so the fit does not cause it. Most of the move comes with the supply. A one-off session of the bench's code on sample 1 (ss models, mid codes, not kept) gives these untrimmed figures:

| Supply, temperature | H's zero (mV) | L's zero (mV) | H - L (mV) | gain mismatch (%) |
|---|---|---|---|---|
| 1.8 V, 27 C | -1.82 | -2.61 | +0.80 | -0.064 |
| 1.62 V, 27 C | -2.08 | -2.03 | -0.05 | -0.208 |
| 1.8 V, -40 C | -1.70 | -2.94 | +1.24 | +0.037 |
| 1.62 V, -40 C | -2.70 | -1.69 | -1.02 | -0.280 |

The supply step from 1.8 to 1.62 V moves H - L by -0.85 mV at 27 C and by -2.26 mV at -40 C, and the cold alone by +0.44 mV. Note that the drive's common mode follows the supply (VDD - 0.8 V, as stage 1's output), so the lower supply also lowers the input common mode of the select array. The two samples say nothing yet about the 10-sample rows, and that the stage-2 sample of this bench is not the die of the whole converter (integration notes, section Ramp searches).

The same bench ran once more at ss_cold on ten samples, `signoff sim benches/converter.toml pair_trim --corner ss_cold --samples 10 -j 2 --out build/signoff/pt_ss_cold_10` (schematic), while the machine was busier. It took 20 min 4 s of wall time and 37 min of CPU. Samples 1 and 2 repeat the figures above exactly, with 194 and 201 s of CPU against 124 and 128 s, so the CPU time of a run grows with the load of the machine.

| Sample | Runs | CPU (s) | gain_mismatch (%) | offset_diff_mv | H - L at mid codes, 27 C and 1.8 V, then ss_cold (mV) |
|---|---|---|---|---|---|
| 1 | 4 | 194 | 0.356 | 2.40 | +0.80, -1.02 |
| 2 | 4 | 201 | 0.079 | 1.89 | -2.18, -4.62 |
| 3 | 7 | 373 | 0.209 | 1.68 | +1.50, -0.05 |
| 4 | 5 | 307 | 0.246 | 2.58 | +0.05, -2.67 |
| 5 | 1, stopped | 71 | | | |
| 6 | 5 | 263 | 0.288 | 1.83 | +2.93, +1.15 |
| 7 | 7 | 330 | 0.542 | 2.01 | -1.83, -3.56 |
| 8 | 4 | 199 | 0.261 | 1.50 | -2.14, -4.59 |
| 9 | 1, stopped | 74 | | | |
| 10 | 5 | 210 | 0.133 | 3.39 | -1.97, -4.99 |

Every sample that finished misses the offset-difference row, and sample 7 also the gain-mismatch row. The untrimmed offset difference moves by -1.55 to -3.02 mV between the search condition and ss_cold, always the same way. Samples 5 and 9 stopped after their first run because the stage-2 decisions of the staircase at 27 C and 1.8 V did not rise with M. In sample 5 every decision from M = -9.8 to +5.7 mV was 1 and every one from +6.2 to +9.7 mV was 0, and the held configuration followed those decisions, while the fit points before the staircase (M of 9 and 27 mV of either sign) were decided correctly. In sample 3 the gain ratio moved by 0.085 % from gain code 18 to 19 and by 0.354 % from 19 to 20, so the search used its five runs.

The planted benches (design review R7) run the same code on nominal devices with offsets of 12 mV of opposite sign in series with the two amplifier inputs, `--plant 12 -12` (pair_trim_planted_high) and `--plant -12 12` (pair_trim_planted_low). The figures come from `signoff sim benches/converter.toml pair_trim_planted_high pair_trim_planted_low --corner ss_cold,ff_hot -j 1 --out build/signoff/pt_planted`, schematic, which took 17 min 43 s of wall time on one core.

| Figure | high, ss_cold | high, ff_hot | low, ss_cold | low, ff_hot |
|---|---|---|---|---|
| runs | 5 | 5 | 6 | 6 |
| CPU (s) | 216 | 270 | 271 | 300 |
| codes (gain, H, L) | 14, -11, 9 | 15, -15, 11 | 19, 10, -11 | 17, 14, -12 |
| search_offset_diff_raw_mv | +29.45 | +29.21 | -30.29 | -29.86 |
| search_gain_mismatch_raw (%) | -0.356 | -0.186 | +0.588 | +0.162 |
| search_gain_mismatch (%) | +0.100 | +0.032 | +0.146 | +0.061 |
| gain_mismatch_raw (%) | -0.948 | -0.116 | +1.305 | -0.052 |
| gain_mismatch (%), at most 0.5 | 0.565 | 0.195 | 0.781 | 0.136 |
| offset_diff_mv, at most 1.2 | 1.65 | 0.32 | 1.10 | 0.30 |

At ss_cold the gain mismatch at the frozen codes misses 0.5 % either way round, and the offset difference misses 1.2 mV with the high plant. The untrimmed gain mismatch at ss_cold is 2.7 (high) and 2.2 (low) times its value at 27 C and 1.8 V, so the drift grows with the plant, and the frozen gain code cannot follow it. At ff_hot every figure is met, and the high plant needs offset code -15 of the -16 available.

That table is of the earlier two-array select at reltol 1e-3. With the select on the array tops (sampling note) and pair_trim at reltol 3e-4, `signoff sim benches/converter.toml pair_trim_planted_high pair_trim_planted_low --corner ss_cold,ff_hot -j 2 --out build/signoff/pt_planted6` (circuits of commit 7943740, schematic) meets both rows in all four cases:

| Figure | high, ss_cold | high, ff_hot | low, ss_cold | low, ff_hot |
|---|---|---|---|---|
| search_threshold_mv | +1.13 | +1.12 | +1.13 | +1.12 |
| codes (gain, H, L) | 13, -9, 11 | 14, -12, 14 | 20, 11, -9 | 20, 14, -13 |
| search_gain_mismatch_raw (%) | -0.600 | -0.455 | +0.705 | +0.695 |
| gain_mismatch_raw (%) | -0.642 | -0.457 | +0.763 | +0.699 |
| gain_mismatch (%), at most 0.5 | 0.012 | 0.050 | 0.093 | 0.076 |
| offset_diff_mv, at most 1.2 | 0.11 | 0.11 | 0.77 | 0.28 |

The untrimmed gain mismatch now moves by at most 0.06 points between 27 C and 1.8 V and the corner, against 0.59 to 0.72 points before. At reltol 1e-3 the same nominal die showed comparator thresholds of -2.69 mV (ss models) and -6.71 mV (ff models) at 27 C and 1.8 V, against +1.12 and +1.11 mV at 3e-4, and the low plant at ff_hot then ran its L code to -16 and missed the offset row with 4.32 mV (`--out build/signoff/pt_planted3`).

### With the select on the array tops

The sign-off run of commit 7943740 (`.ci/run` in a fresh clone with an empty HOME, schematic) ran pair_trim on ten dies at each corner with the select on the array tops (sampling note) and the bench at reltol 3e-4. Every die meets both rows at every corner, and none stopped. The CPU is ngspice's for the whole sample, on eight cores shared by the sign-off run.

| tt sample | Search runs | CPU (s) | Codes (gain, H, L) | offset_diff_raw_mv at the corner | gain_mismatch (%) | offset_diff_mv |
|---|---|---|---|---|---|---|
| 1 | 2 | 271 | 17, 3, 2 | -1.43 | 0.100 | 0.18 |
| 2 | 2 | 258 | 17, -4, 0 | +5.31 | 0.004 | 0.08 |
| 3 | 2 | 263 | 16, -6, -7 | -0.98 | 0.084 | 0.33 |
| 4 | 2 | 252 | 18, 2, 0 | -2.47 | 0.027 | 0.17 |
| 5 | 3 | 338 | 23, 2, 1 | -1.31 | 0.004 | 0.02 |
| 6 | 3 | 388 | 14, 7, 7 | +0.29 | 0.065 | 0.20 |
| 7 | 3 | 356 | 19, -1, -1 | -0.42 | 0.112 | 0.41 |
| 8 | 2 | 316 | 15, 4, 1 | -3.24 | 0.177 | 0.60 |
| 9 | 3 | 380 | 17, 3, 3 | +0.08 | 0.047 | 0.06 |
| 10 | 4 | 445 | 18, 0, 1 | +1.05 | 0.010 | 0.26 |

| ss_cold sample | Search runs | CPU (s) | Codes (gain, H, L) | offset_diff_raw_mv at the corner | gain_mismatch (%) | offset_diff_mv |
|---|---|---|---|---|---|---|
| 1 | 4 | 457 | 17, 3, 2 | -1.79 | 0.127 | 0.34 |
| 2 | 5 | 558 | 16, -4, 0 | +5.88 | 0.285 | 0.20 |
| 3 | 5 | 514 | 15, -5, -6 | -1.63 | 0.015 | 0.24 |
| 4 | 5 | 568 | 18, 2, 1 | -2.21 | 0.078 | 0.69 |
| 5 | 6 | 710 | 23, 2, 1 | -1.55 | 0.305 | 0.04 |
| 6 | 5 | 586 | 13, 5, 5 | +0.56 | 0.238 | 0.45 |
| 7 | 6 | 692 | 19, 0, 0 | -0.91 | 0.118 | 0.92 |
| 8 | 6 | 671 | 15, 4, 2 | -3.58 | 0.054 | 0.68 |
| 9 | 4 | 500 | 16, 3, 3 | +0.67 | 0.114 | 0.65 |
| 10 | 4 | 481 | 18, 0, 1 | +1.75 | 0.038 | 0.25 |

| ff_hot sample | Search runs | CPU (s) | Codes (gain, H, L) | offset_diff_raw_mv at the corner | gain_mismatch (%) | offset_diff_mv |
|---|---|---|---|---|---|---|
| 1 | 7 | 687 | 18, 4, 3 | -1.41 | 0.119 | 0.27 |
| 2 | 5 | 575 | 17, -5, -1 | +4.64 | 0.069 | 0.04 |
| 3 | 5 | 545 | 16, -8, -9 | -0.70 | 0.149 | 0.46 |
| 4 | 5 | 529 | 18, 3, 0 | -3.09 | 0.004 | 0.39 |
| 5 | 6 | 597 | 22, 3, 2 | -1.54 | 0.049 | 0.41 |
| 6 | 5 | 525 | 14, 9, 9 | -0.37 | 0.089 | 0.35 |
| 7 | 5 | 502 | 19, -1, -1 | -0.43 | 0.019 | 0.42 |
| 8 | 5 | 509 | 16, 5, 2 | -3.33 | 0.088 | 0.09 |
| 9 | 5 | 458 | 17, 4, 4 | -0.76 | 0.042 | 0.76 |
| 10 | 5 | 461 | 19, 1, 1 | +0.24 | 0.010 | 0.22 |

The worst dies give 0.18 % and 0.60 mV at tt, 0.31 % and 0.92 mV at ss_cold and 0.15 % and 0.76 mV at ff_hot. Between the search condition and ss_cold the untrimmed offset difference moves by -0.61 to +0.29 mV on these dies, where it moved by -1.55 to -3.02 mV with the earlier select. A sample takes 4 to 12 minutes of CPU, 1.7 times what it took at reltol 1e-3.

### Failures

| What failed | Cause | Fix |
|---|---|---|
| The first run of a pair_trim sample took more than 20 min of CPU at tt, and two samples at ss_cold had not left their first run after 24 min (integration notes, failure table). | The node that sets the drive level, position, was held only by its PWL source and read only by the drive's B sources, so it had no conductance of its own. With KLU, every timepoint then took 16.6 Newton iterations (20138 over the first 103 ns at tt, sample 1, 98 s of CPU with the operating point). The operating point failed dynamic and true gmin stepping and converged by source stepping at tt, and at ss_cold (sample 1, at 27 C and 1.8 V) it also failed source stepping and fell back to ngspice's 10 us transient operating point. Without KLU, or with a resistor on the node, a 25 ns window took 3.8 and 3.9 iterations a timepoint against 12.3. These are one-off batch runs of the bench's deck in a scratch folder with the cells from before the resize of section Stage-2 range, not kept. | A 1 kohm resistor from position to ground in the deck (parzel/pair_trim.py). The same 103 ns took 4.0 iterations a timepoint (3264) and 5 s, and the operating point converged at once at tt and after dynamic gmin stepping at ss_cold. With the present cells, one run at the mid codes (warm-up and fit points, tt, sample 1) took 30 s of CPU with the resistor and 604 s without. Its zeros agree within 11 uV and its gains within 0.006 % (one-off session of the bench's code, not kept). |
| offset_difference at ss_cold, 1.50 to 3.39 mV on all eight samples that finished, against 1.2 mV (the ten-sample command of section Cost and results). | The select. The untrimmed offset difference moved by -1.55 to -3.02 mV between the search condition and ss_cold with the same draw, mostly with the supply (above). A die without mismatch showed the same move (-2.0 mV), all of it in the held tops, none in the amplifiers: the halves that the select switched onto H and L after the decision kicked both inputs and sampled differently from the halves that had tracked all phase (sampling note, section sample_select and sample_select_small). | Three arrays that track H, M and L for the whole phase, with the select moved to the array tops. The same die's zero-crossings then stay within 0.12 mV of each other from 27 C and 1.8 V to ss_cold. The ten-sample figures at the corners come from the sign-off run. |
| pair_trim at ss_cold, samples 5 and 9 of ten: the first run's staircase at 27 C and 1.8 V gave decisions that fell as M rose, and the bench stopped (same command). | The simulator. At reltol=1e-3 ngspice crosses the comparator's regeneration in two or three 0.2 ns steps, and a decision on a few mV follows the truncation error. A scratch copy of sample 5's first run at reltol=1e-4 rises once, with the threshold at +2.49 mV (decision-error note, section Failures). | pair_trim, select_memory and the chain bench set reltol=3e-4 in their own sessions, which gives the decisions and residues of 1e-5 at 1.7 times the iterations of 1e-3 (integration notes, section Timestep and decisions). |
| pair_trim_planted_high and pair_trim_planted_low at ss_cold, gain mismatch 0.565 % and 0.781 % against 0.5 %, and offset difference 1.65 mV against 1.2 mV with the high plant (the planted command above). | The select, as for the offset difference above: the untrimmed gain mismatch moved from -0.356 to -0.948 % (high) and from +0.588 to +1.305 % (low) between the search condition and ss_cold. | The select on the array tops, and pair_trim at reltol 3e-4. Every planted case then meets both rows (second planted table). |

## Crossings

Only the gain trim was run at the crossings, not the offset trims. The crossings are ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures come from the schematic with `make crossings-gain-trim`, which runs `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2 pair_gain_trim_s1 pair_gain_trim_s2` (`make crossings` runs the same with every other block).

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| pair_s1 ratio at code 0 | | 1.0391 | 1.0363 | 1.0389 | 1.0364 |
| pair_s1 ratio at code 31 | | 0.9675 | 0.9695 | 0.9676 | 0.9694 |
| pair_s1 largest step (%) | at most 0.25 | 0.2499 | 0.2315 | 0.2483 | 0.2329 |
| pair_s1 smallest step (%) | | 0.213 | 0.198 | 0.212 | 0.201 |
| pair_s1 range above code 16 (%) | at least 3 | 3.91 | 3.63 | 3.89 | 3.64 |
| pair_s1 range below code 16 (%) | at least 3 | 3.25 | 3.05 | 3.24 | 3.06 |
| pair_s1 non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| pair_s1 largest switch share (%) | at most 5 | 0.92 | 0.98 | 1.52 | 0.64 |
| pair_s2 ratio at code 0 | | 1.0384 | 1.0350 | 1.0382 | 1.0353 |
| pair_s2 ratio at code 31 | | 0.9680 | 0.9704 | 0.9681 | 0.9702 |
| pair_s2 largest step (%) | at most 0.25 | 0.2441 | 0.2234 | 0.2443 | 0.2251 |
| pair_s2 smallest step (%) | | 0.210 | 0.194 | 0.208 | 0.195 |
| pair_s2 range above code 16 (%) | at least 3 | 3.84 | 3.50 | 3.82 | 3.53 |
| pair_s2 range below code 16 (%) | at least 3 | 3.20 | 2.96 | 3.19 | 2.97 |
| pair_s2 non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| pair_s2 largest switch share (%) | at most 5 | 0.92 | 0.98 | 1.52 | 0.64 |

The section is 59.9 to 60.0 % of the load at code 16 in both pairs at every crossing. pair_s2 misses the range below code 16 at ff_hot_1v62 (2.956 %) and at ff_rchigh (2.975 %), and every other limit is met. The largest step of pair_s1 at ss_cold_1v98 (0.2499 %) meets its limit with no margin left.

The range is lost to the output resistance of the input devices, which lies in parallel with the load, as at ff_hot. It is lowest at 85 C, the drains have less room at 1.62 V, and with high R the load is a larger part of the total, so both hot crossings lose more than ff_hot. pair_s1 loses less because its inputs are 1 um long. The codes are searched at 27 C and 1.8 V, and there the ff process still has its range: `signoff sim benches/crossings.toml pair_gain_trim_s1 pair_gain_trim_s2 --corner ff_hot --at temp=27 --at vdd=1.8 -j 2` gives 3.088 % (pair_s1) and 3.035 % (pair_s2) below code 16. At the crossings the shortfall shows as a drift of the frozen ratio instead. At code 31, pair_s2 moves from 0.96965 at 27 C and 1.8 V to 0.97044 at ff_hot_1v62, by 0.08 %.

No small fix was found. The range and the largest step both scale with the unit branch. A unit 2 % larger, with the same load at code 16, would give pair_s2 3.01 % below code 16 at ff_hot_1v62 and a largest step of 0.249 % at ss_cold_1v98 (a hand estimate from these figures), which is too close to both limits to count as a fix. The ratio of range to largest step grows with the section's share of the load. By the same estimate a share of about 70 % instead of 60 % leaves about 1 % of margin on the range and 2 % on the step, with branches about a third longer. It has not been built, and both figures are open.

| What failed | Cause | Fix |
|---|---|---|
| pair_s2 range below code 16: 2.956 % at ff_hot_1v62 and 2.975 % at ff_rchigh, against at least 3 % | the output resistance of the input devices in parallel with the load, lowest at 85 C, with less drain room at 1.62 V and a larger load with high R | not fixed, open (above) |

## Open items

- The signal dependence of finding M6 (4.3 mV a step at 0.23 V of residue against 2.3 mV near zero) was not reproduced at block level. The same one-off copy of trim_offset_s2 with the earlier single-sided cell gave output steps of 2.485 and 2.500 mV (tt) and 2.858 and 2.880 mV (ss_cold) at the residue and near zero, within 1 %. Where the first cut's figure came from, for example from reading an unsettled pair at the sampling edge in the clocked chain, has not been found.
- At ff_hot the stage-1 range reaches only +7.0 mV, about 2.6 sigma. The ranges rest on the 12-sample mismatch run and the first cut's comparator figure, not on the clocked-chain mismatch runs that the architecture asks for.
- Whether the steps of the architecture (0.9, 1.5 and 2.5 mV) are limits, and whether they apply at the amplifier input or at the stage input, must be settled. The resized stage-2 step is above 0.9 mV at ss_cold at both (1.154 and 1.43 mV), and with 5 bits no step meets 0.9 mV at ss_cold and a range of 12.5 mV at ff_hot.
- Not run: the step code by code (only the mean over the 31 or 15 steps is measured), mismatch, the crossings, phases from clockgen, the kick of the trim bottoms on VCM, VTL and VTH in the whole converter, and the kick of offset_trim_s5 on VREFP, VREFN and VCM while stage 1 holds in the same phase.
- offset_trim_s5 and stage_dual_trim5 are not yet in the top cell, the whole-converter benches or the cell list of the signoff configuration, and offset_trim_s5 has no xschem symbol.
- The ladder now puts VTH and VTL 136 mV apart. The bias-and-ladder note and the vth_minus_vtl_mv figure of bias_op still describe the 50 mV ladder.
- The settling of the trimmed pairs depends on the gain code (residue-pair note).
