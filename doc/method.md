# Method

These notes describe the method as it is built today. We fit off-state devices, fold them into series stacks, and characterise cells per input vector, all from our own ngspice runs on the sky130A models. The device model and the series fold follow "Dynamic Virtual Ground Voltage Estimation for Power Gating", sections 2.1 and 2.3.2, and the per-vector cell model follows its section 2.3. Capacitance, the footer, V0, the step-solver and the block are not built yet, and signoff/pending names them.

## Device model

The subthreshold channel current of an off device is

    I = I0 * exp(K1*VG + K2*VD - K3*VS) * (1 - exp(-VDS/vT))

with every voltage taken from the device's bulk rail. An NMOS is measured from ground. A PMOS voltage is taken as its drop below VDD (V' = VDD - V), so one set of positive exponents serves both kinds. The thermal voltage vT is kT/q at the corner's temperature.

The device circuit holds one instance of each geometry. The NMOS devices share drain, gate and source nodes with the bulk at ground. The PMOS nodes are driven by controlled sources to VDD minus the NMOS node voltages, with the bulk at VDD, so one sweep puts both kinds at the same frame voltages. Each (VS, VGS) pair is one DC sweep of the drain, set by `alter`.

The fitted current is the BSIM4 channel current of the instance (`@m.<instance>.m<model>[id]`), not a terminal current, because the drain terminal also carries junction current and GIDL. The junction and GIDL currents (`ibd`, `ibs`, `igidl`, `igisl`) are read from the same instance on the fit grid and kept beside the fit for the structural cell model.

We fit every (flavour, W, L) that the netlists of nand3_1, nor2_2, a21oi_1, o211ai_1, mux2_1 and xor2_1 use. A flavour that none of them uses is fitted at each cell geometry of its polarity. The footer device, nfet_g5v0d10v5 at W = 8 um and L = 0.5 um, is fitted too.

## Fit domain and grids

The domain is a box in the NMOS frame. Points whose drain would lie above VDD, or whose gate would lie below the lowest VVG or above VDD, are dropped from every grid.

| axis | from | to |
|---|---|---|
| VS | lowest VVG | V_high = VDD - 4 vT |
| VGS | -VDD | VGS_HIGH |
| VDS | 4 vT | VDD - VS |

| constant | value | use |
|---|---|---|
| LOWEST_VVG | -0.3 V | deepest VVG of any table |
| GRID_STEP | 0.1 V | fit grid step on each axis |
| VGS_HIGH | +0.5 V | a pass device near threshold |
| GATE_SEED | 2008 | seed of the gate set |
| LIMIT_PCT | 5 % | device, stack and cell limit |
| MAX_WINDOWS | 64 | windows a device |

- The fit grid spans each axis with both ends included, in equal steps of at most GRID_STEP.
- The staggered grid takes the mid-point between neighbouring fit-grid lines on every axis, half a step from the fit grid in each axis.
- The gate set is drawn once a corner, from GATE_SEED. It holds 256 points uniform over the domain and 4 points on the faces of each window of every device. It is measured in the same device circuit.

## The two levels

Both levels fit each window by least squares on ln I against (1, VG, VD, -VS), then refine the coefficients with lmfit on the relative error. The refinement is dropped where it raises the window's worst relative error, which least squares can do. Points with VDS below 4 vT are left out of every fit.

- **Paper.** One window over the whole domain, with the factor (1 - exp(-VDS/vT)) dropped from the model. This is the method as published, and we report it as a study.
- **Refined.** The factor is divided out of the data before the fit and kept in the model. We start from one window and split the worst window whose error at the staggered points is over LIMIT_PCT. A window splits along its longest axis, counted in fit-grid steps, at the grid line nearest its middle. Each half must hold at least 8 fit points that span all three axes and at least one staggered point, or the next axis is tried. Splitting stops when every window is within the limit, when MAX_WINDOWS is reached, or when no window over the limit can split.

A point outside every window takes the nearest window's coefficients.

## Writing a device and its gated figure

The staggered points decide both the splits and whether a device is written. A refined device is written to devices.json when its worst staggered error is within LIMIT_PCT. A device that misses is left out and stands on the miss list with its staggered error and window count. Paper-level models are written for every device, to devices_paper.json.

The gated figure comes from the gate set, which neither fitting nor splitting reads. For each flavour, `FLAVOUR_worst_pct` is the worst gate-set error over its written devices, and `FLAVOUR_all_worst_pct` the same over all its devices. `FLAVOUR_paper_worst_pct` is the paper level's worst gate-set error. Errors are |I_model / I_ngspice - 1|, and each flavour's refined gate-set errors are printed as a histogram in 0.5 % bins.

## Stack fold

A chain of n devices, listed from its top (drain end, at Va) to its bottom (at Vb) with gates at VG_i, is the linear system in logs

    ln I0_i + K1_i*VG_i + K2_i*V(i-1) - K3_i*V(i) = ln Is,   V(0) = Va, V(n) = Vb

With w_i = (product of K3_j for j < i) * (product of K2_j for j > i), B = sum of w_i and A = sum of w_i * (ln I0_i + K1_i*VG_i), the closed form is

    ln Is = (K2_1*w_1*Va + A - K3_n*w_n*Vb) / B

and the inner nodes follow from the top down. With equal exponents and every gate at VVG this is the paper's series result with its A and B sums.

Each device's window depends on its node voltages. We start with the nodes evenly spaced, take each device's window at its nodes, solve, and repeat until the choice of windows stops changing. The paper level is this closed form, and it fails if the windows still change after 8 passes.

The refined level keeps each device's factor. The bottom devices of a stack sit near 1 vT, where a fixed-point loop on the factor diverges, so the refined level brackets instead.

1. Start from the closed form, settled or not.
2. For a trial ln Is, find each node from the bottom up as the drain voltage at which its device carries Is, by brentq between just above its source and the chain's top. A node with no such voltage marks the trial as too small or too large.
3. The mismatch is the top device's ln current less ln Is. It is held at ±1000 where a node is missing, so that brentq always sees finite ends.
4. Bracket ln Is by steps of 1, 2, 4 and so on from the start, 12 expansions at most, then solve with brentq to 1e-13 in ln Is (nodes to 1e-15 V).
5. Every device's ln current must then agree with ln Is within 1e-9, or the fold fails.

## Stack check

The stack circuit holds, per flavour, chains of one to four off devices of one geometry. A flavour uses its most common geometry in the six cells, or the most common one of its polarity if no cell uses it, and the footer flavour uses the footer geometry.

- An NMOS chain runs from VDD down to VVG with every gate at VVG and the bulk at ground.
- A PMOS chain runs from VDD down to an output held at VVG with every gate and the bulk at VDD.

VVG is swept over the mid-points of the cells' fine grid (below). The reference is the bottom device's channel current. For each flavour we print the worst refined and paper errors over the four lengths, with the length and VVG of the refined worst, as `stack_FLAVOUR_worst_pct` and `stack_FLAVOUR_paper_worst_pct`.

## Characterised cell model

A cell has one circuit a corner. Each input pin is driven by a level source in series with a controlled copy of VVG, and `alter` sets a pin to `1` (at VDD), `0` (follows VVG) or `L` (at ground). VGND reaches the VVG source through a zero-volt source whose current is the measured pin current. VNB is at ground and VPWR, VPB are at VDD. Every 0/1 vector is characterised.

For each vector the pin current is swept against VVG on the fine grid, in steps of 0.025 V from the lowest VVG to the last step at or below V_high. The grid must hold VVG = 0. The pin current includes channel, GIDL and junction leakage.

The model is piecewise, each piece passing through the measured current at both its ends.

- Pieces are merged greedily from the lowest VVG. A piece grows by one grid point while every grid point inside it stays within 1 % of the measured current.
- A piece is I = Ii*exp(-Ki*V). Where its end currents differ in sign or one is zero, it is a straight line I = Ii - Ki*V and flagged. A piece whose Ii would leave the double range (|Ki*V| of 600 or more) is written as a flagged line too.
- Relative errors are taken against the larger of the measured current and a floor of 1 % of the vector's current at VVG = 0, so a zero crossing does not blow them up. A vector with no current at VVG = 0 fails.

The summary prints, per vector, the current at VVG = 0, the piece count, the flagged count and the worst error with its VVG. A cell whose worst error is within LIMIT_PCT is written in amperes to cells/, one file a cell (nand3_1.json), and a cell that misses stands on the miss list.

## Cell check

Each vector is checked at the mid-points of the fine grid and at 16 off-grid VVG points drawn uniformly over the grid's range. The off-grid generator is seeded with 2008 plus the vector's index. The reference is a direct run in the same cell circuit, and the error uses the same floor. `CELL_worst_pct` is the worst over all vectors, and the errors are printed as a histogram.

## ngspice runner

We drive libngspice.so.0 through ctypes. libngspice keeps global state, so a process holds one session, and the main job runs each corner in its own worker process with `set num_threads=1`.

- Every deck sets `gmin=1e-18` and `abstol=1e-18`. The defaults would swamp currents of a few fA with gmin's current across every junction and hide them below abstol.
- Output is read for every analysis. A line of a fallback or a failed step (`transient op`, `gmin stepping failed`, `source stepping failed`, `singular matrix`, `timestep too small`, `no convergence`, `iteration limit`, `simulation(s) aborted`, `doanalyses`, `trouble with`) voids the sweep, and so does any error line. Where Newton, gmin stepping and source stepping all fail, ngspice can end in a short transient operating point and report success with wrong currents, which is why we refuse these lines.
- Every point of a voided sweep is solved again by continuation, a short DC sweep of 8 steps from its neighbour. If that sweep also prints such a line, the run fails. A one-point sweep has no neighbour and fails at once.
- The device circuit holds a sentinel, an nfet_01v8 of 0.65/0.15 with its drain at a fixed 1 V and gate, source and bulk at ground. Its current may move by at most one part in a million across each sweep. A sentinel that moves voids the sweep like a fallback line, and one that still moves after continuation fails the run.
- A result that needed continuation is never cached.

## Cache

Results are cached under build/cache by SHA-256 over three parts.

- The deck text with every `.include`, `.inc` and `.lib` line replaced by the content of its file, recursively. The model files come in through the header's includes, so their content is in the key, and an included file's path is not.
- The analysis commands in order, which are the `save` line and each sweep's `alter` lines and `dc` command.
- The ngspice version from its banner.

So a netlist included from another folder still hits, and a netlist edited at the same path misses. An entry is written to a temporary name and renamed. An entry that does not load, or holds the wrong number of sweeps, is simulated again. `LEAKFIT_CACHE` moves the cache.
