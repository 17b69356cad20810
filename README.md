# PARZEL

PARZEL is an 8-bit, 20 MS/s pipelined ADC hard macro in SKY130 at 1.8 V, the baseband converter of a low-IF receiver. It is built on Mangelsdorf's dual-residue technique: each stage passes on a high residue that stays positive and a low residue that stays negative, and the code is the position of their zero-crossing, so no interstage gain has to be exact and only the two amplifiers of a stage must match. The amplifiers of the first four stages are trimmed once at 27 C and 1.8 V, and the codes then hold from 1.62 to 1.98 V and from -40 to 85 C.

```
VINP/VINN --+--> stage 1: sample_dac --> pair_s1 + trims -------------> H1, L1
            +--> 2 x (flash + comparator) at +-FS/8 ---> k (0, 1, 2)
H1, L1 --> stage 2: interpolator + comparator -> d2 -> sample_select -> pair_s2 + trims --> H2, L2
H2, L2 --> stages 3 and 4: the same, offset trims on each amplifier ---------------------> H4, L4
H4, L4 --> stages 5 to 7: the same, untrimmed pairs ----------------------------------> H7, L7
H7, L7 --> stage 8: interpolator + comparator -> d8
k, d2..d8 --> align_correct (SystemVerilog) --> D[7:0] = 64 k + d2 d3 ... d8
IBIAS --> bias (cascoded mirror, VTOP replica)    VREFP/VREFN --> ladder (VCM, trim levels)
CLK --> clockgen (phases, strobes, deadlines)
```

## Results

Every figure below comes from the schematics with estimated wire loads, simulated in ngspice; none comes from an extracted layout or from the model, which are not built yet. Unless a row names another run, it comes from the sign-off run of CI (`signoff run signoff/parzel.toml`, reltol 1e-3) on 2026-12-21 at commit 4e73efa, and its mismatch rows from that run's 10 fixed seeds at each corner. The open rows and their reasons are in [signoff/pending](signoff/pending).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Worst code error, 16 DC levels, trims at mid code, nominal devices | 0 LSB (tt), 1 LSB (ss_cold), 0 LSB (ff_hot) | 2 LSB | convert bench |
| Span H - L at the stage-8 input, nominal devices | 0.463 V (tt), 0.851 V (ss_cold), 0.359 V (ff_hot) | at least 0.4 V at tt | convert bench |
| Span H - L at the stage-3 input, nominal devices | 0.362 V (tt), 0.392 V (ss_cold), 0.376 V (ff_hot) | 0.5 V planned | convert bench |
| Power from supply and references, without the alignment logic, which runs in Icarus | 4.99 mW (tt); 4.53 mW (ss_cold), 6.38 mW (ff_hot) | 8 mW at tt (stretch 5 mW) | convert bench |
| Comparator decision for 1 mV at M | 1.58 ns (tt), 3.30 ns (ss_cold), 1.09 ns (ff_hot) | 5 ns | comparator bench |
| Stage-2 gain mismatch after trim, worst of 10 samples | 0.67 % (tt, sample 6; the other nine at most 0.10 %), 0.19 % (ss_cold), 0.10 % (ff_hot) | 0.5 % | pair_trim bench; missed at tt, listed |
| Stage-2 offset difference after trim, worst of 10 samples | 0.65 mV (tt), 0.61 mV (ss_cold), 0.54 mV (ff_hot) | 1.2 mV | pair_trim bench |
| Stage-2 offset difference before trim, sigma of 10 samples | 2.87 mV (tt), 3.33 mV (ss_cold), 2.51 mV (ff_hot) | reported | pair_trim bench |
| Stage-2 gain mismatch before trim, range of 10 samples | -0.27 to +1.76 % (tt), -0.69 to +1.67 % (ss_cold), -0.39 to +1.44 % (ff_hot) | reported | pair_trim bench |
| Stage-2 outputs of one input after opposite decisions, nominal devices, ss_cold | at most 0.36 mV at the stage input (0.09 LSB) | none (design review S2) | `make select-memory CORNER=ss_cold` |
| ngspice time of one convert run | 1997 s (tt), 2056 s (ss_cold), 2055 s (ff_hot), eight runs at once on eight cores | 4 min of CPU at tt | convert bench |

The pair_trim figures read each residue just before the edge that samples it; earlier runs read them at fixed times (integration notes). The ramp rows are not measured: the ramp bench stops at its 15-minute budget. ENOB, DNL and the model's agreement wait for the model.

## Getting started

On a fresh machine with the tools of the project's CI (ngspice 45, xschem, Icarus Verilog, Python 3 and the sky130A PDK in `$PDK_ROOT`), run a conversion of the whole converter at the typical corner, which prints each input and its code:

```
make convert
```

Then run the unit tests of the measurements and the trim search:

```
make test
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI builds everything from source, runs `make test`, and then runs `signoff run` on every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, the .sch schematics and their .sym symbols, edited in xschem |
| spice/ | stage subcircuits and the top cell parzel |
| rtl/ | align_correct and its co-simulation wrapper |
| benches/ | ngspice testbenches and their configurations for `signoff sim` |
| parzel/ | Python measurements, trim searches, the production trim through the pins, and command testbenches |
| signoff/ | sign-off configuration, the copies of the locked limits, open items |
| tests/ | unit tests, and tests/faults/ with the planted faults |
| doc/ | datasheet, design review, design notes |
| mk/ | make targets of each block family |

## Make targets

| Target | What it runs |
|---|---|
| `make convert` | the whole converter at one corner (`CORNER=tt` by default) |
| `make pair-trim` | the stage-2 trim search at 27 C and 1.8 V and its measurement at one corner |
| `make speed-ratio` | the convert bench of the first transistor cut and of this tree, started together at tt |
| `make sweep-clockgen`, `make pair-gain-trim`, `make pair-step`, `make trim-offset` | the block benches at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench at the four crossings |
| `make stage12-settling`, `make planted-offset-trim`, `make chain-offset`, `make ramp` | the review checks and the long runs (design review) |
