# Residue pair

Each residue pair holds two identical NMOS differential amplifiers, H and L. Every amplifier has split-source degeneration: two cascoded tails, one at each source, and a res_high_po resistor between the sources, so the quiescent current does not flow through the degeneration. The loads are res_high_po from VDD. Every amplifier inverts, because OUTHP is taken from the drain side of the INHP device.

The input common mode is VTOP from the bias cell. The replica there copies the input devices' current density (48 squares at 110 uA), so all pairs except stage 1 sit with their sources near the same voltage.

## Sizes

| Cell | Input device | Current a branch | Load to the output | Degeneration | Tail (bottom, cascode) |
|---|---|---|---|---|---|
| pair_s1 | 48/1, nf 6 | 110 uA | 7.21 kohm at code 16 | 1p41, L 17.6 (4.3 kohm) | 88/2 nf 11, 44/0.5 nf 11 |
| pair_s2 | 24/0.5, nf 4 | 110 uA | 7.21 kohm at code 16 | 1p41, L 13.65 (3.4 kohm) | 88/2 nf 11, 44/0.5 nf 11 |
| pair_s34 | 24/0.5, nf 4 | 110 uA | 7.45 kohm (2p85, L 64.08) | 1p41, L 14.77 (3.7 kohm) | 88/2 nf 11, 44/0.5 nf 11 |
| pair_s57 | 11/0.5, nf 2 | 50 uA | 16.4 kohm (1p41, L 69.95) | 1p41, L 33.4 (8.0 kohm) | 40/2 nf 5, 20/0.5 nf 5 |

Iq times the whole load is 0.82 V at tt in pair_s34 and pair_s57, and 0.79 V in pair_s1 and pair_s2 at code 16, whose first cut had 0.82 V across its whole tap string (gain-trim benches, schematic). This is slightly above the 0.8 V of the architecture (section Levels). Compression at full residue goes roughly as the gain over the cube of Iq*RL, and ff_hot, where res_high_po is 12 % low, needs the extra drop. The tails are multiples of the bias unit (10 uA: bottom 8/2, cascode 4/0.5).

Stage 1 uses longer input devices for matching (48/1). Their Vgs is about 30 mV below the replica's, so the stage-1 sources sit that much higher than the others.

## Gain trim

In pair_s1 and pair_s2 each load is a fixed resistor from the output to an inner node T, in series with a trim section from T to VDD. The section is a base resistor in parallel with five binary-weighted branches. Each branch is one res_high_po_0p35 with a pfet_01v8 switch at its VDD end, and the switch is on when its gate is at VSS. Five standard-cell inverters turn G[4:0] into the gates of the H sections, so every bit that is set closes its branch. The conductance of the section rises by one unit a code, and the load and the gain fall as the code rises. This is the opposite sense to the first cut's tap selector, so a trim search must use a negative gain step per code. Code 16, with branch 4 alone closed, is mid scale. The L amplifier carries identical sections with their gates tied for code 16.

| Part | Devices | Resistance with its switch at tt |
|---|---|---|
| Fixed part, output to T | res_high_po_2p85, L 24.03 | 2.88 kohm |
| Base, T to VDD | res_high_po_2p85, L 39.11 | 4.60 kohm |
| Branch 4, 16 units | res_high_po_0p35 L 70.25, pfet 6.72/0.15 | 71.5 kohm |
| Branch 3, 8 units | res_high_po_0p35 L 141.41, pfet 3.36/0.15 | 143 kohm |
| Branch 2, 4 units | res_high_po_0p35 L 283.73, pfet 1.68/0.15 | 286 kohm |
| Branch 1, 2 units | res_high_po_0p35 L 568.14, pfet 0.84/0.15 | 572 kohm |
| Branch 0, 1 unit | res_high_po_0p35 L 1136.5, pfet 0.42/0.15 | 1.14 Mohm |

The load at code 16 is 7.21 kohm, as in the first cut, so the gain, the current swing and the compression stay where they were. Iq times the load is 0.79 V at tt. The first cut's drain sat another 0.25 kohm down its tap string, so the input devices now have about 27 mV more drain voltage.

The section is 60 % of the load at code 16. Its conductance is G0 + n Gu at code n, so the load is Rf + 1/(G0 + n Gu) and the largest step is the one from code 0 to code 1, where the section is highest. If the gain were exactly proportional to the load, a range of 3.0 % below code 16 with steps of at most 0.25 % would need a section of at least 40 % of the load, and 45 % would leave a little margin, as the design review found. The pair's own output resistance takes up to 4 % off the range (ff_hot), however, so the section was sized by hand for 3.22 % below code 16. At that range a 45 % section gives steps of 0.263 %, and 60 % gives 0.247 %. A larger share would add margin, but the branches grow as the square of the share.

Each branch length allows for the kit's head resistance (about 346 ohm um over the width, without temperature coefficient) and for its switch at tt. Every switch has L 0.15 and a width in proportion to its branch's conductance, so each is the same share of its branch (0.7 to 1.1 % over the corners), and a change of on-resistance scales the whole trim instead of one bit.

No switch and no trim node touches the output, which sees only the fixed resistor, the output reset and the next stage. Node T carries the base and the near ends of the branches, an estimated 50 fF behind 1.7 kohm, which settles in under 0.1 ns.

Note that an open branch is not quite open in a transient. Its far end floats on the resistor's own capacitance, about 20 fF on branch 0, so an open branch 0 settles with a time constant of about 23 ns. It still carries part of a unit (0.2 % of the gain) at the sampling instant, and it keeps a trace of the previous residue. By hand this is under 0.1 % of the gain at the sampling instant and about 0.03 % of the previous residue one period later. Neither figure has been simulated on its own.

| What failed | Cause | Fix |
|---|---|---|
| Range 3.01 % below code 16 at ff_hot with the section at 55 % of the load (pair_gain_trim_s1) | the input device's output resistance in parallel with the load, left out of the hand sizing, takes up to 4 % off the range at ff_hot | section at 60 %, sized by hand for 3.22 % |

## Output reset

Each amplifier's two outputs are shorted by an lvt transmission gate (4/8 um, 2/4 um in pair_s57) while its stage tracks, through ports RST and RSTB. The load alone returns the outputs to zero with the pair's own time constant, which in pair_s1 and pair_s2 left several percent of the last residue at the start of the next hold. The reset makes every hold start from zero, as the dual-residue decision assumes.

The tables below were printed before the output reset was added and have not been run again since. In those benches the reset gates are off (RST on VSS); each adds a few fF of junction to an output node of several hundred fF.

## Results

Each figure comes from the schematic (transistors, estimated wire loads), printed by `signoff sim benches/pairs.toml BENCH --corner CORNER -j 2` (the make targets in mk/pairs.mk run exactly these). The bench loads each output with three 200 fF halves, two 30 fF interpolator capacitors and 20 fF of wire, or three 60 fF halves where stated. Compression is the loss of the secant gain at 0.5 V differential output against the slope at the zero crossing, the worse of the two polarities. A negative compression is a slight expansion. The pair_s1 and pair_s2 rows and the whole step table were printed with the trim sections and with the output reset in place (gates off). The pair_s34 and pair_s57 DC and mismatch rows are older and have no reset, as the Output reset section says.

DC sweep, code 16 on the trimmed pairs (`make sweep-pairs` for pair_s1 and pair_s2, `make pairs-dc` for pair_s34 and pair_s57). The H and L amplifiers print identical figures without mismatch, so one column stands for both. The input Vds of pair_s1 and pair_s2 is now taken at the drain, which is the output. The older rows took it at the selected tap, 27 mV above the drain.

| Pair | Corner | Gain | Compression (%) | Tail minimum (V) | Input Vds minimum (V) | Output CM (V) | Input capacitance (fF) |
|---|---|---|---|---|---|---|---|
| pair_s1 | tt | 2.219 | -0.002 | 0.208 | 0.420 | 1.014 | 149.3 |
| pair_s1 | ss_cold | 2.351 | -0.011 | 0.164 | 0.211 | 0.755 | 148.1 |
| pair_s1 | ff_hot | 2.099 | 0.227 | 0.242 | 0.654 | 1.286 | 152.8 |
| pair_s1 | ff_hot, 1.62 V | 2.096 | 0.510 | 0.233 | 0.306 | 0.926 | 154.6 |
| pair_s2 | tt | 2.642 | 0.450 | 0.199 | 0.461 | 1.017 | 51.2 |
| pair_s2 | ss_cold | 2.827 | 0.217 | 0.153 | 0.259 | 0.761 | 51.0 |
| pair_s2 | ff_hot | 2.475 | 0.774 | 0.235 | 0.695 | 1.288 | 52.1 |
| pair_s2 | ff_hot, 1.62 V | 2.459 | 1.164 | 0.225 | 0.348 | 0.929 | 52.6 |
| pair_s34 | tt | 2.593 | 0.313 | 0.197 | 0.436 | 0.991 | 50.3 |
| pair_s34 | ss_cold | 2.771 | 0.159 | 0.150 | 0.229 | 0.732 | 50.2 |
| pair_s34 | ff_hot | 2.432 | 0.605 | 0.232 | 0.670 | 1.265 | 51.1 |
| pair_s57 | tt | 2.623 | 0.340 | 0.197 | 0.436 | 0.990 | 23.2 |
| pair_s57 | ss_cold | 2.799 | 0.145 | 0.150 | 0.234 | 0.735 | 23.1 |
| pair_s57 | ff_hot | 2.466 | 0.623 | 0.234 | 0.666 | 1.261 | 23.6 |

The ff_hot rows at 1.62 V come from `signoff sim benches/pairs.toml -j 2 pair_dc_s1 pair_dc_s2 --corner ff_hot --at vdd=1.62`, the last step of `make sweep-pairs`. The limits of the architecture (section Blocks) are 0.5 % for pair_s1 and 1 % for the others at tt, ss_cold and ff_hot, and a tail of at least 0.15 V at ss_cold. All are met at the three corners, pair_s34 and pair_s57 with no margin on the tail (0.150 V). The code-16 gains of pair_s1 and pair_s2 are within 0.2 % of the first cut's (2.218 and 2.638 at tt).

Input capacitance is the differential current into one gate at 1 MHz for 0.5 V a side, so it includes the bootstrapping by the degeneration and the Miller capacitance of the loaded output.

Output step from zero to full residue through 200 ohm with 1 ns edges (`make pair-step`, benches pair_step_*). The time constant is taken from the middle of the input edge to 63 % of the final value, and the error is the missing fraction 21 ns after the edge (the ss_cold sampling instant). pair_s1 and pair_s2 are run at gain codes 0 and 31 on H, with L at code 16, and each deck also drives a pair_s34 with the same source and the same load as the reference for the ratio. pair_s34 is run with the stage-3 load and with three 60 fF halves (stage 4), pair_s57 with 60 fF halves (stages 5 and 6) and with the stage-8 interpolator alone (stage 7).

| Pair, case | tt tau (ns) | tt error (%) | ss_cold tau (ns) | ss_cold error (%) | ff_hot tau (ns) | ff_hot error (%) |
|---|---|---|---|---|---|---|
| pair_s1, H code 0 | 5.46 | 2.50 | 6.53 | 4.76 | 4.38 | 1.01 |
| pair_s1, H code 31 | 5.02 | 1.71 | 6.02 | 3.60 | 4.05 | 0.62 |
| pair_s1, L code 16 | 5.24 | 2.16 | 6.28 | 4.28 | 4.22 | 0.86 |
| pair_s34 beside pair_s1 | 5.04 | 1.82 | 6.03 | 3.59 | 4.04 | 0.68 |
| pair_s2, H code 0 | 5.14 | 2.15 | 6.21 | 4.17 | 4.09 | 0.84 |
| pair_s2, H code 31 | 4.72 | 1.44 | 5.72 | 3.14 | 3.77 | 0.50 |
| pair_s2, L code 16 | 4.93 | 1.86 | 5.97 | 3.75 | 3.92 | 0.71 |
| pair_s34 beside pair_s2 | 4.95 | 1.74 | 5.97 | 3.61 | 3.95 | 0.62 |
| pair_s34, stage 3 | 4.93 | 1.74 | 5.95 | 3.59 | 3.93 | 0.61 |
| pair_s34, stage 4 | 1.84 | 0.10 | 2.13 | 0.17 | 1.54 | 0.09 |
| pair_s57, stages 5 and 6 | 4.17 | 0.94 | 5.04 | 2.16 | 3.33 | 0.30 |
| pair_s57, stage 7 | 1.25 | 0.10 | 1.33 | 0.14 | 1.11 | 0.08 |

The time constant of a trimmed pair over that of the pair_s34 beside it (figures tau_ratio_*) must lie within 20 %:

| Pair, case | tt | ss_cold | ff_hot |
|---|---|---|---|
| pair_s1, H code 0 | 1.084 | 1.084 | 1.086 |
| pair_s1, H code 31 | 0.998 | 0.999 | 1.004 |
| pair_s1, L code 16 | 1.040 | 1.042 | 1.044 |
| pair_s2, H code 0 | 1.039 | 1.040 | 1.035 |
| pair_s2, H code 31 | 0.955 | 0.959 | 0.955 |
| pair_s2, L code 16 | 0.996 | 1.000 | 0.994 |

pair_s1 sits about 4 % above pair_s2 because of the drain capacitance of its 48/1 input devices. The time constant still moves with the code (tau_code_shift_pct, -7.5 to -8.0 % from code 0 to code 31), because it is the load times the output capacitance and the trim changes the load by 7 %. The trim sections no longer add capacitance of their own.

Mismatch, 12 samples at tt (`signoff sim benches/pairs.toml pair_dc_s1 pair_dc_s2 pair_dc_s34 pair_dc_s57 --corner tt --samples 12 -j 2`; the pair_s1 and pair_s2 rows from `signoff sim benches/pairs.toml pair_dc_s1 pair_dc_s2 --corner tt --samples 12 -j 2` with the trim sections). Offsets are referred to the input, the gain mismatch is gain_h/gain_l - 1, and sigma is over the 12 samples.

| Pair | Offset H sigma (mV) | Offset L sigma (mV) | Gain mismatch sigma (%) | Compression, worst (%) |
|---|---|---|---|---|
| pair_s1 | 1.44 | 2.44 | 0.37 | 0.11 |
| pair_s2 | 1.61 | 2.23 | 0.39 | 0.53 |
| pair_s34 | 1.80 | 2.65 | 0.70 | 0.41 |
| pair_s57 | 2.67 | 3.88 | 0.49 | 0.45 |

The worst compression of pair_s1 under mismatch is an expansion (-0.11 %). The gain mismatch of pair_s1 and pair_s2 is about half the first cut's (0.73 and 0.80 %). Its contributions have not been separated by simulation.

Not run: mismatch at ss_cold and ff_hot, the crossings other than ff_hot at 1.62 V, .noise, the gain trim and step benches with mismatch, and a step from a nonzero previous residue, which would show the memory of an open branch 0.

## Crossings

The crossings set the supply against the process and temperature extremes, and the kit's resistors and capacitors against its transistors: ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures below come from the schematic with `make crossings-pairs`, which runs `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2 pair_dc_s1 pair_dc_s2 pair_dc_s34 pair_dc_s57` (`make crossings` runs the same with every other block). The pairs are at gain code 16 with the output reset off, as in the DC table above. Compression is the worse of H and L, and a negative value is an expansion.

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| pair_s1 gain | | 2.347 | 2.096 | 2.185 | 2.266 |
| pair_s1 compression (%) | at most 0.5 | -0.228 | 0.510 | -0.042 | -0.045 |
| pair_s1 tail minimum (V) | at least 0.15 | 0.175 | 0.233 | 0.169 | 0.235 |
| pair_s1 input Vds minimum (V) | | 0.554 | 0.306 | 0.414 | 0.434 |
| pair_s2 gain | | 2.834 | 2.459 | 2.614 | 2.693 |
| pair_s2 compression (%) | at most 1 | -0.013 | 1.164 | 0.653 | 0.296 |
| pair_s2 tail minimum (V) | at least 0.15 | 0.165 | 0.225 | 0.159 | 0.227 |
| pair_s2 input Vds minimum (V) | | 0.599 | 0.348 | 0.459 | 0.475 |
| pair_s34 gain | | 2.777 | 2.416 | 2.567 | 2.639 |
| pair_s34 compression (%) | at most 1 | -0.173 | 1.059 | 0.427 | 0.197 |
| pair_s34 tail minimum (V) | at least 0.15 | 0.163 | 0.223 | 0.157 | 0.225 |
| pair_s34 input Vds minimum (V) | | 0.570 | 0.324 | 0.438 | 0.446 |
| pair_s57 gain | | 2.804 | 2.450 | 2.593 | 2.676 |
| pair_s57 compression (%) | at most 1 | -0.151 | 1.085 | 0.475 | 0.226 |
| pair_s57 tail minimum (V) | at least 0.15 | 0.162 | 0.224 | 0.156 | 0.226 |
| pair_s57 input Vds minimum (V) | | 0.573 | 0.319 | 0.443 | 0.440 |

Every pair misses its compression limit at ff_hot_1v62, and nothing else misses. These four figures are open.

The output common mode follows the supply, while VTOP and the tails do not. At 1.62 V and with the loads 12 % low, the outputs sit at 0.90 to 0.93 V, the input devices keep only 0.31 to 0.35 V of Vds at full residue, and they lose gain at that end of the swing. The supply alone shows it. At ff_hot, `signoff sim benches/crossings.toml pair_dc_s1 pair_dc_s2 --corner ff_hot --at vdd=1.62,1.7,1.8,1.98 -j 2` gives:

| VDD (V) | 1.62 | 1.70 | 1.80 | 1.98 |
|---|---|---|---|---|
| pair_s1 compression (%) | 0.510 | 0.346 | 0.268 | 0.227 |
| pair_s2 compression (%) | 1.164 | 0.978 | 0.863 | 0.774 |
| pair_s2 input Vds minimum (V) | 0.348 | 0.423 | 0.518 | 0.695 |

No change of the pair or bias cells was found that meets the limits at ff_hot_1v62 and keeps every other corner within its own. The changes below were tried in scratch runs through `signoff sim`, on a copy of the DC testbench with an offset on the input common mode and on copies of the netlists with changed sizes. None of them is kept.

| Change | pair_s1 at ff_hot_1v62 (%) | pair_s2 at ff_hot_1v62 (%) | Elsewhere |
|---|---|---|---|
| VTOP 20 mV lower | 0.409 | 1.120 | pair_s1 at ss_cold expands by 0.639 %, with its tail at 0.149 V |
| VTOP 40 mV lower | 0.340 | 1.102 | pair_s1 at ss_cold expands by 1.409 %, tail 0.136 V |
| pair_s1 inputs 44/1 instead of 48/1 | 0.508 | | |
| pair_s1 load 4 % and degeneration 5 % lower (same gain) | 0.605 | | 0.388 % at ff_hot |
| pair_s2 load 5 % lower (fixed resistor) | | 1.158 | 0.861 % at ff_hot |
| pair_s2 load 10 % lower | | 1.212 | 0.986 % at ff_hot |
| pair_s2 inputs 28.8/0.6 (same density) | | 1.131 | input capacitance 71 fF instead of 53 fF |
| pair_s2 inputs 36/0.5 and VTOP 30 mV lower | | 1.038 | tail 0.149 V at ss_cold, input capacitance 77 fF |

A lower VTOP helps pair_s1, but because VTOP is common to every pair, the tails then enter their knee at ss_cold, where pair_s1 expands beyond 0.5 %. A smaller load gives the drains more room but raises the swing against Iq by as much, so pair_s2 gains nothing. Longer or wider input devices change little. For pair_s2 to pair_s57 the supply must rise to about 1.70 V before 1 % is met, so the load drop of about 0.8 V and the full residue of 0.25 V a side (architecture, section Levels) do not both fit at ff, 85 C and 1.62 V. The remedy is a decision on those levels, not a change of one cell.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| Compression 3.3 % at ss_cold, 1.3 % at ff_hot (first cut, Iq*RL 0.8 V, VTOP from a replica over a resistor) | the resistor made the source voltage rise at ss_cold (input device in triode) and fall at ff_hot (tail in its knee) | VTOP replica that tracks the tail knee, with its margin from a denser replica device (see the bias note) |
| Compression 1.07 % at ff_hot in pair_s2 with Iq*RL 0.78 V | compression scales with the cube of 1/(Iq*RL), and RL is 12 % low at ff_hot | Iq*RL raised to 0.82 V |
| pair_s1 compression 0.58 % at ss_cold with 64/1 inputs | denser inputs have a lower Vgs, so the source sat 25 mV higher and the input device left saturation | 48/1 inputs, input capacitance 150 fF instead of about 200 fF |
| Input capacitance 96 fF in pair_s2 with 48/0.5 inputs | half of it is the Miller capacitance of Cgd | 24/0.5 inputs and a replica retargeted to that density |
| Gain-trim outputs with a 15 to 20 ns time constant | first with one 0.52 kohm segment string shunted by a resistor: the tap sat inside kilohms of string; then `m` on a resistor instance, which ngspice ignores for the kit's res_high_po | six separate instances a segment, no shunt |
| 16.7 ns time constant with a shared in-group decode | in every group one switch was on, so three unselected group nodes loaded the taps | one-hot decode of all 32 tap switches |
| Compression at ff_hot_1v62 (ff, 85 C, 1.62 V): 0.510 % in pair_s1, 1.164 % in pair_s2, 1.059 % in pair_s34 and 1.085 % in pair_s57 | at 1.62 V, with the loads 12 % low, the input devices keep only 0.31 to 0.35 V of Vds at full residue and lose gain at that end of the swing | not fixed: no VTOP, load or input-device change tried keeps every corner within its limits (section Crossings) |

## Open items

- The time constant of a trimmed pair follows its gain code, about 8 % from code 0 to code 31, so the settled fraction at the sampling instant does too. In pair_s1 the error at 21 ns of H at code 0 exceeds that of L by 0.34 % at tt, 0.48 % at ss_cold and 0.15 % at ff_hot (0.29, 0.42 and 0.13 % in pair_s2). The trim search absorbs this at 27 C only, so the trimmed ratio moves by up to about 0.2 % at the end codes over temperature, and less near code 16.
- An open branch 0 settles with about 23 ns and keeps a trace of the previous residue (Gain trim). By hand it is about 0.03 % of that residue, but no bench has measured it.
- Offset sigma is 1.4 to 3.9 mV an amplifier at tt (12 samples). In split-source degeneration a tail mismatch dI appears at the input as dI*Rs/2, so the tails are likely a large part of it, although the contributions have not been separated by simulation. With the stage-1 offset trim at 0.5 mV a step (plus or minus 4 mV), part of the dies will be out of range, and stage 3 exceeds its 1.5 mV decision budget. Larger tails (longer L) are the first remedy, at the cost of VBN and VBC line capacitance.
- At ff, 85 C and 1.62 V the input devices stay saturated (at least 0.3 V of Vds), but compression reaches 0.51 % in pair_s1 and 1.16 % in pair_s2, over their limits.
- The low compression at ss_cold relies partly on the tail entering its knee on the low side, which expands the gain. It is sensitive to VTOP: about 0.1 % of compression per 10 mV in pair_s1 (first cut, not measured again).
