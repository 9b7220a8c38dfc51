# Results

These are the figures of the device fits, stack folds, characterised cell models, structural study, junction tables, capacitance, footer, block reference, start, step-solver, saved energy and slow-node detection at the three corners. Every figure comes from one of the runs below, on commit 114cfa2 unless named otherwise.

| run | command | gives |
|---|---|---|
| M | `python3 -m leakfit run` (the main job, three corner workers) | every table below but the last |
| R | the main job's tt corner (`cli.corner_job`) with LOWEST_VVG set to -0.3 V in the running copy, beside run M on the same machine | the cost of the deeper range |
| T | `python3 -m pytest tests/test_second_simulation.py` | the second simulation of cell and device currents |
| P | `python3 -m leakfit run` on commit ef3c3c2 from an empty cache, three workers on three cores of an 8-core machine | the files that runs C and W are held to, and the wall time before the speed-up |
| C | the same on commit e792568, from an empty cache | the wall time after it, cold |
| W | the same on commit e792568, on run C's cache | the wall time after it, warm |
| B | `python3 benchmarks/corner_steps.py --corner CORNER --cpu N`, once on commit ef3c3c2 (tt) and three times on commit e792568 (tt, ss, ff), the four at once on four cores of an 8-core machine | the wall time of each step on one core |
| L | a probe script, not kept: one tt device deck of 2,000 points loaded 30 times in one libngspice session, then once in a fresh library, with the ngspice runner of commit ef3c3c2 | load times as a session ages |
| H | a probe script, not kept: the 1,849 window programs of an nfet_01v8 0.42/0.15 fit at tt on commit ef3c3c2, solved again with HiGHS's log on | what HiGHS's presolve does with these programs |
| N | a probe script, not kept: numpy 2.4 matrix products of random weight rows (50 to 1,291 windows) by a four-column table, all rows at once against subsets of 1 to 67 rows, on the machine of run B | whether a row's bits depend on the row count |
| K | a probe script, not kept: the same 6,000 device points at tt run in chunks of 2,000, 6,000 and 1,500 on commit ef3c3c2 | whether chunking moves ngspice's currents |
| V | `python3 -m leakfit run` on commit b295deb from an empty cache, three workers | the device models that runs S probe |
| S | probe scripts, not kept: the stack check (`chains.check`) of run V's models at all three corners, the structural fold of nand3_1 and nor2_2 at tt on run V's models, and the planted fault's stack check at all three corners, each with the top-down node search of this change | the solve from the top down, and the fault's rows |
| X | `python3 -m leakfit run` on the tree of this change, on run V's cache, three workers on three cores of an 8-core machine | the structural study, the junction and GIDL tables and the capacitance tables and checks |
| J | `python3 -m pytest tests/test_components.py` and development runs of `components.measure` at all three corners, on the cells' 12 transistor geometries and on the six cells' 41 | the junction tables' design and checks |
| Q | development runs of `capacitance.characterise` at all three corners, with probe scripts, not kept, that ramped from 0 V and read AC at 0, ±5 mV and ±0.3 V on every vector at tt | the capacitance method, its settings and the cause of the AC gap at 0 V |
| D | a probe script, not kept: the DR-1 pairs at VVG = 0 on run X's device models and junction tables at all three corners, against the cell circuit | the pairs' structural figures |
| Y | `python3 -m leakfit run` on commit 11b71f9, three workers on three cores of an 8-core machine, on a cache that held the device sweeps | the AC capacitance tables and their checks |
| A | probe scripts, not kept: AC runs of nand3_1 111 and 110 at tt at 0.1 mV steps across the points where their tables miss, the 20.8 um footer at tt from -0.3 to +1 V, the hand case of tests/test_capacitance.py, and the cost of an AC point at tt and ff, with the runner of commit 11b71f9 | the steps that the mid-point cuts keep, and the cost of a point |
| E | `python3 benchmarks/corner_steps.py --corner CORNER --cpu N` for the three corners at once on cores 5, 6 and 7 of an 8-core machine, on commit da2bc97 (before the AC change) and on commit 11b71f9 (after it) | the wall time of each cell step on one core |
| F | `signoff run signoff/leakfit.toml` on commit 72b5c7f, on a cache that held the device, cell and tt block runs, on an 8-core machine beside run Z | the footer and block figures and the repeat shifts |
| Z | `python3 -m leakfit run` on commit 72b5c7f, three workers, beside run F | the cells with the `L` vectors that gates16 needs |
| I | `.ci/run` on a clean clone of commit 985f385 with an empty HOME, on two cores (`taskset -c 0,1`) of an 8-core machine | the CI wall time, each bench's wall time per corner and each block transient's wall time |
| O | `signoff sim signoff/leakfit.toml block` on commits 9fadbdf and ac8a2d9, on the cache of runs F and I and of development runs of the edge fits | V0 and the edge minimum against the references, and the network solves' wall time |
| G | a probe script, not kept: the pin and supply current models of gates16's cell vectors at tt, read at -0.25 and +0.3 V, and Es booked on the pin current against run F's references, on the working tree of commit e55436e before Es took the supply current | why Es books the supply current |
| MS | `python3 -m leakfit run` on commit e55436e, three workers on four cores of an 8-core machine, on the cache of earlier runs | the supply current models |
| BS | `signoff sim signoff/leakfit.toml block --corner CORNER` for the three corners on commit e55436e, on the cache of runs F, O and MS | the step-solver, Es and their misses |
| DT | `python3 -m leakfit run` on commit b369c93, three workers on four cores of an 8-core machine, on the cache of run MS | the slow-node detection per cell, vector and corner, and per block vector |
| ST | `signoff sim signoff/leakfit.toml block --corner CORNER` for the three corners on the tree of commit 698dfaa, on the cache of runs DT and BS and of development runs of the tables | the slow states' tables, their cell checks and the block with states |
| SR | `signoff sim signoff/leakfit.toml block --corner CORNER` at tt and ss on the tree of commit 311e78c, on run ST's cache | the region solver with states |
| C4 | `.ci/run` on a clean clone of commit 406a133 with an empty HOME, on two cores (`taskset -c 0,1`) of an 8-core machine, beside runs SR on other cores | the CI wall time with the slow-node detection, tables, cell checks and the block with states |
| CS | `.ci/run` on a clean clone of commit e55436e with an empty HOME, on two cores (`taskset -c 0,1`) of an 8-core machine, beside run BS on other cores | the CI wall time with the step-solver, and each bench's wall time per corner |
| SP | `python3 benchmarks/solver_speed.py` (gates16, 37.05 um, 01001000, tt) on commit e55436e, on two cores of an 8-core machine after run CS | the solver's speed against the transient |
| U | probe scripts, not kept: footer-alone runs on loads every 5 fF from 20 to 320 fF for footers of 9.2625, 22.1 and 37.05 um at three corners, and gates16's repeat at reltol 1e-5 at each chgtol and with the footer drawn as eight parallel devices, with the runner of commit 72b5c7f | the kick table's axis and interpolation, and the repeat's charge tolerance |
| XB | `signoff sim signoff/leakfit.toml cells --corner CORNER` for the three corners on the tree of commit 2434053, on an 8-core machine beside a main job | the crossing check on the models before the crossing intervals were read finer |
| XM | `python3 -m leakfit run` on commit 079fafb, three workers on an 8-core machine beside a signoff run, on the cache of run XB and of a main job on commit fe638ea | the cell models with each crossing interval read at 0.1 mV, and their checks |
| KB | a probe script, not kept: one pfet_01v8_hvt of 1/0.15 with its source and bulk at VDD, gate 0.1 V below, drain at 0 V, at each corner, run in the project's session in a folder without a `.spiceinit` and in one whose `.spiceinit` sets `ngbehavior=hsa` | which bin each set-up takes at W = 1 um (at ff, the 0.55 to 1 um bin by default and the 1 to 3 um bin under `ngbehavior=hsa`, by the model names ngspice shows) and the current each gives |

Errors are worst absolute percentage errors against direct ngspice runs at points that no fit read. The device figures are taken on the seeded gate set, the stack figures at VVG points 12.5 mV off a 25 mV grid, and the cell figures at the mid-points of the 1 mV grid and 16 seeded off-grid points per vector, and every 10 uV through each grid interval in which a model changes sign. doc/method.md gives the definitions.

## Devices

Worst unseen error of each flavour, run M. Every device of every flavour is written at every corner, so the refined figure covers all of them and is the gated figure.

| flavour | tt refined | ss refined | ff refined | tt paper | ss paper | ff paper |
|---|---|---|---|---|---|---|
| nfet_01v8 | 4.00 | 3.96 | 4.18 | 151 | 119 | 157 |
| nfet_01v8_lvt | 4.09 | 4.01 | 3.89 | 107 | 82 | 85 |
| nfet_g5v0d10v5 | 4.38 | 4.46 | 3.83 | 69 | 72 | 74 |
| pfet_01v8 | 4.03 | 4.51 | 4.60 | 235 | 199 | 272 |
| pfet_01v8_hvt | 4.00 | 4.01 | 4.02 | 150 | 75 | 175 |

Per device, run M. A device is written when its staggered error is within 5 %.

| device | windows tt / ss / ff | staggered % tt / ss / ff | unseen % tt / ss / ff | paper % tt / ss / ff |
|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | 348 / 289 / 371 | 3.98 / 3.97 / 3.91 | 3.81 / 3.92 / 3.92 | 151 / 99 / 157 |
| nfet_01v8 0.65/0.15 | 320 / 260 / 336 | 3.99 / 3.99 / 4.14 | 4.00 / 3.96 / 4.18 | 149 / 119 / 154 |
| nfet_01v8_lvt 0.42/0.15 | 455 / 443 / 460 | 3.96 / 3.98 / 3.96 | 4.09 / 3.72 / 3.89 | 107 / 81 / 85 |
| nfet_01v8_lvt 0.65/0.15 | 505 / 473 / 482 | 3.96 / 3.96 / 3.90 | 3.80 / 4.01 / 3.88 | 88 / 82 / 84 |
| nfet_g5v0d10v5 8/0.5 | 178 / 176 / 195 | 3.87 / 3.92 / 3.94 | 4.38 / 4.46 / 3.83 | 69 / 72 / 74 |
| pfet_01v8 0.42/0.15 | 1180 / 729 / 1291 | 3.99 / 4.03 / 4.55 | 4.01 / 4.51 / 4.60 | 235 / 199 / 213 |
| pfet_01v8 1/0.15 | 1088 / 884 / 1074 | 3.99 / 4.72 / 3.99 | 4.03 / 3.93 / 3.99 | 198 / 173 / 272 |
| pfet_01v8_hvt 0.42/0.15 | 628 / 664 / 710 | 3.98 / 3.98 / 4.00 | 4.00 / 4.01 / 4.02 | 150 / 68 / 156 |
| pfet_01v8_hvt 1/0.15 | 177 / 185 / 281 | 3.92 / 3.97 / 3.98 | 3.78 / 3.73 / 3.97 | 123 / 75 / 175 |

- pfet_01v8 needs the most windows, 730 to 1,290, because it sits in moderate inversion over much of the domain at 110 C. pfet_01v8_hvt, the PMOS that the cells use, needs 180 to 710. This is far from the paper's few numbers per device, and signoff/pending lists it as a weakness.
- pfet_01v8 at ss and ff has the least margin, 4.5 to 4.7 % against the 5 % limit.
- Choosing the cut by the halves' worst error, rather than always along the longest axis, roughly halved the windows: pfet_01v8_hvt 1/0.15 at ff reached the split target with 298 windows instead of 623 (development runs of an earlier grid, the same data for both).
- The paper level, one window over the domain with the factor dropped, misses by 68 to 272 %. It is a study figure.

The grid lines that each polarity added for the bend, run M. The base grid has 21 to 28 lines an axis (21, 22 and 25 at ss; 24, 26 and 28 at ff).

| corner | NMOS lines VS / VGS / VDS | PMOS lines VS / VGS / VDS | PMOS gate lines added |
|---|---|---|---|
| tt | 26 / 29 / 30 | 26 / 32 / 31 | -0.25 to +0.45 V, every 0.1 V |
| ss | 24 / 27 / 28 | 23 / 29 / 27 | -0.15 to +0.45 V, every 0.1 V |
| ff | 26 / 30 / 31 | 29 / 36 / 34 | -0.45 to +0.45 V, every 0.1 V |

- The gate lines follow the bend as measured, and they reach down to VGS = -0.45 V only at ff. The drain lines added near 1.8 to 2.35 V are mirrors, across the VD ceiling, of the VS lines that the bend added or that the gate lines brought onto the VG floor.
- Before the grid followed the bend and before a sparse window could grow its box, every PMOS device stopped at the 512-window cap at 5.4 to 22 % staggered (the main job on commit 75d1dbd). With the gate lines refined but not yet mirrored, pfet_01v8 1/0.15 at ff reached 1,199 windows and stopped with no split left at 6.34 %, at a point on the VG floor that lay between grid nodes (a development run with splits along the longest axis).

## Stacks

Worst error of the refined fold against direct channel-only chains of one to four devices, run M. Every VVG point of every chain is judged. The chain column is the worst disagreement of a chain's top and bottom channel currents in ngspice, the reference's own spread.

| flavour | refined % tt / ss / ff | paper % tt / ss / ff | chain % tt / ss / ff | points per length tt / ss / ff |
|---|---|---|---|---|
| nfet_01v8 0.65/0.15 | 2.78 / 3.12 / 2.86 | 336 / 319 / 394 | 0.880 / 1.591 / 0.176 | 85 / 77 / 91 |
| nfet_01v8_lvt 0.65/0.15 | 1.94 / 2.75 / 2.42 | 271 / 280 / 262 | 0.007 / 0.017 / 0.006 | 85 / 77 / 91 |
| pfet_01v8 1/0.15 | 3.17 / 3.10 / 3.09 | 96 / 96 / 98 | 0.002 / 0.001 / 0.002 | 85 / 77 / 91 |
| pfet_01v8_hvt 1/0.15 | 3.38 / 3.36 / 3.70 | 71 / 80 / 84 | 0.001 / 0.002 / 0.001 | 85 / 77 / 91 |
| nfet_g5v0d10v5 8/0.5 | 2.75 / 2.17 / 2.50 | 250 / 245 / 265 | 0.182 / 0.256 / 0.154 | 85 / 77 / 91 |

- Chains of two to four are judged at every point, as single devices are. With default junctions the nfet_01v8 chains of two to four were judged at only 1 to 14 of 71 to 85 points (commit 0375368).
- The nfet_01v8 chain of four still reads 1.59 % apart top to bottom at ss near 1.2 V, where it carries about 3e-16 A. signoff/pending lists this spread.
- The DR-6 chains of nand3_1 and o211ai_1, folded with the model that characterisation writes for nfet_01v8 0.65/0.15, read within 1.55 and 1.63 % of channel-only ngspice chains at 0, 0.1 and 0.2 V in two development runs of `tests/test_chains.py` on earlier grids. On the grid of commit 114cfa2 the test passes its 5 % bound, and its figures were not printed. The same model on the old default-junction chains read +5.58 % on nand3_1 000 at 0.2 V, and the fit that the old test made read the same to three decimals, so the default junctions, not the model, made that figure. The old test still passed because pytest's `approx` with only `rel` keeps an absolute tolerance of 1e-12 A, larger than every chain current.

## Planted fault

The fault fold_k2_k3_swapped exchanges K2 and K3 in the series fold. In the two-core CI run of commit 2d287a8, the nfet_01v8 fold under the fault found no balanced chain at any corner and printed no stack figure. signoff counted that as caught, but not on a value. The nfet_01v8_lvt stack row read 2.9e32 % at tt, 3.8e30 % at ss and 1.0e33 % at ff, so the fault was judged on that row.

Since the fold finds its nodes from the top down, the nfet_01v8_lvt fold under the fault finds no balanced chain either. Only pfet_01v8_hvt still balances, at 5.4e29 % at tt and 4.7e31 % at ff, and no flavour balances at ss (run S). The fault is now judged on the pfet_01v8_hvt row. In the two-core CI run of commit 0d0f1d4 that row read 5.40e29 % at tt and 4.68e31 % at ff under the fault and printed no figure at ss, and signoff counted the fault as caught, naming the missing ss figure in its text.

## Cells

Worst error of the characterised model over every 0/1 vector at the mid-points and seeded points, run XM.

| cell | tt | ss | ff |
|---|---|---|---|
| nand3_1 | 1.010 (010) | 1.149 (001) | 1.285 (001) |
| nor2_2 | 1.081 (11) | 1.009 (01) | 1.000 (01) |

Per vector at tt, run XM. I(0) is the VGND pin current at VVG = 0. The last two columns give the crossing check of the pin model, read every 10 uV through the grid interval in which it changes sign.

| cell | vector | I(0) pA | pieces | linear | worst % | at VVG | crossing % | at mV |
|---|---|---|---|---|---|---|---|---|
| nand3_1 | 000 | 0.4285 | 30 | 9 | 0.999 | 1.159 | 0.977 | 5.165 |
| nand3_1 | 001 | 1.3136 | 33 | 9 | 0.999 | 1.054 | 0.727 | 12.225 |
| nand3_1 | 010 | 1.1854 | 32 | 8 | 1.010 | 0.009 | 0.836 | 17.005 |
| nand3_1 | 011 | 13.2098 | 34 | 6 | 0.999 | 0.988 | 0.430 | 116.995 |
| nand3_1 | 100 | 1.2737 | 32 | 9 | 0.999 | 1.429 | 0.503 | 20.415 |
| nand3_1 | 101 | 10.3836 | 33 | 5 | 0.998 | 0.752 | 0.271 | 137.005 |
| nand3_1 | 110 | 10.0259 | 40 | 5 | 0.998 | 0.966 | 0.152 | 218.995 |
| nand3_1 | 111 | 45.1453 | 40 | 5 | 1.001 | -0.005 | 0.133 | 1467.005 |
| nor2_2 | 00 | 52.8452 | 39 | 3 | 1.000 | 0.826 | 0.141 | 353.005 |
| nor2_2 | 01 | 27.9895 | 40 | 3 | 0.999 | -0.279 | 0.008 | 968.065 |
| nor2_2 | 10 | 29.1401 | 36 | 6 | 1.070 | 1.528 | 0.302 | 1529.995 |
| nor2_2 | 11 | 12.3965 | 32 | 6 | 1.081 | 0.099 | 0.229 | 101.995 |

The cells also carry the `L` vectors that gates16's sample needs, seven of nand3_1 and three of nor2_2, with their capacitance tables, and every one is written (run XM). Their worst errors:

| cell | tt | ss | ff |
|---|---|---|---|
| nand3_1, 11L 1L1 1LL L11 L1L LL1 LLL | 1.095 (L1L) | 1.226 (L1L) | 1.242 (LLL) |
| nor2_2, 1L L1 LL | 1.021 (1L) | 1.008 (L1) | 1.001 (LL) |

The `L` vectors also hold slow nodes. In the two-core CI run of commit e723dc5, nand3_1 LLL at ff kept 19.8 % of its capacitance out of the 100 MHz column at 0 V and 32.0 % at -0.256 V, and L1L 10.5 % and 23.9 %, so `nand3_1_cap_slow_pct` reads 29.7 to 32.0 % where the 0/1 vectors gave at most 17 %. The nor2_2 vector with the highest current at VVG = 0 at ff is now L1, and its fast ramp lags the table by 62.4 %.

In run XM every vector's pin current changes sign in one grid interval at every corner, and no supply current changes sign. The crossing check reads each such interval every 10 uV, where the mid-points and seeded points land near the crossing only by chance. Its worst over every vector:

| cell | run | tt | ss | ff |
|---|---|---|---|---|
| nand3_1 | XB, lines over the 1 mV interval | 5.737 | 15.769 (LLL) | 1.548 |
| nand3_1 | XM, the crossing's 0.1 mV interval a line of its own | 0.983 (L1L) | 1.076 (1LL) | 0.898 (1LL) |
| nor2_2 | XB | 0.961 | 1.681 | 0.970 |
| nor2_2 | XM | 0.766 (LL) | 0.897 (LL) | 0.478 (11) |

- Before the mend (run XB), nand3_1 at ss read 15.77 % (LLL at 1.185 mV), 15.05 % (000), 8.36 % (LL1), 5.92 % (L1L) and 5.52 % (001). The model passed through the measured current at every 1 mV point, but the current bends across the interval that holds the crossing. That bend left about 1.4e-16 A at the crossing of 000 (15.05 % of its 9.4e-16 A floor), and the floors of these vectors at ss lie between 0.9 and 4.3 fA. The same bend set the cell's worst unseen figure at ss, 4.106 % for LL1 beside its crossing, against 1.050 % in run XM.
- With each crossing interval read again at 0.1 mV and the finer interval that holds the crossing a line of its own, every crossing figure in run XM stays within 1.08 %, close to the 1 % that the merge allows at the points it reads.
- In run XM the pin currents at VVG = 0 at ff are 3.4 to 33 times those at tt (nand3_1 111 reads 1405.7 pA).
- A cell that misses is not written. No cell missed at any corner in run XM.

## Structural study

The structural model folds the device fits per vector, at the paper's level and at the refined level (doc/method.md). Run X judged both at the characterised model's unseen points with its floor, and run XM printed the same structural figures. The characterised column is run XM's worst over the 0/1 vectors. These are study figures and gate nothing.

| cell | corner | refined worst | paper worst | characterised worst |
|---|---|---|---|---|
| nand3_1 | tt | no figure (882.94 % over the five vectors it solves, 111) | 31,615 % (000) | 1.010 % |
| nand3_1 | ss | no figure (205.85 %, 101) | 6,318.6 % (011) | 1.149 % |
| nand3_1 | ff | no figure (483.48 %, 111) | 19,282 % (000) | 1.285 % |
| nor2_2 | tt | 1,180.3 % (10) | 1,506.6 % (11) | 1.081 % |
| nor2_2 | ss | 161.06 % (01) | 3,344.3 % (00) | 1.009 % |
| nor2_2 | ff | 1,561.9 % (11) | 2,615.3 % (11) | 1.000 % |

Refined worst per vector, run X.

| cell | vector | tt | ss | ff |
|---|---|---|---|---|
| nand3_1 | 000 | no solution | no solution | no solution |
| nand3_1 | 001 | 56.35 | 21.06 | 22.71 |
| nand3_1 | 010 | 105.08 | 20.21 | 13.83 |
| nand3_1 | 011 | 64.49 | 142.55 | 13.83 |
| nand3_1 | 100 | no solution | no solution | no solution |
| nand3_1 | 101 | 75.96 | 205.85 | 14.71 |
| nand3_1 | 110 | no solution | no solution | no solution |
| nand3_1 | 111 | 882.94 | 101.62 | 483.48 |
| nor2_2 | 00 | 20.23 | 65.76 | 10.81 |
| nor2_2 | 01 | 67.77 | 161.06 | 337.55 |
| nor2_2 | 10 | 1,180.32 | 78.61 | 624.18 |
| nor2_2 | 11 | 51.12 | 106.90 | 1,561.88 |

- The paper level misses by orders of magnitude. It drops the factor and the junction and GIDL current, and the pin current of most vectors is mostly junction current over much of the range.
- At VVG = 0, where the channel carries most of the pin current, the refined level comes close. The DR-1 pairs read as below (run D). The chain that shorts the pass devices carries 31.3 % more channel current than the kept chain in nand3_1 (1,1,0) at tt and 27.4 % more in nor2_2 (1,0), as the design review found (31 and 27 %). `tests/test_structural_runs.py` holds the pairs at tt in both orders.

| corner | nand3_1 110 | nand3_1 011 | shorted, 110 | nor2_2 10 | nor2_2 01 | shorted, 10 |
|---|---|---|---|---|---|---|
| tt | 9.988 pA (-0.39 %) | 13.161 pA (-0.39 %) | +31.3 % | 28.543 pA (-2.06 %) | 27.258 pA (-2.63 %) | +27.4 % |
| ss | 3.189 pA (-1.81 %) | 4.490 pA (-0.51 %) | +37.7 % | 12.106 pA (-0.32 %) | 3.749 pA (-1.62 %) | +16.9 % |
| ff | 43.118 pA (-1.79 %) | 57.996 pA (+0.09 %) | +34.2 % | 543.516 pA (-2.80 %) | 902.908 pA (-3.43 %) | +67.4 % |

Each vector's column gives the refined structural current at VVG = 0 and its error against the cell circuit. The shorted columns give how much more channel current the chain carries with its pass devices taken as shorts.

- The refined level's worst errors come where the junction and GIDL terms make up most of the pin current, and where the pin current crosses zero, so that small errors in two large terms leave a large error in their difference. At the top of the grid the junction and GIDL share of the refined pin current is 60 to 100 % for every nand3_1 vector that it solves but 111.
- Three nand3_1 vectors have no refined figure at any corner. Their inner nodes' junctions draw more than the off top device passes, and both nodes would fall below VVG with the devices under them in reverse (signoff/pending, `weak:structural-reverse`).
- The chain that carries most of the refined channel current is the whole A-B-C chain for every nand3_1 vector but 111, and 2xB-2xA for nor2_2 01, 10 and 11, at VVG = 0 and at the top of the grid alike. In nand3_1 111 the three parallel PMOS, and in nor2_2 00 the two NMOS pairs, carry the same channel current, and the report names the one whose name sorts first (A, 2xA).

The worst vector of each cell, the one with the highest characterised current at VVG = 0, is nand3_1 111 (then 011) at every corner, and nor2_2 00 (then 10) at tt and ss and 01 (then 10) at ff (run X).

## Junction and GIDL tables

Run X measured the tables of the characterised cells' 12 transistor geometries at every corner, and every table held its mid-points within 0.60 % (PMOS junction), 0.42 % (PMOS GIDL) and 0.09 % (sum). Run J gives the same on the six cells' 41 geometries and took 5 to 7 s a corner for the 12. The junction tables read the same at all three corners: nfet_01v8 with AD = 0.08775 gives 8.894e-13 A out of the diffusion at 0.1 V and 9.839e-13 A at VDD, and pfet_01v8_hvt with AD = 0.135 gives -6.895e-13 A at 0.1 V (runs J and X). No gate current flows in any flavour.

## Capacitance

Run Y reads every vector's table by AC at 0.01 Hz, checks it at 0.1 Hz and at its grid's mid-points, and runs the slow ramp of 1e3 V/s from 0.25 to 0.35 V on each cell's worst vector as the second simulation. doc/method.md gives the method.

| cell | corner | written | worst 0.01 to 0.1 Hz | worst mid-point | slow ramp, worst column | fast ramp lag (study) | steps | seconds |
|---|---|---|---|---|---|---|---|---|
| nand3_1 | tt | 8 of 8 | 2.7e-06 % (111) | 0.435 % (111, c) | 0.109 % (111, pin A: -1.0465 against -1.0453 fF) | 83.8 % (+1.400 to +1.450 V) | 1 | 14.0 |
| nor2_2 | tt | 4 of 4 | 5.5e-05 % (01) | 0.499 % (10, cvdd) | 0.173 % (00, c: 9.5669 against 9.5835 fF) | 12.3 % (+1.650 to +1.667 V) | 0 | 8.6 |
| nand3_1 | ss | 8 of 8 | 1.1e-05 % (111) | 0.485 % (111, cvdd) | 0.137 % (111, pin A: -1.0305 against -1.0291 fF) | 82.8 % (+1.250 to +1.300 V) | 1 | 13.1 |
| nor2_2 | ss | 4 of 4 | 1.2e-05 % (10) | 0.398 % (10, cvdd) | 0.100 % (00, cvdd: -6.7151 against -6.7084 fF) | 16.0 % (+1.450 to +1.467 V) | 0 | 8.2 |
| nand3_1 | ff | 8 of 8 | 1.4e-08 % (110) | 0.488 % (111, cvdd) | 0.074 % (111, c: 6.8317 against 6.8368 fF) | 78.6 % (+1.500 to +1.550 V) | 2 | 43.2 |
| nor2_2 | ff | 4 of 4 | 4.1e-07 % (10) | 0.499 % (11, cvdd) | 0.052 % (01, c: 8.9729 against 8.9775 fF) | 42.5 % (+1.600 to +1.650 V) | 0 | 13.5 |

- Every vector is written at every corner. The frequency change stays at or below 5.5e-05 %, far inside its 0.1 % limit. The mid-points stand within 0.5 % by construction, since an interval that misses is cut until it holds, and the figure shows how close the last cut came.
- The slow ramp agrees with the table within 0.18 % on every column, `1` pins and cvdd included. nor2_2 00 at tt reads 9.5669 fF against 9.5835 fF.
- The fast ramp of 1 V in 10 ns still lags the table by 12 to 84 % near the top of the range, where the cells' nodes hang on leakage. That is the reason for the AC tables, and the row stays as a study.
- Four tables hold a step of the device models that the cuts narrowed to below 2 uV, each with a charge error below 1e-8 fC. nand3_1 111 steps near 1.506 V at tt, by 3.3 % in c (run A), and near 1.452 V at ss. nand3_1 110 and 111 step near 1.705 V at ff.
- The tables hold 22 to 260 points. A vector whose capacitance turns sharply near the top of its range takes the most (nand3_1 111, nor2_2 10, and nor2_2 01 at tt and ff), because each cut adds seven points.

The share of each vector's 0.01 Hz capacitance that does not follow at 100 MHz, at 0 V and at its largest magnitude up to VDD/2, run Y. A negative share means that more follows at 100 MHz than at 0.01 Hz.

| cell | vector | tt at 0 V | tt largest (at V) | ss at 0 V | ss largest (at V) | ff at 0 V | ff largest (at V) | grid points tt / ss / ff |
|---|---|---|---|---|---|---|---|---|
| nand3_1 | 000 | -1.15 % | -1.37 % (+0.032) | -0.61 % | +1.38 % (-0.168) | -1.52 % | -1.76 % (+0.142) | 28 / 28 / 28 |
| nand3_1 | 001 | -1.50 % | -1.83 % (+0.314) | -0.89 % | -1.43 % (+0.110) | -1.97 % | -2.01 % (+0.080) | 33 / 35 / 33 |
| nand3_1 | 010 | -0.97 % | -1.30 % (+0.198) | -0.65 % | +2.43 % (+0.800) | -1.57 % | -2.71 % (+0.520) | 42 / 48 / 42 |
| nand3_1 | 011 | +0.00 % | +0.04 % (+0.900) | +0.00 % | +0.65 % (+0.800) | +0.00 % | +0.01 % (+0.974) | 37 / 38 / 35 |
| nand3_1 | 100 | -1.02 % | -1.32 % (+0.296) | -0.17 % | +0.97 % (-0.142) | -1.84 % | -1.85 % (+0.022) | 36 / 50 / 37 |
| nand3_1 | 101 | +0.17 % | +0.95 % (+0.900) | +0.20 % | +0.99 % (+0.800) | +0.19 % | +0.99 % (+0.974) | 37 / 48 / 33 |
| nand3_1 | 110 | +0.32 % | +1.45 % (+0.900) | +0.40 % | +1.44 % (+0.800) | +0.29 % | +1.53 % (+0.974) | 70 / 93 / 71 |
| nand3_1 | 111 | +0.01 % | +0.94 % (+0.900) | +0.03 % | +17.12 % (+0.800) | +0.01 % | +0.15 % (+0.974) | 260 / 220 / 194 |
| nor2_2 | 00 | +0.01 % | +0.16 % (+0.900) | +0.01 % | +1.23 % (+0.800) | +0.01 % | +0.06 % (+0.974) | 23 / 26 / 22 |
| nor2_2 | 01 | +0.00 % | +0.01 % (+0.900) | +0.00 % | +0.19 % (+0.800) | +0.00 % | +0.00 % (+0.974) | 182 / 34 / 158 |
| nor2_2 | 10 | +14.75 % | +19.15 % (+0.900) | +15.49 % | +20.49 % (+0.800) | +13.59 % | +17.40 % (+0.974) | 198 / 217 / 166 |
| nor2_2 | 11 | -0.78 % | -0.78 % (+0.042) | -0.24 % | -0.26 % (-0.450) | -0.34 % | -0.35 % (-0.354) | 66 / 42 / 137 |


- nor2_2 10 has the slow node that the slow-node design names: 14 to 15 % of its capacitance does not follow at 100 MHz at 0 V, and 17 to 20 % by VDD/2. The design review's figure for the same node at ff was 12.4 % by 100 MHz (RV-11).
- nand3_1 111 at ss shows a slow share of 17 % at 0.8 V, and nand3_1 110 stays near 1.5 % at every corner. Every other vector stays within about 3 %.

The 20.8 um footer's drain table at tt reads 5.466 fF at -0.1 mV, 5.456 fF at -10 uV, 10.644 fF at 0 V and 7.13 fF at +0.3 V (run A, and `tests/test_capacitance.py::test_footer_drain_at_tt` on the first two points it names). Its table holds 46 points, with the step of 5.19 fF at 0 V narrowed to below 2 uV and a charge error of 4.1e-6 fC there.

The hand case of the tests, VGND through 1 GOhm into 10 fF with 3 GOhm to ground, reads 5.625 fF at 0.01 Hz and at 0.1 Hz, which is C2 * a^2 with a = 0.75 (run A). With R = 15.9 POhm, R_leak three times that and C2 = 1 fF, where 2 pi f R C2 is 1 at 0.01 Hz, it reads 0.360 fF at 0.01 Hz and 0.0098 fF at 0.1 Hz, 97 % apart, and the frequency check refuses it.

The ramp tables of run X, which these replace, missed the rate check on 34 of 36 vectors and were not written.

## Footer

Run F characterises gates16's footer at its two sizes, 37.05 um (the block's NMOS width) and 9.2625 um (a quarter). Every model is written. The worst point of each sits at +0.5 mV, the mid-point next to 0 V, where the floor of 1 % of the current at +1 mV applies.

| size | corner | pieces (linear) | worst % | current at -0.3 / -0.1 / +0.02 / +0.3 V, pA | drain at -0.45 V / 0 V, fF |
|---|---|---|---|---|---|
| 37.05 um | tt | 31 (7) | 1.482 | -233,400 / -3,017 / 160.9 / 543.5 | 29.57 / 18.96 |
| 37.05 um | ss | 31 (7) | 1.494 | -126,557 / -1,599 / 84.5 / 278.9 | 28.40 / 17.67 |
| 37.05 um | ff | 32 (7) | 1.469 | -431,158 / -5,712 / 307.4 / 1,064.6 | 30.62 / 20.42 |
| 9.2625 um | tt | 31 (7) | 1.482 | -69,197 / -961.6 / 53.0 / 177.8 | 7.40 / 4.83 |
| 9.2625 um | ss | 31 (7) | 1.495 | -36,517 / -490.8 / 26.7 / 87.5 | 7.10 / 4.48 |
| 9.2625 um | ff | 32 (7) | 1.469 | -131,055 / -1,890 / 105.6 / 362.9 | 7.66 / 5.22 |

- At -0.3 V the reverse branch carries over 400 times the forward current at +0.3 V, which is why it is measured and not taken from the forward fit (DR-4).
- `tests/test_footer.py::test_reverse_branch_against_a_second_deck` reads the 9.2625 um footer at -0.1 V at tt from a deck with every terminal raised by 0.1 V. The model's -961.6 pA stands 0.95 % from that deck's 970.8 pA, and the sign is right.
- Each drain table holds 45 or 46 points and keeps the step at 0 V on both sides.

## Kick

Run F tabulates the charge that the SLEEP edge draws out of a linear load, 1 ns after SLEEP starts to fall, on 16 loads from 20 to 320 fF. The charge rises with the load, as the architecture's note expects. At ss our 22.1 um footer read 11.49, 14.34, 16.15 and 18.34 fC on 30, 45, 60 and 90 fF (run U), against the 11.5, 14.3, 16.2 and 18.3 fC that the architecture quotes.

| size | corner | charge on 20 / 320 fF, fC | VVG on 20 / 320 fF, mV | floating-drain check on 20 / 40 / 80 fF, mV apart | worst |
|---|---|---|---|---|---|
| 37.05 um | tt | 8.236 / 39.72 | -411.8 / -124.1 | 0.000 / -1.048 / -0.140 | 1.048 mV |
| 37.05 um | ss | 8.752 / 35.53 | -437.6 / -111.0 | 0.000 / -1.144 / -0.134 | 1.144 mV |
| 37.05 um | ff | 7.689 / 42.43 | -384.4 / -132.6 | 0.000 / -0.908 / -0.177 | 0.908 mV |
| 9.2625 um | tt | 6.241 / 11.53 | -312.0 / -36.0 | 0.000 / -0.014 / -0.002 | 0.014 mV |
| 9.2625 um | ss | 6.146 / 9.850 | -307.3 / -30.8 | 0.000 / -0.043 / -0.004 | 0.043 mV |
| 9.2625 um | ff | 6.183 / 12.85 | -309.2 / -40.1 | 0.000 / +0.013 / +0.001 | 0.013 mV |

- On eight loads with a straight line in Q, the 22.1 and 37.05 um footers missed the floating-drain runs by 3.3 to 4.6 mV at every corner, at 40 or 80 fF (run U). Linear in 1/Q against 1/C on the same eight loads the worst was 2.45 mV, and on the 16 loads above it is 1.14 mV.
- At abstol 1e-16 the 37.05 um footer stopped at start-up on 85 fF at tt, and on 200 fF at tt it crawled after the edge (run U). The kick decks run at abstol 1e-14, and the 16 loads ran at every corner.
- The 20 fF point is on the axis, so its check reads the table's own run and shows 0.
- On a 37.05 um footer at ff, VVG on 20 fF (-384.4 mV) is shallower than on 30 fF (-385.3 mV) (run U), so the depth need not fall with the load on a wide footer.
- During the edge VVG dips below -0.45 V on small loads (ss 37.05 um on 20 fF: -526 mV). At 2 ns every run stood above -0.45 V, the deepest at -437.6 mV (run U).

## Block reference

gates16 holds seven nand3_1 and nine nor2_2 (tests/cases/block_gates16.toml). The ungated block's leakage at VVG = 0 over all 256 input vectors picks the sample's extremes (run F).

| corner | most leaky | least leaky |
|---|---|---|
| tt | 01001000, 502.6 pA | 10111111, 301.2 pA |
| ss | 01001000, 149.3 pA | 10011101, 95.1 pA |
| ff | 11101010, 7,587 pA | 00100100, 3,704 pA |

`tests/test_block.py::test_ungated_leakage_against_the_cells_own_circuits` reads the two-gate block pair at 1110 at tt as 9.79968e-11 A, against 9.79967e-11 A from the cells' own circuits at VVG = 0.

The reference of every size, vector and corner, run F. Run I, from an empty cache, gave the same samples.

| size | corner | lowest VVG, V | VVG at 2 ns, V | balance, V | settle | runs at chgtol 1e-17 / 1e-16 |
|---|---|---|---|---|---|---|
| 37.05 um | tt | -0.301 to -0.252 | -0.264 to -0.213 | +0.0276 to +0.0457 | 52 to 97 us | 1 / 6 |
| 37.05 um | ss | -0.289 to -0.239 | -0.249 to -0.197 | +0.0126 to +0.0180 | 65 to 90 us | 1 / 6 |
| 37.05 um | ff | -0.309 to -0.262 | -0.270 to -0.224 | +0.482 to +0.943 | 160 to 210 us | 6 / 1 |
| 9.2625 um | tt | -0.116 to -0.090 | -0.102 to -0.076 | +0.0775 to +0.2084 | 197 us to 1.01 ms | 7 / 0 |
| 9.2625 um | ss | -0.104 to -0.079 | -0.088 to -0.066 | +0.0244 to +0.0363 | 123 to 202 us | 7 / 0 |
| 9.2625 um | ff | -0.126 to -0.098 | -0.113 to -0.085 | +0.929 to +1.381 | 302 to 404 us | 7 / 0 |

- The lowest VVG falls at the end of the edge, 1.1 ns, in every run. The deepest, -0.309 V at ff, stays above the characterised -0.45 V.
- The rule-size footer stalled at chgtol 1e-17 just after the edge, between 1.10006 and 1.10194 ns, in 13 of 21 runs, and each ran at 1e-16. The quarter-size footer never stalled.
- Every run's last VVG stands within 0.05 mV of its balance. The quarter-size 11101010 run at tt had not settled by 1 ms and ran again to 4 ms.
- Every run took 10,059 to 10,127 accepted steps, within its bound of 12,000.

The repeat of each size's first vector (01001000) at reltol 1e-5 and a step four times finer, run F. Both ran at ngspice's default chgtol, because they stalled at the edge at 1e-17 and 1e-16 (R-16).

| corner | 37.05 um shift | at | 9.2625 um shift | at | steps |
|---|---|---|---|---|---|
| tt | 0.856 mV | 0.84 us | 0.584 mV | 2 ns | 40,070 / 40,053 |
| ss | 0.976 mV | 0.49 us | 0.265 mV | 2 ns | 40,065 / 40,050 |
| ff | 0.933 mV | 0.79 us | 0.627 mV | 2 ns | 40,074 / 40,051 |

`gates16_repeat_mv` is gated at 1.5 mV. The largest shift is 0.976 mV, at ss.

Run I ran each transient from an empty cache on two cores. A reference transient of gates16 took 5.2 to 9.5 s for about 10,070 steps, and a repeat 21.5 to 28.8 s for about 40,060. The block bench took 204, 193 and 175 s at tt, ss and ff, with the leakage survey of 256 operating points and the runs that stalled before their rerun. The footer bench took 9 to 10 s a corner.

## Start

Run O solves gates16's edge network beside its footer for every size, vector and corner and reads V0 at 2 ns against the reference's first sample, and the network's lowest VVG against the reference's lowest VVG. The references are those of run F.

| size | corner | V0 from the network, V | V0 apart, mV | edge minimum apart, mV | misses (10 mV) |
|---|---|---|---|---|---|
| 37.05 um | tt | -0.267 to -0.218 | 3.32 to 5.00 | 2.97 to 7.94 | none |
| 37.05 um | ss | -0.252 to -0.201 | 3.14 to 4.09 | 3.52 to 7.74 | none |
| 37.05 um | ff | -0.281 to -0.229 | 4.63 to 11.41 | 0.88 to 12.21 | 10111111 (10.20), 10011101 (11.41), 00100100 (11.36) |
| 9.2625 um | tt | -0.103 to -0.077 | 0.68 to 1.39 | 2.48 to 5.32 | none |
| 9.2625 um | ss | -0.086 to -0.066 | 0.25 to 0.69 | 2.74 to 5.56 | none |
| 9.2625 um | ff | -0.1125 to -0.086 | 0.24 to 1.71 | 2.41 to 5.90 | none |

- The network's V0 lies below the reference's first sample in every rule-size case, by 3.1 to 11.4 mV. At tt and ss its edge minimum lies above the reference's, and on the three ff misses below it.
- `gates16_start_mv`, the worst case that meets the limit, reads 5.00, 4.09 and 5.99 mV at tt, ss and ff. The three ff misses stand on signoff/pending by name with their figures.
- A probe (run U) that fitted each cell's whole charge, its `0` pins' charge included, and put it all on VVG, put V0 15.2 mV below the reference and the edge minimum 15.4 mV above it (tt, 37.05 um, 01001000). The same case reads 4.70 and 6.85 mV with the pins on their drivers' branches. A per-instance reading of that reference's VGND currents (run U) found the cells holding 5.9 fC less than their quasi-static charge at the end of the edge and 0.17 fC less at 2 ns, out of 25.7 fC.
- `tests/test_edge.py::test_edge_network_of_one_vector_against_the_cell_at_another_depth` holds nand3_1 111's fits at 0.1 and 0.3 V, read at 0.2 V, against a direct run of the cell at 0.2 V, within 3 % at the end of the edge.

**Cost.** A corner's edge fits took 23 s from an empty cache in a development run at tt (the current models and two 3 ns runs of each of the 19 cell vectors that gates16's sample needs) and about 4 s from the cache in run O. Each start then takes two network solves, 0.26 to 0.41 s together inside ngspice (run O, which keeps each solve's own wall time with its cached run) and 0.8 to 1.7 s with the network's set-up and the decks' loads in the development run, against 5.2 to 9.5 s for the reference transient it replaces (run I).

## Supply current

Run MS fitted each vector's supply current beside its pin current first. In run XM every written vector of both cells holds the supply model within 1.03 % at the unseen points at every corner: nand3_1 reads 1.018, 1.000 and 1.026 % and nor2_2 0.999, 1.003 and 1.003 % at tt, ss and ff.

Run G read the two models of gates16's vectors at tt. Below 0 V the pin draws far more than the supply gives: at -0.25 V nand3_1 000 carries 1,001 pA out of VGND and 2.9 pA from the supply, nand3_1 111 3,602 and 67.5 pA, and nor2_2 00 3,048 and 316 pA. The rest comes from the substrate through the forward-biased diffusions on VGND. Above 0 V it turns the other way, and at +0.3 V nand3_1 000 carries -3.86 pA out of VGND while the supply gives 6.15 pA. Es booked on the pin current read 14 to 120 % off the reference at 1 us and 4 to 31 % at the settle time (R-17 in the design review table).

## Step-solver

Run BS solves gates16 for every footer size, vector and corner from V0 and reads it at the reference's 18 samples (runs F and O).

| size | corner | regions | gap to the fine integration, mV | worst, mV | mean, mV | paper's 18, worst mV | their gap, mV | misses (10 mV) |
|---|---|---|---|---|---|---|---|---|
| 37.05 um | tt | 18 | 0.352 | 3.84 to 5.07 | 1.99 to 3.28 | 3.84 to 5.07 | 0.194 | none |
| 37.05 um | ss | 18 | 0.211 | 3.14 to 4.97 | 1.79 to 3.19 | 3.14 to 4.97 | 0.138 | none |
| 37.05 um | ff | 36 | 0.236 | 4.63 to 11.96 | 1.87 to 4.61 | 4.63 to 12.10 | 1.785 | 10111111 (10.64), 10011101 (11.96), 00100100 (11.36) |
| 9.2625 um | tt | 18 | 0.122 | 1.32 to 3.16 | 0.59 to 1.43 | 1.32 to 3.16 | 0.063 | none |
| 9.2625 um | ss | 18 | 0.078 | 0.27 to 2.44 | 0.21 to 0.91 | 0.27 to 2.44 | 0.031 | none |
| 9.2625 um | ff | 18 to 36 | 0.447 | 2.00 to 3.06 | 0.86 to 1.64 | 1.92 to 3.04 | 1.374 | none |

Per case, the worst sample, the mean over the 18 samples and the paper's 18 regions' worst (run BS):

| size | vector | tt worst / mean / paper's 18, mV | ss worst / mean / paper's 18, mV | ff worst / mean / paper's 18, mV |
|---|---|---|---|---|
| 37.05 um | 01001000 | 4.70 / 1.99 / 4.70 | 3.61 / 1.84 / 3.61 | 4.63 / 1.87 / 4.63 |
| 37.05 um | 11101010 | 5.00 / 2.81 / 5.00 | 3.72 / 2.33 / 3.72 | 6.40 / 2.87 / 6.63 |
| 37.05 um | 10111111 | 4.06 / 2.56 / 4.06 | 4.38 / 2.92 / 4.38 | 10.64 / 3.95 / 10.74 miss |
| 37.05 um | 10011101 | 5.07 / 3.28 / 5.07 | 4.97 / 3.19 / 4.97 | 11.96 / 4.61 / 12.10 miss |
| 37.05 um | 00100100 | 3.84 / 2.52 / 3.84 | 3.57 / 2.40 / 3.57 | 11.36 / 3.22 / 11.36 miss |
| 37.05 um | 11111111 | 4.72 / 2.14 / 4.72 | 4.09 / 2.09 / 4.09 | 4.99 / 2.14 / 4.99 |
| 37.05 um | 00000000 | 4.40 / 2.14 / 4.40 | 3.14 / 1.79 / 3.14 | 4.82 / 2.26 / 4.82 |
| 9.2625 um | 01001000 | 1.40 / 0.88 / 1.40 | 0.69 / 0.50 / 0.69 | 2.47 / 1.37 / 2.29 |
| 9.2625 um | 11101010 | 3.16 / 1.24 / 3.16 | 1.14 / 0.54 / 1.14 | 2.39 / 1.55 / 2.44 |
| 9.2625 um | 10111111 | 2.59 / 1.12 / 2.59 | 2.10 / 0.74 / 2.10 | 2.77 / 1.25 / 2.93 |
| 9.2625 um | 10011101 | 3.02 / 1.43 / 3.02 | 2.44 / 0.91 / 2.44 | 3.06 / 1.64 / 3.04 |
| 9.2625 um | 00100100 | 2.09 / 1.14 / 2.09 | 1.61 / 0.80 / 1.61 | 2.00 / 0.86 / 1.92 |
| 9.2625 um | 11111111 | 1.93 / 0.59 / 1.90 | 0.27 / 0.21 / 0.27 | 2.46 / 1.14 / 2.54 |
| 9.2625 um | 00000000 | 1.32 / 0.91 / 1.32 | 0.65 / 0.50 / 0.65 | 2.46 / 1.49 / 2.29 |

- The gap columns of the first table give the largest gap over a row's vectors. The mean is taken over a case's 18 samples, as the paper reports it.
- `gates16_worst_mv`, over the cases that meet the limit, reads 5.07, 4.97 and 6.40 mV at tt, ss and ff, and the mean over every sample 1.77, 1.48 and 2.16 mV.
- The three ff misses are the three start misses. Their worst sample is the first or one within 2 ns of it, and each stands on signoff/pending by name.
- At tt and ss the worst sample of most rule-size cases is the first, so the start sets the figure there too. Against the fine integration the written solver stands within 0.45 mV everywhere, and V_stop lies 0.02 to 2.2 mV from the reference's balance.
- The paper's 18 regions with a free last line stand up to 1.79 mV from the fine integration at ff, where the written solver doubled to 36.

## Saved energy

Run BS compares Es with the reference's gated and ungated supply energy at 1 us and at the settle time. The error is taken against the larger of the reference's Es and the ungated leakage energy from the edge to that time.

| size | corner | at 1 us, % | at the settle time, % | equation 21 at 1 us, % | equation 21 at the settle time, % | misses (5 %) |
|---|---|---|---|---|---|---|
| 37.05 um | tt | 0.76 to 5.11 | 0.12 to 2.16 | 179 to 358 | 74.6 to 102.3 | 00100100 at 1 us (5.11) |
| 37.05 um | ss | 1.70 to 7.89 | 0.19 to 2.80 | 223 to 376 | 78.3 to 125.1 | 10111111 (7.89), 10011101 (6.04), 00100100 (5.44), at 1 us |
| 37.05 um | ff | 0.07 to 8.44 | 0.18 to 0.51 | 156 to 316 | 21.2 to 35.7 | 10111111 (5.67), 00100100 (8.44), 00000000 (5.28), at 1 us |
| 9.2625 um | tt | 0.02 to 6.63 | 0.03 to 0.31 | 249 to 363 | 50.7 to 77.4 | 10111111 at 1 us (6.63) |
| 9.2625 um | ss | 0.38 to 10.21 | 0.02 to 0.31 | 280 to 382 | 72.9 to 79.3 | 10111111 (10.21), 10011101 (9.03), at 1 us |
| 9.2625 um | ff | 0.06 to 3.51 | 0.18 to 0.67 | 145 to 282 | 8.6 to 17.2 | none |

Per case, at 1 us and at the settle time (run BS):

| size | vector | tt at 1 us / settle, % | ss at 1 us / settle, % | ff at 1 us / settle, % |
|---|---|---|---|---|
| 37.05 um | 01001000 | 3.31 / 1.17 | 2.31 / 2.04 | 3.54 / 0.18 |
| 37.05 um | 11101010 | 1.09 / 0.12 | 2.84 / 0.19 | 0.89 / 0.51 |
| 37.05 um | 10111111 | 3.24 / 0.59 | 7.89 / 0.69 | 5.67 / 0.49 |
| 37.05 um | 10011101 | 2.29 / 0.17 | 6.04 / 0.23 | 2.31 / 0.47 |
| 37.05 um | 00100100 | 5.11 / 2.16 | 5.44 / 2.80 | 8.44 / 0.38 |
| 37.05 um | 11111111 | 0.76 / 0.12 | 1.70 / 0.29 | 0.07 / 0.35 |
| 37.05 um | 00000000 | 3.76 / 1.38 | 2.47 / 2.27 | 5.28 / 0.22 |
| 9.2625 um | 01001000 | 0.60 / 0.29 | 1.38 / 0.10 | 3.30 / 0.25 |
| 9.2625 um | 11101010 | 1.57 / 0.29 | 4.21 / 0.04 | 1.08 / 0.65 |
| 9.2625 um | 10111111 | 6.63 / 0.03 | 10.21 / 0.05 | 2.61 / 0.61 |
| 9.2625 um | 10011101 | 3.85 / 0.31 | 9.03 / 0.09 | 1.23 / 0.67 |
| 9.2625 um | 00100100 | 2.85 / 0.06 | 4.60 / 0.31 | 3.45 / 0.18 |
| 9.2625 um | 11111111 | 0.02 / 0.07 | 0.60 / 0.02 | 0.06 / 0.49 |
| 9.2625 um | 00000000 | 0.44 / 0.26 | 0.38 / 0.18 | 3.51 / 0.26 |

- `gates16_es_pct`, over the cases that meet the limit, reads 3.85, 4.60 and 3.54 % at tt, ss and ff. At the settle time every case stands within 2.8 %.
- Every miss is at 1 us. All but ff 00000000 put two or four nor2_2 gates on A = 1 with B low, the slow node of RV-6, whose charge does not follow VVG within a microsecond. At 1 us Es is -2.9 to -28 fJ, set mostly by the charge that VDD gave during the edge and has not yet taken back.
- The paper's equation 21 on the same VVG reads 8.6 to 125 % high at the settle time and is of the wrong sign at 1 us, where it leaves out the charge that VDD exchanges with the block, as DR-10 and SR-1 expect.

## Speed

Run SP ran gates16's transient (37.05 um, 01001000, tt) from no cache and the step-solver on run MS's models. The transient took 7.90 s in ngspice and 12.58 s with the deck's load, for 10,070 steps. A solve of 18 regions, read at the 18 samples, took 21.5 ms (the mean of 50), and reading the written models and building the merged block 19.3 ms. The solver is 586 times faster than the transient without the model's load and 309 times with it. The start's two network solves took 0.31 s inside ngspice in the main job, and with them the ratio is 36.

## Slow nodes

Run DT reads each inner node's share, the part of the capacitance lost between 0.01 Hz and 100 MHz that holding the node removes, at 0.15 V steps from -0.45 V. The table gives the vectors with a node past 1 % up to VDD/2 and the largest share there.

| cell | corner | slow up to VDD/2 | largest share up to VDD/2 | detection wall time |
|---|---|---|---|---|
| nand3_1 | tt | 10 of 15: 000, 001, 100, 101, 110, 11L, 1LL, L1L, LL1, LLL | 31.7 % (LLL, a_109_47) | 11.8 s |
| nand3_1 | ss | 12 of 15: those of tt with 010 and 111 | 29.4 % (LLL, a_109_47) | 10.0 s |
| nand3_1 | ff | 11 of 15: those of tt with 010 | 30.1 % (LLL, a_109_47) | 12.4 s |
| nor2_2 | tt | 2 of 7: 10, 1L | 20.3 % (1L) | 7.9 s |
| nor2_2 | ss | 2 of 7: 10, 1L | 21.1 % (1L) | 6.0 s |
| nor2_2 | ff | 2 of 7: 10, 1L | 18.7 % (1L) | 6.9 s |

- nor2_2 10 at tt reads 14.75 % at 0 V, the capacitance table's own slow share at that point (run Y), which `tests/test_slow.py` holds within 0.1 point.
- Above VDD/2 most vectors pass the limit, as nodes behind weakening channels hang on leakage (nand3_1 111: 78 and 82 % at 1.35 V at tt).
- In 6 of the 10 slow nand3_1 vectors at tt both inner nodes pass the limit, and the middle device's channel joins them, so their states would share a (V, x1, x2) grid.

Per sampled vector of gates16, the instances with a slow node over the range the references visit at each corner (-0.30 to +0.21 V at tt, -0.29 to +0.04 V at ss, -0.31 to +1.38 V at ff):

| vector | tt | ss | ff |
|---|---|---|---|
| 01001000 | 4 of 16 | 4 | 10 |
| 11101010 | 8 | 5 | 14 |
| 10111111 | 8 | 8 | 12 |
| 10011101 | 10 | 10 | 12 |
| 00100100 | 7 | 7 | 11 |
| 11111111 | 3 | 3 | 10 |
| 00000000 | 4 | 4 | 10 |

Every corner's sample holds a vector with a quarter of the gates on slow nodes or more, as the block bench requires.

Run ST excludes a node where an on channel ties it to VVG (nand3_1 101's node under its C device) and builds the states of gates16's slow cell vectors. The cell check puts each under its reference's waveform and reads the charge into VGND and the `0` pins against the transistors, over the stored charge.

| cell vector | corner | s | grid (V by d) | equilibrium current, % | equilibrium capacitance, % | two-state, % | quasi-static, % |
|---|---|---|---|---|---|---|---|
| nand3_1 000 | tt | 0.42 | 82 x 138 | 0.007 | 0.140 | 0.077 | 0.326 |
| nand3_1 001 | tt | 0.63 | 82 x 108 | 0.071 | 0.110 | 0.077 | 0.602 |
| nand3_1 1LL | tt | 0.59 | 82 x 164 | 0.048 | 1.256 | 0.200 | 9.137 |
| nand3_1 L1L | tt | 0.54 | 82 x 162 | 0.067 | 0.672 | 0.142 | 17.294 |
| nand3_1 LL1 | tt | 0.57 | 82 x 163 | 0.066 | 0.386 | 0.131 | 3.309 |
| nor2_2 10 | tt | 0.87 | 82 x 70 | 0.061 | 0.248 | 0.239 | 10.591 |
| nor2_2 1L | tt | 0.06 | 82 x 83 | 0.084 | 0.671 | 0.153 | 0.680 |
| nand3_1 000 | ss | 0.21 | 64 x 115 | 0.019 | 0.238 | 0.183 | 0.693 |
| nand3_1 001 | ss | 0.42 | 64 x 101 | 0.019 | 0.192 | 0.094 | 0.225 |
| nand3_1 1LL | ss | 0.73 | 64 x 140 | 0.038 | 1.408 | 0.186 | 9.145 |
| nand3_1 L1L | ss | 0.67 | 64 x 142 | 0.062 | 1.258 | 0.398 | 14.890 |
| nand3_1 LL1 | ss | 0.71 | 64 x 141 | 0.021 | 0.395 | 0.255 | 3.133 |
| nor2_2 10 | ss | 0.88 | 64 x 70 | 1.226 | 0.246 | 0.247 | 12.063 |
| nand3_1 001 | ff | 0.84 | 200 x 121 | 0.085 | 0.131 | 0.027 | 0.357 |
| nand3_1 101 | ff | 0.10 | 200 x 119 | 0.010 | 0.247 | 0.029 | 0.064 |
| nand3_1 110 | ff | 0.10 | 200 x 122 | 0.010 | 0.168 | 0.118 | 0.106 |
| nand3_1 1LL | ff | 0.17 | 200 x 268 | 0.009 | 1.835 | 0.022 | 3.311 |
| nand3_1 L1L | ff | 0.15 | 200 x 258 | 0.042 | 1.085 | 0.040 | 6.648 |
| nand3_1 LL1 | ff | 0.16 | 200 x 263 | 0.007 | 0.588 | 0.020 | 1.645 |
| nor2_2 10 | ff | 0.84 | 200 x 77 | 0.061 | 0.245 | 0.036 | 2.329 |

- Every state built holds its cell check within 0.40 % of the stored charge, where the quasi-static model misses by up to 17.3 % (nand3_1 L1L at tt). The gated row `gates16_slow_check_pct` reads 0.239, 0.398 and 0.118 % at tt, ss and ff.
- The mid-point figures of the tables, printed in the bench's report, run to hundreds of % of their floor beside the zero crossings of i_x and of the capacitances, and they are not what the checks above judge.
- No state is built for nand3_1 11L and LLL at every corner, whose two slow nodes sit 54 to 98 mV apart, nor for 000 at ff (199 mV apart). The same holds where an on channel ties the node to VVG over part of the range at ff (nand3_1 111, 1L1, L11 and nor2_2 1L), and for nand3_1 010 at ff, where ngspice found no operating point at one table point (1.13 V). These stand on signoff/pending.
- The tables and checks took 5.1, 3.4 and 26.8 s of the block bench at tt, ss and ff on run ST's cache.

Where every slow cell vector of a case has a state, the case also runs with states, a study (run ST). At tt and ss that covers 8 of the 14 cases. The rest hold nand3_1 11L or LLL, and at ff no case is covered.

| size | vector | corner | worst, one-state, mV | worst, with states, mV | Es at 1 us, one-state, % | with states, % |
|---|---|---|---|---|---|---|
| 37.05 um | 11101010 | tt | 5.00 | 5.00 | 1.09 | 0.82 |
| 37.05 um | 10111111 | tt | 4.06 | 3.32 | 3.24 | 0.98 |
| 37.05 um | 10011101 | tt | 5.07 | 4.43 | 2.29 | 0.88 |
| 37.05 um | 11111111 | tt | 4.72 | 4.72 | 0.76 | 1.13 |
| 9.2625 um | 11101010 | tt | 3.16 | 2.07 | 1.57 | 0.66 |
| 9.2625 um | 10111111 | tt | 2.59 | 0.68 | 6.63 | 1.20 |
| 9.2625 um | 10011101 | tt | 3.02 | 1.26 | 3.85 | 1.27 |
| 9.2625 um | 11111111 | tt | 1.93 | 1.79 | 0.02 | 0.68 |
| 37.05 um | 11101010 | ss | 3.72 | 3.72 | 2.84 | 0.68 |
| 37.05 um | 10111111 | ss | 4.38 | 3.66 | 7.89 | 2.00 |
| 37.05 um | 10011101 | ss | 4.97 | 3.86 | 6.04 | 1.03 |
| 37.05 um | 11111111 | ss | 4.09 | 4.09 | 1.70 | 1.68 |
| 9.2625 um | 11101010 | ss | 1.14 | 0.41 | 4.21 | 0.81 |
| 9.2625 um | 10111111 | ss | 2.10 | 0.25 | 10.21 | 1.17 |
| 9.2625 um | 10011101 | ss | 2.44 | 0.38 | 9.03 | 1.74 |
| 9.2625 um | 11111111 | ss | 0.27 | 0.27 | 0.60 | 0.73 |

- The region solver with states took 18 or 36 regions to stand within 0.5 mV of the fine integration in every covered case (at most 0.325 mV at tt and 0.289 mV at ss) and read the same worst within 0.1 mV and the same Es at 1 us within 0.2 point (run SR).
- The states bring Es at 1 us within 2.0 % in every covered case, the five one-state misses among them (tt 9.2625 um 10111111, and ss 37.05 um 10111111 and 10011101 and 9.2625 um 10111111 and 10011101).
- On the 9.2625 um footer the trajectory's worst falls by a factor of 1.5 to 8 in the vectors that put nor2_2 on its slow node, and barely moves in 11111111. On the 37.05 um footer the worst stays at the first sample, which V0 sets, so the states leave it nearly where it was.

## Second simulation

Run T builds its own decks and reads them against the written models (tt, VVG = 0.4123 V for the cell). The cell's current is positive out of the VGND pin.

| item | second deck | written model or device deck | difference |
|---|---|---|---|
| nand3_1 111 | +21.0517 pA | +21.0050 pA | -0.22 % |
| nand3_1 000 | -3.95328 pA | -3.92118 pA | -0.81 % |
| nfet_01v8 0.65/0.15 channel | 2.765189e-13 A | 2.765189e-13 A | below 1e-15 |
| nfet_01v8_lvt 0.65/0.15 channel | 3.230785e-12 A | 3.230785e-12 A | 0 |
| pfet_01v8 1/0.15 channel | 3.932275e-10 A | 3.932275e-10 A | 0 |
| pfet_01v8_hvt 1/0.15 channel | 1.809189e-13 A | 1.809189e-13 A | below 1e-14 |
| nfet_g5v0d10v5 8/0.5 channel | 2.240058e-11 A | 2.240058e-11 A | 0 |

The same deck also reads the current that its supply delivers into VPWR and VPB, which `tests/test_second_simulation.py::test_supply_model_against_second_deck` holds against the supply model within 2 %. The figures below come from a probe script, not kept, that ran the test's decks and the cell's characterisation at tt on commit e55436e.

| item | second deck | supply model | difference | pin current, second deck |
|---|---|---|---|---|
| nand3_1 111 at 0.4123 V | +31.117 pA | +31.129 pA | +0.04 % | +21.052 pA |
| nand3_1 111 at -0.25 V | +67.226 pA | +67.531 pA | +0.45 % | +3,576.7 pA |
| nand3_1 000 at 0.4123 V | +6.1115 pA | +6.0884 pA | -0.38 % | -3.9533 pA |
| nand3_1 000 at -0.25 V | +2.9308 pA | +2.9410 pA | +0.35 % | +1,004.5 pA |

The device points sit at VS = 0.2 V, VGS = -0.1 V and VDS = 1.0 V in the frame. The second cell deck agrees with an earlier separate deck's readings (+21.05 and -3.95 pA) within 0.1 %. These figures come from a development run of run T on the same cell and device decks, before commit bd56189.

## Cost of the deeper range

The lowest VVG moved from -0.3 to -0.45 V. Runs M and R give the cost at tt.

| item | -0.3 V (run R) | -0.45 V (run M) |
|---|---|---|
| device grid points measured | 71,523 | 99,237 |
| windows, all nine devices | 4,347 | 4,879 |
| cell fine-grid points a vector | 1,969 | 2,119 |
| stack check points a chain | 79 | 85 |
| tt corner wall time | 387 s | 483 s |

Both runs shared the machine with other work and found ngspice's results partly in the cache, so the wall times compare roughly.

## Wall time

Run C4, the whole of `.ci/run` on two cores from a clean clone with the slow-node detection, the states' tables and cell checks and the block with states, took 27 min 12 s: 111 s of tests, 1,181 s for the benches and rows and 329 s for the three planted faults. Its benches' wall times per corner:

| bench | tt | ss | ff |
|---|---|---|---|
| devices | 93.3 s | 73.5 s | 99.6 s |
| cells | 135.4 s | 124.8 s | 166.0 s |
| footer | 7.1 s | 7.2 s | 7.6 s |
| block | 356.1 s | 313.3 s | 487.6 s |

The block bench grew by 33 to 147 s a corner over run CS, most of it the states' tables at ff, where the range that the block visits runs to 1.38 V.

The runs before it:

Run CS, the whole of `.ci/run` on two cores from a clean clone with the step-solver, took 21 min 22 s: 102 s of tests, 938 s for the benches and rows and 232 s for the three planted faults, which share the clone's cache and run only what their patches change. Its benches' wall times per corner:

| bench | tt | ss | ff |
|---|---|---|---|
| devices | 79.7 s | 61.6 s | 89.0 s |
| cells | 115.2 s | 123.7 s | 183.4 s |
| footer | 11.3 s | 10.4 s | 9.4 s |
| block | 272.6 s | 280.3 s | 340.9 s |

signoff runs the twelve bench runs at once on the two cores, so each figure holds its share of the wait. The block bench now also characterises the cells' current and capacitance tables of the vectors it needs, which it shares with the cells bench through the cache when the cells bench has run first.

The run before it:

Run I, the whole of `.ci/run` on two cores from a clean clone, took 15 min 43 s: 130 s of tests, 696 s for the benches and rows and 104 s for the planted fault. Its benches' wall times per corner:

| bench | tt | ss | ff |
|---|---|---|---|
| devices | 102.6 s | 81.2 s | 88.3 s |
| cells | 107.0 s | 101.0 s | 165.9 s |
| footer | 10.0 s | 10.1 s | 9.2 s |
| block | 204.2 s | 192.7 s | 174.9 s |


Run B characterises one corner on one core, first from an empty cache and then again on the cache it filled. It books the time inside ngspice runs and cache reads as devices, the rest of the device characterisation as fits, then the stack check and the two cells. Loads counts the decks that ngspice loaded for the devices.

| corner, commit | pass | devices | fits | stacks | cells | total | loads |
|---|---|---|---|---|---|---|---|
| tt, ef3c3c2 | cold | 161.1 s | 234.3 s | 144.1 s | 12.9 s | 552.4 s | 75 |
| tt, ef3c3c2 | warm | 1.5 s | 210.1 s | 160.3 s | 1.1 s | 373.1 s | 0 |
| tt, e792568 | cold | 60.3 s | 56.4 s | 22.1 s | 4.9 s | 143.7 s | 75 |
| tt, e792568 | warm | 1.4 s | 55.4 s | 23.6 s | 1.1 s | 81.4 s | 0 |
| ss, e792568 | cold | 44.2 s | 44.6 s | 20.0 s | 4.0 s | 112.7 s | 60 |
| ss, e792568 | warm | 1.1 s | 43.8 s | 18.0 s | 1.7 s | 64.5 s | 0 |
| ff, e792568 | cold | 65.7 s | 66.6 s | 21.6 s | 4.9 s | 158.8 s | 83 |
| ff, e792568 | warm | 1.5 s | 66.7 s | 21.3 s | 1.2 s | 90.7 s | 0 |

A warm corner's device characterisation (devices and fits) now takes 45 to 68 s on one core, and 63 to 90 s with the stack check. The same number of decks is loaded as before. Merging point sets into fewer decks would move ngspice's currents: the same 6,000 points read up to 7 parts in 10^12 apart when chunked by 6,000 instead of 2,000, from the first point past the old chunk's end (run K). So the cold run saves its time by reopening ngspice instead (doc/method.md, ngspice runner).

The main job runs the three corners at once, one worker each.

| corner | run P, cold | run C, cold | run W, warm | devices in P / C / W |
|---|---|---|---|---|
| tt_110C_1v80 | 709.7 s | 131.8 s | 78.2 s | 493.2 / 108.4 / 55.2 s |
| ss_110C_1v60 | 530.2 s | 109.2 s | 65.6 s | 340.0 / 85.8 / 43.1 s |
| ff_110C_1v95 | 866.8 s | 148.5 s | 86.6 s | 622.8 / 124.0 / 64.4 s |

Runs P, C and W wrote the same devices.json, devices_paper.json, components.npz and cells/ files at every corner, byte for byte. Their report.txt files differ only in the 13 lines that give seconds. tests/test_fit_golden.py holds a 64-window fit, its errors and a stack solve on it to tests/cases/fit_golden.json, bit for bit. Commit ef3c3c2 wrote the file first. Its generator wrote it again on commit 564b0dd, after the fold came to find its nodes from the top down, and only the last of the four stack solves moved, by one bit in its last place.

### Cell steps

Run E times each cell's steps on one core, the three corners at once, before the AC change (da2bc97) and after it (11b71f9). The capacitance step before is the ramp tables with their rate check and settings studies, and after it is the AC tables, the ramps of the worst vector and their checks. The model step is the characterised current model, and the junction step measures that one cell's junction and GIDL tables.

| corner | cell | pass | model before / after | junction before / after | capacitance before / after | structural before / after | cell total before / after |
|---|---|---|---|---|---|---|---|
| tt | nand3_1 | cold | 1.9 / 3.5 s | 2.3 / 2.7 s | 13.9 / 15.2 s | 51.5 / 47.0 s | 69.7 / 68.3 s |
| tt | nor2_2 | cold | 1.9 / 1.6 s | 3.4 / 2.7 s | 8.0 / 9.6 s | 24.1 / 24.2 s | 37.4 / 38.1 s |
| ss | nand3_1 | cold | 2.7 / 2.5 s | 2.3 / 2.2 s | 11.3 / 14.0 s | 40.1 / 41.8 s | 56.4 / 60.5 s |
| ss | nor2_2 | cold | 2.2 / 1.9 s | 3.1 / 2.6 s | 9.4 / 7.7 s | 20.8 / 21.1 s | 35.5 / 33.3 s |
| ff | nand3_1 | cold | 3.2 / 2.6 s | 3.8 / 3.4 s | 14.8 / 27.7 s | 48.6 / 53.4 s | 70.4 / 87.0 s |
| ff | nor2_2 | cold | 2.7 / 2.6 s | 4.0 / 4.2 s | 9.0 / 25.1 s | 23.6 / 25.8 s | 39.3 / 57.6 s |
| tt | nand3_1 | warm | 0.6 / 0.8 s | 0.7 / 0.9 s | 0.1 / 0.9 s | 45.8 / 51.2 s | 47.2 / 53.9 s |
| tt | nor2_2 | warm | 0.5 / 0.3 s | 1.0 / 0.7 s | 0.1 / 0.3 s | 19.6 / 17.3 s | 21.1 / 18.6 s |
| ss | nand3_1 | warm | 0.4 / 0.8 s | 0.5 / 0.8 s | 0.1 / 0.8 s | 37.8 / 42.8 s | 38.8 / 45.2 s |
| ss | nor2_2 | warm | 0.3 / 0.3 s | 0.8 / 0.8 s | 0.1 / 0.4 s | 16.8 / 21.5 s | 17.9 / 23.0 s |
| ff | nand3_1 | warm | 0.9 / 0.7 s | 1.1 / 0.7 s | 0.2 / 0.6 s | 48.2 / 36.2 s | 50.3 / 38.2 s |
| ff | nor2_2 | warm | 0.3 / 0.2 s | 0.7 / 0.6 s | 0.0 / 0.2 s | 19.6 / 20.5 s | 20.7 / 21.5 s |

- The structural study takes most of each cell's time, 17 to 53 s, cold or warm, because its folds are solved afresh on every run and nothing of them is cached. It is the larger part of the 113 s of nand3_1 and 55 s of nor2_2 in a cold main job on da2bc97 at tt.
- The AC tables cost about as much as the ramp tables at tt and ss. At ff an AC point costs about 2.8 ms against 0.9 ms at tt (run A), so the capacitance step there takes two to three times as long as before.
- Warm, the AC tables take up to 0.9 s to read from the cache, against 0.1 s before, because an entry holds every point's eleven frequencies.
- A step whose code did not change moved by up to a quarter between the two runs (the structural study at ff warm, 48.2 s against 36.2 s), so smaller differences are noise of this machine.
