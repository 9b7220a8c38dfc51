# Results

These are the figures of the device fits, stack folds and characterised cell models at the three corners. Every figure comes from one of the runs below, on commit 75d1dbd unless named otherwise. The benches and the main job characterise separately and agree to the last printed digit.

| run | command | gives |
|---|---|---|
| S | `signoff run signoff/leakfit.toml` (benches devices and cells, one run a corner) | the gated and stretch figures |
| M | `python3 -m leakfit run` (the main job, three corner workers) | windows, staggered errors, per-vector tables, wall times |
| M2 | the main job again, on commit 0375368, whose report also counts judged stack points per chain length | those counts; every other figure equal to run M |
| T | `python3 -m pytest -s tests/test_timing.py` | DC timing of each corner circuit |

Errors are worst absolute percentage errors against direct ngspice runs at points that no fit read. The device figures are taken on the seeded gate set, the stack figures at VVG points 12.5 mV off a 25 mV grid, and the cell figures at the mid-points of the 1 mV grid and 16 seeded off-grid points per vector. doc/method.md gives the definitions.

## Devices

Worst unseen error of each flavour, run S. The refined figure covers the written devices. A PMOS flavour has no written device, so its refined figure covers every device and stands on a stretch row.

| flavour | tt refined | ss refined | ff refined | tt paper | ss paper | ff paper |
|---|---|---|---|---|---|---|
| nfet_01v8 | 4.55 | 4.47 | 4.09 | 172 | 156 | 169 |
| nfet_01v8_lvt | 4.36 | 4.06 | 4.49 | 92.9 | 78.5 | 80.5 |
| nfet_g5v0d10v5 | 3.75 | 3.93 | 3.53 | 60.7 | 55.7 | 65.0 |
| pfet_01v8 (not written) | 10.45 | 7.05 | 13.21 | 201 | 155 | 186 |
| pfet_01v8_hvt (not written) | 5.06 | 4.96 | 6.79 | 160 | 111 | 170 |

Per device, run M. A device is written when its staggered error is within 5 %.

| device | windows tt / ss / ff | staggered % tt / ss / ff | unseen % tt / ss / ff |
|---|---|---|---|
| nfet_01v8 0.42/0.15 | 403 / 332 / 481 | 3.97 / 3.93 / 3.98 | 4.22 / 4.08 / 4.05 |
| nfet_01v8 0.65/0.15 | 393 / 342 / 456 | 3.90 / 3.97 / 3.91 | 4.55 / 4.47 / 4.09 |
| nfet_01v8_lvt 0.42/0.15 | 431 / 349 / 478 | 3.91 / 3.96 / 3.97 | 4.30 / 4.06 / 4.49 |
| nfet_01v8_lvt 0.65/0.15 | 428 / 356 / 457 | 3.83 / 3.96 / 3.96 | 4.36 / 4.04 / 4.15 |
| nfet_g5v0d10v5 8/0.5 | 206 / 170 / 255 | 3.97 / 3.83 / 3.86 | 3.75 / 3.93 / 3.53 |
| pfet_01v8 0.42/0.15 | 512 / 512 / 512 | 7.25 / 6.40 / 21.72 | 8.26 / 6.49 / 13.21 |
| pfet_01v8 1/0.15 | 512 / 512 / 512 | 11.45 / 6.62 / 22.17 | 10.45 / 7.05 / 13.09 |
| pfet_01v8_hvt 0.42/0.15 | 512 / 339 / 512 | 5.98 / 5.43 / 6.09 | 5.06 / 4.20 / 6.79 |
| pfet_01v8_hvt 1/0.15 | 512 / 386 / 512 | 6.27 / 5.95 / 6.61 | 4.69 / 4.96 / 6.39 |

- The NMOS flavours are written at every corner. No PMOS device meets 5 % at its staggered points within 512 windows, so none is written, and each stands on signoff/pending with its errors.
- The paper level, one window over the domain with the factor dropped, misses by 56 to 201 % across the whole domain. It is a study figure.
- Before commit aedb946 the refined fit split on the staggered points to 5 % and the gate set drew face points from every device's windows. A development run at tt of that code read 6.3 to 8.1 % unseen on the NMOS devices that its staggered points had passed, which is the second review's case on devices. The split set now reads window faces and edges, and the split target is 4 %.

## Stacks

Worst error of the refined fold against direct chains of one to four devices, run S. The paper column is the closed form with paper-level fits.

| flavour | tt | ss | ff | paper tt / ss / ff |
|---|---|---|---|---|
| nfet_01v8 0.65/0.15 | 3.52 | 3.42 | 3.13 | 82.0 / 92.7 / 67.3 |
| nfet_01v8_lvt 0.65/0.15 | 2.88 | 3.25 | 3.36 | 95.3 / 88.2 / 222 |
| nfet_g5v0d10v5 8/0.5 | 3.14 | 2.80 | 3.59 | 224 / 204 / 239 |
| pfet_01v8 1/0.15 (stretch) | 6.67 | 2.06 | 8.25 | 96.6 / 96.1 / 98.4 |
| pfet_01v8_hvt 1/0.15 (stretch) | 3.17 | 4.47 | 4.68 | 69.8 / 59.8 / 88.4 |

A point is judged only where the chain's top and bottom devices carry the same channel current within 1 %. Judged points per chain length (1/2/3/4 devices, of 79 VVG points at tt, 71 at ss and 85 at ff), run M2:

| flavour | tt | ss | ff |
|---|---|---|---|
| nfet_01v8 | 79/5/1/1 | 71/2/0/1 | 85/14/3/1 |
| nfet_01v8_lvt | 79/35/13/5 | 71/10/2/1 | 85/85/57/27 |
| nfet_g5v0d10v5 | 79/44/28/21 | 71/33/21/14 | 85/54/39/29 |
| pfet_01v8 | 79/79/79/79 | 71/71/71/71 | 85/85/85/84 |
| pfet_01v8_hvt | 79/79/0/0 | 71/0/0/0 | 85/85/85/85 |

- The worst NMOS stack points are single devices at the edges of the VVG range. With the refined domain cut at 4 vT, nfet_g5v0d10v5 chains of four read 7.2 % at tt (a development run before commit aedb946), because their bottom devices sit at 0.5 vT. The refined domain now reaches vT/4.
- For nfet_01v8 the inner junctions carry more than 1 % of a chain's current almost everywhere, so its stack row checks chains of two to four at only a few points near VVG = 0. This weakness stands on signoff/pending as weak:stack-scope until the structural level adds the junctions.

## Cells

Worst error of the characterised model over every 0/1 vector, run S.

| cell | tt | ss | ff |
|---|---|---|---|
| nand3_1 | 4.48 | 1.28 | 1.02 |
| nor2_2 | 1.09 | 1.68 | 1.00 |

Per vector at tt, run M. I(0) is the VGND pin current at VVG = 0.

| cell | vector | I(0) pA | pieces | linear | worst % | at VVG |
|---|---|---|---|---|---|---|
| nand3_1 | 000 | 0.4285 | 29 | 8 | 4.48 | 0.006 |
| nand3_1 | 001 | 1.3136 | 32 | 9 | 1.00 | 1.052 |
| nand3_1 | 010 | 1.1854 | 31 | 7 | 1.01 | 0.009 |
| nand3_1 | 011 | 13.2098 | 34 | 4 | 1.00 | 1.045 |
| nand3_1 | 100 | 1.2737 | 31 | 8 | 1.00 | 1.431 |
| nand3_1 | 101 | 10.3836 | 32 | 4 | 1.00 | 0.960 |
| nand3_1 | 110 | 10.0259 | 36 | 3 | 1.00 | 0.966 |
| nand3_1 | 111 | 45.1453 | 38 | 4 | 1.00 | 0.904 |
| nor2_2 | 00 | 52.8452 | 36 | 2 | 1.00 | 0.825 |
| nor2_2 | 01 | 27.9895 | 36 | 1 | 1.00 | 0.835 |
| nor2_2 | 10 | 29.1401 | 34 | 3 | 1.09 | 1.518 |
| nor2_2 | 11 | 12.3965 | 30 | 5 | 1.08 | 0.099 |

- The nand3_1 vectors with a single high input, and 000, change sign near VVG = 0. Their error floor is 1 % of a small I(0), so they set the cell's worst figure. On the plan's 25 mV grid, nand3_1 001 read 407 % at 13 mV (a development run at tt before commit aedb946). The 1 mV grid and lines for pieces steeper than 100 /V hold it to 1 %.
- At ff the pin currents at VVG = 0 are 3 to 31 times those at tt (nand3_1 111 reads 1406 pA).

## Wall time and DC timing

| corner | devices bench, run S | main job corner, run M |
|---|---|---|
| tt_110C_1v80 | 247 s | 243 s |
| ss_110C_1v60 | 177 s | 178 s |
| ff_110C_1v95 | 319 s | 324 s |

The cells bench took about 2 s a corner in run S, because run M had left its ngspice results in the cache. Run T loads each corner circuit and runs 100 DC points in 0.5 to 2.1 s, with the load included.
