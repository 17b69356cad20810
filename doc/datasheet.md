# PARZEL datasheet

PARZEL is an 8-bit, 20 MS/s pipelined ADC hard macro in SKY130 at 1.8 V. It uses Mangelsdorf's dual-residue technique: every stage passes on a high residue that stays positive and a low residue that stays negative, and the code is the position of their zero-crossing (Modeling and Design of a Dual-Residue Pipelined ADC in 130nm CMOS, section 2.2). The interstage gain therefore needs no accuracy, and only the two residue amplifiers of a stage must match. The amplifiers of the first five stages are trimmed once at 27 C and 1.8 V.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| VINP, VINN | input | differential input, 1.0 V peak to peak around 0.9 V |
| VREFP, VREFN | input | 1.15 V and 0.65 V references |
| IBIAS | input | 20 uA, sourced into the pin |
| CLK | input | 20 MHz, 50 % duty cycle |
| RST_N | input | active-low reset of the alignment logic and of every strobe |
| TRIM_OS1[4:0] | input | stage-1 offset trim of the offset difference, two's complement, -16 to +15 steps of about 0.55 mV at the amplifier input |
| TRIM_G1[4:0] | input | stage-1 gain trim, 0 to 31, 16 is mid; the gain of H falls by about 0.2 % a code |
| TRIM_OSH2[4:0], TRIM_OSL2[4:0] | input | stage-2 offset trims of the H and L amplifiers, two's complement, steps of about 1.02 mV at the amplifier input |
| TRIM_G2[4:0] | input | stage-2 gain trim, as TRIM_G1 |
| TRIM_OSH3[4:0], TRIM_OSL3[4:0] | input | stage-3 offset trims of the H and L amplifiers, two's complement, steps of about 1.2 mV at the amplifier input |
| TRIM_OSH4[4:0], TRIM_OSL4[4:0] | input | stage-4 offset trims, as stage 3 |
| TRIM_OSH5[3:0], TRIM_OSL5[3:0] | input | stage-5 offset trims of the H and L amplifiers, two's complement, -8 to +7 steps of about 2.4 mV at the amplifier input |
| D[7:0] | output | output code |

In the SPICE views a bus appears bit by bit, as D0 to D7 or TRIM_G1_0 to TRIM_G1_4. The trim steps are those printed at tt on the schematic by the trim benches (`make trim-offset`, `make pair-gain-trim`; trims note).

## Conversion

The code of the input that stage 1 samples when PH1E falls (4.3 ns after a falling CLK edge at tt on the schematic, `make sweep-clockgen`) appears on D[7:0] after the fifth rising CLK edge that follows, and holds for one period. D = 64 k + d2 * 64 + d3 * 32 + ... + d8, where k = 0, 1, 2 is the stage-1 flash result and dj are the later decisions, so the code never leaves 0 to 255. An input of (c + 0.5) LSB - 0.5 V gives the code c in an ideal converter.

After power-up the codes are wrong until the bias, VTOP and the ladder have settled, which takes microseconds; discard them.

The phases, strobes and deadlines inside the macro are listed in the block table of [Blocks, ports and timing](blocks.md).

## Trim

The trim codes are found once, at 27 C and 1.8 V, at each process corner, and then held for the corner's whole supply and temperature range. The offset trims set each amplifier's zero-crossing onto its stage's comparator threshold (stages 2 to 4) and the stage-1 zero-crossings 0.5 V apart; the gain trims match H to L in stages 1 and 2.

In production you trim through the pins alone. The procedure in parzel (`parzel.production.procedure`) applies DC levels to VINP and VINN, finds by bisection the transition levels of the codes around every boundary that a trimmed amplifier sets, and turns them into one figure for each trim: the step of the code at the flash thresholds (codes 96 and 160) for TRIM_OS1, the difference of the mean code widths on either side of code 128 for TRIM_G1, the start of the codes above and the end of the codes below each stage boundary for the offset trims of stages 2 to 5 (seven codes a side in stage 5, whose boundaries are 16 codes apart) (H shows on the side where the stage decides 1, L on the other), and the difference of the mean code widths of the two halves of each stage-2 interval for TRIM_G2. Because the gain figures of stages 1 and 2 both show next to code 128, it probes how every figure moves with every trim and solves for all codes together, then corrects until no code moves. A trim whose correction falls outside its range ends the procedure with an error that names it.

The benches find the codes by reading the residues inside the macro instead: pair_trim searches stage 2 alone, and the ramp bench searches stages 1 to 4 on the whole converter of the die that it then measures, leaving stage 5 at mid code. The pin-level procedure has been run only against the behavioural transfer of its unit tests; a run against the transistors is not made yet.

## Performance

The figures and the runs that made them are in the results table of the [README](../README.md).
