# Switches

Every switch in the sampling networks is a transmission gate of low-threshold devices. The n device is nfet_01v8_lvt at L = 0.15 um and the p device is pfet_01v8_lvt at its minimum length of 0.35 um, twice as wide as the n device. The cells use three base widths (n width 1, 2 and 4 um). Wider gates are whole multiples of these, and their on-resistance scales inversely with the width.

## Why low-threshold devices

At ss_cold (ss, 1.62 V, -40 C) a plain gate nearly stops conducting between 0.8 and 1.0 V. There the n device has lost its overdrive to the body effect and the p device has not yet gained any, which is the dead zone of design review R12. The plain gate (nfet_01v8 1 um, pfet_01v8 2 um, both at 0.15 um) peaks at 1.03 Mohm. The low-threshold gate with the same n width peaks at 16.7 kohm. A gate with a low-threshold n device and a plain p device still peaked at 148 kohm near 0.9 V in a one-off sweep, so both devices must be low-threshold.

The dead zone sits exactly where the networks work: the input common mode and VCM at 0.9 V, VTOP near 1.0 V and the amplifier outputs at 0.8 to 1.2 V. Size every gate from its worst on-resistance at ss_cold, not from tt.

## On-resistance

The testbench benches/switch_ron.sp holds 10 mV across each gate and sweeps the switched node from 0.4 to 1.4 V in 10 mV steps, with the n gate at VDD and the p gate at VSS. It prints a table every 0.1 V, then the worst value and the voltage at which it falls as figures. Run all three corners with `make sweep-switches`, or one corner with `signoff sim benches/sampling.toml switch_ron --corner CORNER`.

Worst on-resistance in kohm, and where it falls:

| Gate (n / p width, um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| plain 1 / 2 (reference only) | 12.4 | 1035 | 3.26 |
| low-threshold 1 / 2 | 4.53 at 1.09 V | 16.7 at 0.83 V | 3.05 at 1.38 V |
| low-threshold 2 / 4 | 2.14 at 1.10 V | 7.62 at 0.84 V | 1.47 at 1.38 V |
| low-threshold 4 / 8 | 1.05 at 1.11 V | 3.35 at 0.85 V | 0.74 at 1.38 V |

The same command with `--at vdd=1.62` gave a worst of 1.45 kohm (tt) and 1.08 kohm (ff_hot) for the 4 / 8 gate. No other crossing was run.

On-resistance of the 4 / 8 gate against voltage, in kohm:

| Node (V) | 0.4 | 0.6 | 0.8 | 0.9 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|---|---|
| tt | 0.28 | 0.34 | 0.46 | 0.60 | 0.85 | 0.98 | 0.77 |
| ss_cold | 0.31 | 0.53 | 2.55 | 2.95 | 1.86 | 1.05 | 0.77 |
| ff_hot | 0.25 | 0.28 | 0.31 | 0.34 | 0.39 | 0.57 | 0.74 |

## Use in the cells

| Cell | Gate | n / p width (um) | Load | Worst time constant at ss_cold |
|---|---|---|---|---|
| sample_dac | input, per unit | 4 / 8 | 100 fF unit | 0.34 ns |
| sample_dac | reference, per unit | 2 / 4 | 100 fF unit | 0.24 ns (levels at 0.65 and 1.15 V) |
| sample_dac | top plate | 4 / 8 | 0.89 pF top node | 1.7 ns, within a 25 ns phase |
| flash | input, per unit | 1 / 2 | 27 fF unit | 0.45 ns |
| flash | RA, RB | 2 / 4 | 27 fF unit | under 0.1 ns |
| flash | VCM, three units | 6 / 12 | 80 fF | 0.16 ns at 0.9 V |
| flash | top plate | 1 / 2 | 0.12 pF | 0.9 ns |
| sample_select | track, one half (two halves twice as wide) | 4 / 8 | 200 fF half | 0.67 ns |
| sample_select | array top, n / p | 4 / 16 | two halves | under 0.67 ns |
| sample_select | hold short, one half (two halves twice as wide) | 12 / 24 | 200 fF half | under 0.3 ns |
| sample_select | select, p only | 1 | amplifier input, about 0.12 pF | about 1.5 ns |
| sample_select_small | track, one half (two halves twice as wide) | 2 / 4 | 60 fF half | 0.46 ns |
| sample_select_small | array top, n / p | 2 / 8 | two halves | under 0.46 ns |
| sample_select_small | hold short, one half | 4 / 8 | 60 fF half | under 0.3 ns |
| sample_select_small | select, p only | 0.42 | amplifier input, about 50 fF | about 1.5 ns |

The sample_select rows other than the track gates are hand estimates from the on-resistance table above, scaled by width, not simulations. The select switches sit between an array top and an amplifier input, both near VTOP, where a p device alone conducts. The array tops and the hold shorts are wider than their charge needs, because the last sample must leave the arrays in the 2.4 to 3.3 ns between PH2E and PH2L (sampling note, section sample_select and sample_select_small).

## Charge injection and leakage

The p device has more than four times the gate area of the n device, so their channel charges do not cancel. Every gate has an equal twin on the other side of the differential path, and only their mismatch reaches the differential output. The mismatch runs in the sampling networks' notes show the result (under 0.75 mV at the top plates in five samples).

Leakage of the off low-threshold devices at ff_hot was not measured. The longest hold is about 25 ns on at least 0.12 pF, so a leakage of 1 nA would move a top plate by 0.2 mV.

## Crossings

The crossings are ss_cold_1v98 (ss, -40 C, 1.98 V, high R and C), ff_hot_1v62 (ff, 85 C, 1.62 V, low R and C), ss_rclow (ss, -40 C, 1.62 V, low R and C) and ff_rchigh (ff, 85 C, 1.98 V, high R and C). The figures come from the schematic with `make crossings-switches`, which runs `signoff sim benches/crossings.toml --corner ss_cold_1v98,ff_hot_1v62,ss_rclow,ff_rchigh -j 2 switch_ron` (`make crossings` runs the same with every other block). Each gate must stay at or below the ss_cold worst from which the cells were sized (section On-resistance).

| Worst on-resistance, kohm (where, V) | Limit | ss_cold_1v98 | ff_hot_1v62 | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| plain 1 / 2 (reference only) | | 29.6 | 8.25 | 1035 | 3.26 |
| low-threshold 1 / 2 | at most 16.7 | 4.79 (1.16) | 4.49 (1.03) | 16.7 (0.83) | 3.05 (1.38) |
| low-threshold 2 / 4 | at most 7.62 | 2.20 (1.17) | 2.16 (1.03) | 7.62 (0.84) | 1.47 (1.38) |
| low-threshold 4 / 8 | at most 3.35 | 1.06 (1.19) | 1.08 (1.03) | 3.35 (0.85) | 0.74 (1.38) |

Every gate meets its limit. ss_rclow repeats ss_cold because the testbench holds no resistor or capacitor of the kit. At 1.98 V the dead zone of ss and -40 C closes (1.06 kohm for the 4 / 8 gate), and at ff_hot_1v62 the worst lies at 1.03 V, because the lower supply moves the point where neither device has much overdrive down with it.
