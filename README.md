# PARZEL

PARZEL is an 8-bit, 20 MS/s pipelined ADC hard macro in SKY130 at 1.8 V, the baseband converter of a low-IF receiver. It is built on Mangelsdorf's dual-residue technique: each stage passes on a high residue that stays positive and a low residue that stays negative, and the code is the position of their zero-crossing, so no interstage gain has to be exact and only the two amplifiers of a stage must match. The amplifiers of the first five stages are trimmed once at 27 C and 1.8 V, and the codes then hold from 1.62 to 1.98 V and from -40 to 85 C.

```
VINP/VINN --+--> stage 1: sample_dac --> pair_s1 + trims -------------> H1, L1
            +--> 2 x (flash + comparator) at +-FS/8 ---> k (0, 1, 2)
H1, L1 --> stage 2: interpolator + comparator -> d2 -> sample_select -> pair_s2 + trims --> H2, L2
H2, L2 --> stages 3 and 4: the same, offset trims on each amplifier ---------------------> H4, L4
H4, L4 --> stage 5: the same at half current, 4-bit offset trims on each amplifier ----> H5, L5
H5, L5 --> stages 6 and 7: the same, untrimmed pairs ---------------------------------> H7, L7
H7, L7 --> stage 8: interpolator + comparator -> d8
k, d2..d8 --> align_correct (SystemVerilog) --> D[7:0] = 64 k + d2 d3 ... d8
IBIAS --> bias (cascoded mirror, VTOP replica)    VREFP/VREFN --> ladder (VCM, trim levels)
CLK --> clockgen (phases, strobes, deadlines)
```

## Results

Every figure below comes from the schematics with estimated wire loads, simulated in ngspice, unless its row says extracted; none comes from the model, which is not built yet. Unless a row names another run, it comes from the sign-off run (`signoff run signoff/parzel.toml`, as `.ci/run` runs it) of commit 22b8482 in a fresh clone with an empty HOME on 2026-12-22, with the convert and flash-edge decks at reltol 3e-4. The open rows and their reasons are in [signoff/pending](signoff/pending).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Worst code error, 16 DC levels, trims at mid code, nominal devices | 0 LSB (tt), 0 LSB (ss_cold), 0 LSB (ff_hot) | 2 LSB | convert bench |
| Span H - L at the stage-3 input, nominal devices | 0.499 V (tt), 0.537 V (ss_cold), 0.464 V (ff_hot) | 0.45 to 0.5 V planned | convert bench |
| Span H - L at the stage-8 input, nominal devices | 0.480 V (tt), 0.657 V (ss_cold), 0.349 V (ff_hot) | at least 0.4 V planned, missed at ff_hot and listed | convert bench |
| Power from supply and references, without the alignment logic, which runs in Icarus | 4.88 mW (tt); 4.36 mW (ss_cold), 5.81 mW (ff_hot) | 8 mW at tt (stretch 5 mW) | convert bench |
| Comparator decision for 1 mV at M | 1.65 ns (tt), 3.37 ns (ss_cold), 1.12 ns (ff_hot) | 5 ns | comparator bench |
| Planted fault: latch restore pair at L = 3 um | caught by the comparator row | must fail | sign-off faults check |
| Worst code error, 18 DC levels within 6 mV of the flash thresholds (-125 and +125 mV), trims at mid code, nominal devices (a row of the project's own) | 0 LSB (tt), 1 LSB (ss_cold), 0 LSB (ff_hot); 1, 29 and 2 LSB before the hold gate at reltol 1e-3 (`signoff sim signoff/parzel.toml flash_edges --corner tt,ss_cold,ff_hot -j 3` on the circuits of commit beff468) | 2 LSB, the function row's | flash_edges bench |
| Comparator alone, a DN forced at the deadline while the latch resolves high: flips before the next strobe (a row of the project's own) | 0 flips at tt, ss_cold and ff_hot; 4 at each before the hold gate (`signoff sim` of this bench on the circuits of commit beff468) | 0 | comparator_hold bench |
| Planted fault: the hold gate's latch input wired to low instead of high | 4 flips at every corner (`signoff sim` of the comparator hold bench on a patched copy of commit 5d2febd); caught by the comparator hold row in the sign-off faults check | must fail | sign-off faults check |
| Stage-2 gain mismatch and offset difference after trim, worst of ten dies, codes found at 27 C and 1.8 V | 0.16 % and 0.62 mV (tt); 0.26 % and 1.03 mV (ss_cold); 0.16 % and 0.80 mV (ff_hot); schematic stage 2; the drawn stage fails both rows (below) | 0.5 %, 1.2 mV | pair_trim bench |
| Gain trim, worst step and range about mid code | step at most 0.243 % (pair_s1) and 0.235 % (pair_s2); range at least 3.09 % below and 3.69 % above mid code (pair_s1), 3.04 % and 3.62 % (pair_s2); over tt, ss_cold and ff_hot | 0.25 %, 3 % | `make pair-gain-trim` |
| Offset trim step at the amplifier input, stage 2, stages 3 and 4, stage 5 | 1.021, 1.210, 2.444 mV (tt); 1.154, 1.351, 2.775 mV (ss_cold); 0.890, 1.070, 2.108 mV (ff_hot) | at most 0.9 and 1.5 mV planned for stages 2 and 3, missed in stage 2 at tt and ss_cold and listed | `make trim-offset`, with the earlier two-array select |
| Offset trim range at ff_hot, stage 2 and stage 5, at the amplifier input | -14.24 to +13.35 mV; -16.86 to +14.76 mV | three sigma of what they absorb, about 12.5 and 13.6 mV | `make trim-offset`, with the earlier two-array select |
| Strobe: fraction of M settled | 0.846 (tt), 0.867 (ss_cold), 0.862 (ff_hot), at least 0.817 at the crossings | at least 0.8 | `make sweep-clockgen`, `make crossings-clockgen` |
| Deadline after the strobe, against the comparator's decision for 1 mV | 2.44 ns (tt), 5.19 ns (ss_cold), 1.50 ns (ff_hot); 1.18 to 1.65 times the decision time at every corner and crossing | after the decision; by 15 ns into the phase at ss_cold planned, 17.6 ns, listed | `make sweep-clockgen`, `make crossings-clockgen` |
| Comparator threshold in sampled M behind its real previous pair (c / f_s), sigma at tt, stage 2 | 1.84 mV on nine of ten samples at reltol 1e-4, with the earlier two-array select; the 3.79, 4.72 and 3.72 mV of stages 2, 3 and 4 at reltol 1e-3 are void | decision-error table | `signoff sim benches/chain.toml chain_s2 --corner tt --samples 10 -j 2` |
| Stage-1 residues at stage 2's sampling edge against settled, gain code 0 and 31 (design review R4), nominal devices | 0.961 to 0.972, H and L differing by up to 0.61 % with the gain code and not with the decision (0.780 to 0.813 and 1.86 % with the earlier two-array select) | within 0.15 %, missed and listed | `make stage12-settling` (ss_cold), circuits of commit cf06773 |
| Stage 2 with 12 mV planted on each amplifier, either way round (design review R7), nominal devices: gain mismatch and offset difference after trim | 0.012 % and 0.11 mV, 0.093 % and 0.77 mV (ss_cold); 0.050 % and 0.11 mV, 0.076 % and 0.28 mV (ff_hot) | 0.5 %, 1.2 mV | `make planted-offset-trim` on the circuits of commit 7943740 |
| Convert bench, ngspice analysis time at tt, started together with the first cut's | 596 s against 1497 s, 2.51 times faster; device bypass would save 31 % more but changes decisions from stage 3 on | at least 5 times, missed and listed | `make speed-ratio` on the circuits of commit cf06773; the settings in the integration notes |
| Stage 2, the same input after opposite decisions (design review S2), nominal devices | 0.69 mV (0.18 LSB) | none set; 0.36 mV with the earlier two-array select | `make select-memory CORNER=ss_cold`, circuits of commit cf06773 |
| Drawn stage 2: DRC, LVS, extraction, area | pass, pass, pass; 2.05e5 um2; the planted layout fault (a mis-wired finger of the comparator's cross-coupled pair) caught by LVS | must pass; the fault must fail | `signoff run signoff/stage_trim.toml` (extracted) |
| Drawn stage 2: comparator decision for 1 mV at M | fails at every corner: the comparator decides DN at every strobe (D stays at 0 V in the stage bench, sign-off run of 7943740); in the runs of 5d2febd and 22b8482, with the hold gate, the bench did not finish within 30 minutes at any corner, listed | 5 ns | `signoff run signoff/stage_trim.toml` (extracted) |
| Pin-level trim check on transistors (design review S1) | written and tested; its one run at tt stopped after the first of six bisection rounds, every one of 183 transitions inside its bracket | the procedure moves no code by more than one step | `make trim-pins` |
| Whole CI run, wall and CPU time | 116.2 min wall and 634 min of CPU (22b8482), eight cores, with the flash-edge bench added and the convert and flash-edge decks at reltol 3e-4, both configurations ending SIGNOFF OPEN; 46.5 min and 279 min before (7943740) | CI within 100 min; under about 200 core-minutes for a 2-core machine, both missed | `.ci/run` in a fresh clone with an empty HOME, under `time` |

ENOB, DNL, the model's agreement and the ramp rows are not measured; signoff/pending says why.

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
| layout/ | the Magic script that draws stage 2 |
| tools/ | the script that draws the layout picture |

## Make targets

| Target | What it runs |
|---|---|
| `make convert` | the whole converter at one corner (`CORNER=tt` by default) |
| `make pair-trim` | the stage-2 trim search at 27 C and 1.8 V and its measurement at one corner |
| `make speed-ratio` | the convert bench of the first transistor cut and of this tree, started together at tt |
| `make sweep-clockgen`, `make pair-gain-trim`, `make pair-step`, `make trim-offset` | the block benches at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench at the four crossings |
| `make stage12-settling`, `make planted-offset-trim`, `make chain-offset`, `make ramp` | the review checks and the long runs (design review) |
| `make trim-pins` | the production procedure's stage-2 step from transition levels found through the pins on one die at tt (about 10 hours of CPU) |
| `make layout`, `make layout-picture` | the drawn stage 2 and its LVS netlist from layout/stage_trim.tcl, and the picture in doc/ |
