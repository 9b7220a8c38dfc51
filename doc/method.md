# Method

These notes describe the method as it is built today. We fit off-state devices, fold them into series stacks, and characterise cells per input vector, all from our own ngspice runs on the sky130A models. The device model and the series fold follow "Dynamic Virtual Ground Voltage Estimation for Power Gating", sections 2.1 and 2.3.2, and the per-vector cell model follows its section 2.3. Capacitance tables come from AC runs. The footer's current, V0, the step-solver and the block are not built yet, and signoff/pending names them.

## Device model

The subthreshold channel current of an off device is

    I = I0 * exp(K1*VG + K2*VD - K3*VS) * (1 - exp(-VDS/vT))

with every voltage taken from the device's bulk rail. An NMOS is measured from ground. A PMOS voltage is taken as its drop below VDD (V' = VDD - V), so one set of positive exponents serves both kinds. The thermal voltage vT is kT/q at the corner's temperature.

The device circuit holds one instance of each geometry. The NMOS devices share drain, gate and source nodes with the bulk at ground. The PMOS nodes follow VDD minus the NMOS node voltages through controlled sources, with the bulk at VDD, so both kinds see the same frame voltages at every point.

Every point set (the fit grid, the split set, the gate set and the off currents) is measured as one DC sweep of an index source. Each NMOS frame node is a B-source `pwl(v(index), ...)` that lists the node's voltage at each index, so one sweep visits any list of points. A set goes out in chunks of POINT_CHUNK points, one deck a chunk. A point that lies outside a device's domain is measured and then dropped for that device.

The fitted current is the BSIM4 channel current of the instance (`@m.<instance>.m<model>[id]`), not a terminal current, because the drain terminal also carries junction current and GIDL. The junction and GIDL currents (`ibd`, `ibs`, `igidl`, `igisl`) are read from the same instance on the fit grid and kept beside the fit for the structural cell model. They are not fitted yet.

We fit every (flavour, W, L) that the netlists of nand3_1, nor2_2, a21oi_1, o211ai_1, mux2_1 and xor2_1 use. A flavour that none of them uses is fitted at each cell geometry of its polarity. The footer device, nfet_g5v0d10v5 at W = 8 um and L = 0.5 um, is fitted too.

## Fit domain and grids

Real nodes lie between LOWEST_VVG and VDD. A frame voltage therefore lies between a low rail and a high rail that differ by polarity.

| polarity | low rail | high rail |
|---|---|---|
| NMOS | LOWEST_VVG | VDD |
| PMOS | 0 | VDD - LOWEST_VVG |

The domain is a box in frame voltages. Points whose gate would lie outside the rails, or whose drain would lie above the high rail, are dropped from every set.

| axis | from | to |
|---|---|---|
| VS | low rail | high rail - 4 vT |
| VGS | -VDD | VGS_HIGH |
| VDS | LOWEST_VDS | high rail - low rail |

| constant | value | use |
|---|---|---|
| LOWEST_VVG | -0.45 V | deepest VVG of any table |
| LOWEST_VDS | vT/4 refined, 4 vT paper | lowest VDS of the domain |
| GRID_STEP | 0.1 V | fit grid step |
| VGS_HIGH | +0.5 V | a pass device near threshold |
| FLOOR_DECADES | 8 | domain floor below the off current |
| POINT_CHUNK | 2000 | points a device deck |
| GATE_SEED | 2008 | seed of the NMOS gate set |
| BEND_PCT | 1.5 % | sag between two lines that adds a mid-line |
| BEND_LEVELS | 2 | rounds of mid-lines |
| SPLIT_PCT | 4 % | split target on the split set |
| LIMIT_PCT | 5 % | device, stack and cell limit |
| MAX_WINDOWS | 2048 | windows a device |
| BLEND | 0.02 V | blend width at a shared face |

The lowest VVG lies below the deepest sleep-entry kick with margin. Blocks of nand3_1 and nor2_2 with the paper's footer sizing kick VVG to -0.30 to -0.37 V at every corner, so a range that starts at -0.3 V would leave every such block's V0 outside it. Below about -0.3 V the sources and drains on VGND are forward biased against the grounded bulk, and the cells' pin current carries that forward junction current as measured.

The refined level's domain reaches down to vT/4, where the bottom devices of stacks sit. The paper level keeps 4 vT, as published. The factor alone does not carry a fit made above 4 vT down to there. Fitted only above 4 vT, nfet_g5v0d10v5 at tt read 10 to 13 % high at 0.25 to 0.5 vT (a development run before commit aedb946).

A point more than FLOOR_DECADES decades below the device's off current (VS = 0, VGS = 0, VDS = VDD) leaves that device's domain in every set. BSIM4 clamps its subthreshold exponent there. At tt, nfet_g5v0d10v5 reads a flat 1.15e-20 A below VGS = -1.2 V at VS = 1.15 V (a development run before commit aedb946).

ln I bends into that clamp over the decade above it. With the floor at 9 decades, pfet_01v8_hvt 0.42/0.15 at ss read 6.19 % at a staggered point 8.69 decades below its off current, and pfet_01v8 0.42/0.15 read 6.28 % at 8.89 decades, while no staggered point of either above 8 decades read more than 4.00 % (development runs of this grid, before the floor moved to 8 decades). Such currents lie near 1e-21 A, far below the 1 % of a cell's current at VVG = 0 that the cell checks use as their floor.

- Each polarity has base lines GRID_STEP apart, with its domain's ends added. VS lines run up from the low rail, VGS lines sit on multiples of GRID_STEP, and VDS lines run down from the rail span (high rail less low rail), so the VG floor (VS + VGS = low rail) and the VD ceiling (VS + VDS = high rail) pass through grid nodes. Below 4 vT the VDS lines halve, at 4, 2, 1, 0.5 and 0.25 vT.
- Each polarity then refines its own lines where ln I bends (below). A polarity's fit grid is every crossing of its lines that lies in its domain.
- The split set is the polarity's half-step lattice without the fit points. Its points lie half a step off the grid in one, two or all three axes, so it reads window faces and edges as well as interiors.
- The staggered points are the part of the split set that lies half a step off in all three axes.
- The gate set is drawn for each device after its splits, and no fit reads it. It holds 256 points uniform over the domain, seeded with GATE_SEED for NMOS and GATE_SEED + 1 for PMOS and shared by the devices of a polarity, and 4 points on the faces of each of the device's own windows. The gate points of a polarity are measured in one sweep.

## Grid lines that follow the bend

At 110 C, ln I of the PMOS bends by 35 to 42 /V^2 along VGS in moderate inversion, a sag of 4 to 5 % over one 0.1 V step. No log-linear window can take out a bend that lies between two grid lines, and the cells bias their PMOS there, so the domain is not cut. Instead each polarity's lines follow the bend where it is measured.

- Every point half a step off the lines in one axis, with the other two on lines, is a probe. Its sag is ln I at the probe less the mean of ln I at the two neighbouring line points, with the factor (1 - exp(-VDS/vT)) divided out. A polarity reads the worst sag over its devices, at points above each device's floor.
- An interval whose sag exceeds BEND_PCT gets its mid-line, and its two halves are probed again. There are at most BEND_LEVELS rounds, so a 0.1 V step halves at most twice.
- The domain's VG floor and VD ceiling cut the VS-VGS and VS-VDS cells along a diagonal. Along it the source moves while the gate or drain stays put, and a window near the edge has only the diagonal's nodes to fit. Every line added is therefore mirrored across both edges: a gate line onto VS across the VG floor (VS = low rail - VGS), a drain line onto VS across the VD ceiling (VS = high rail - VDS), and every VS line added, by the bend or by a mirror, onto VGS and VDS the same way, where the mirror lies in the domain and is not a line yet. Without mirrored lines, pfet_01v8 1/0.15 at ff stopped with no split left at 6.34 % staggered, on a point of the VG floor that lay between nodes (a development run with splits along the longest axis).

Every point set of a corner goes through one point store, so a point that two sets share is simulated once. The report prints each polarity's line counts and the lines that the bend added.

## The two levels

Both levels fit ln I against (1, VG, VD, -VS) in each window.

- **Paper.** One window over the paper domain, with the factor (1 - exp(-VDS/vT)) dropped from the model. The window is fitted by least squares, then refined with lmfit on the relative error. The refinement is dropped where it raises the window's worst relative error, which least squares can do. This is the method as published, and we report it as a study.
- **Refined.** The factor is divided out of the data before the fit and kept in the model. The level is held to a worst error, so each window is fitted for the least worst log residual, a Chebyshev fit solved as a linear program by HiGHS.

The refined level starts from one window over the domain. While the split set reads above SPLIT_PCT, the worst window splits.

- On each axis a window is cut at the grid line nearest the middle of the points inside it, the lower line on a tie. Only lines that lie strictly between the box's points count.
- Each half must hold a split point strictly inside it, on none of its faces, so that the half is judged.
- Of the cuts that qualify, the one whose two halves read the least worst error on the split set wins, each half judged by its own law without the blend. Cuts within a part in 1e9 of each other are equal, and an equal cut goes to the axis with more grid steps.
- A window's fit points are the fit grid's points inside its box. Where fewer than 8 of them span all three axes, the box is grown by one grid line on every side, as often as it takes, and the points inside the grown box are fitted. A box cut by the VD ceiling, the VG floor or the current floor can hold a few points on one line, too few to fit, and without the growth such a window could never split. The window's own box stays as it was.
- A window that cannot split on any axis is remembered and skipped, and the next worst window is tried.
- Splitting stops when every window is within SPLIT_PCT, when MAX_WINDOWS is reached, or when no window over the target can split.

A refined corner fits 18,000 to 20,000 windows, most of them halves of cuts that lose, so the fit is built for speed. None of the following changes a figure, and a test holds a 64-window fit's windows, errors and chain currents to those of commit ef3c3c2.

- Box searches index each point set as a dense array over its distinct axis values, so a box's points come from one slice.
- A half's fit points are found once, and the half is checked and fitted on them.
- A cut loses once either half reads no better than the best cut so far, so its second half is fitted only while the cut can still win.
- Each window's program goes straight to the HiGHS that scipy ships, with the options that `linprog(method="highs")` passes, one solver a process. linprog's own checks took about half of each call. Presolve is off. HiGHS's presolve removes nothing from these programs, as its log says for each of the 1,849 programs of an nfet_01v8 0.42/0.15 fit at tt (run H in doc/results.md), and then solves the program as given. A test holds the result equal to linprog's bit for bit.
- After a split, only the split points within the blend of the old window are judged again, against the windows within reach of it.

The split target lies below LIMIT_PCT because the split set's worst points sit on the domain's cut edges, while the write decision reads the staggered points. MAX_WINDOWS departs from the plan's 64 windows, which left nfet_01v8 0.65/0.15 at about 9 % at tt over the plan's domain (a development run before commit aedb946). pfet_01v8 needs the most windows, because it sits in moderate inversion over much of the domain at 110 C.

A point takes the exponents of the window that holds it. Within BLEND of a shared face, they are averaged with those of the neighbouring windows, each weighted down linearly with the point's distance outside it, so the current has no step at the face. A step would leave a stack's node solve with no root. A point outside the fitted box is first moved onto it. The scalar path (`_point_exponents`) applies the same law to one point for the solves that call it point by point.

A model keeps its windows in buckets, a 32 by 32 by 32 grid over the fitted box, each bucket listing the windows that reach it within BLEND. A point is weighed against its bucket's windows only. Its weights are then spread back over every window before they are summed and applied, so the sums run in the same order as a search of all windows and give the same bits. A model whose windows leave a bucket empty is searched whole.

BLEND was 0.05 V while windows were a grid step or more wide. The bend lines make windows as narrow as 0.025 V, and a 0.05 V blend then mixes in the laws of windows two or three steps away, each extrapolated past its box. On the same windows of pfet_01v8_hvt 1/0.15 at tt, the gate set read 5.43 % with a 0.05 V blend, 4.16 % with 0.02 V and 6.77 % with none (a development run of this grid with the floor at 9 decades).

## Writing a device and its gated figure

A refined device is written to devices.json when its worst error at the staggered points is within LIMIT_PCT. A device that misses is left out and stands on the miss list with its staggered error, its gate-set error and its window count. Paper-level models are written for every device, to devices_paper.json.

The gated figure comes from the gate set, over its points above the floor. For each flavour, `FLAVOUR_worst_pct` is the worst gate-set error over its written devices, and `FLAVOUR_all_worst_pct` the same over all its devices. `FLAVOUR_paper_worst_pct` is the paper level's worst over the gate points in the paper domain. Errors are |I_model / I_ngspice - 1|. Each flavour's refined gate-set errors are printed as a histogram in 0.5 % bins up to 10 %, with one row for all errors above.

## Stack fold

A chain of n devices, listed from its top (drain end, at Va) to its bottom (at Vb) with gates at VG_i, is the linear system in logs

    ln I0_i + K1_i*VG_i + K2_i*V(i-1) - K3_i*V(i) = ln Is,   V(0) = Va, V(n) = Vb

With w_i = (product of K3_j for j < i) * (product of K2_j for j > i), B = sum of w_i and A = sum of w_i * (ln I0_i + K1_i*VG_i), the closed form is

    ln Is = (K2_1*w_1*Va + A - K3_n*w_n*Vb) / B

and the inner nodes follow from the top down. With equal exponents and every gate at VVG this is the paper's series result with its A and B sums.

Each device's exponents depend on its node voltages. We start with the nodes evenly spaced, take each device's exponents at its nodes, solve, and repeat until the exponents stop changing. The paper level is this closed form, and it fails if they still change after 8 passes.

The refined level keeps each device's factor. The bottom devices of a stack sit at a VDS of a few vT or less, where a fixed-point loop on the factor diverges, so the refined level brackets instead. The solve is vectorised over points, and every search below runs on all points at once, each with its own bracket. The searches use the Illinois form of regula falsi, which halves the value kept at an end that stays put twice.

The nodes are solved as sources because a fitted law falls steeply with its source, through K3 and the factor, while it need not rise everywhere with its drain. Where two windows blend, ln I can dip by a few parts in 10^4 over a few mV of drain (nfet_01v8 0.65/0.15 at tt near VD = 1.46 V, with the gate and source at -0.01 V). A search on the drain then chose between roots, and the nand3_1 (1,1,0) and nor2_2 (1,0) chains with their pass devices did not balance, by up to 0.30 in ln (run S). Solved from the top down, the stack check of run V's models reads the same figures to the printed digits at all three corners (run S).

1. Start each point from the closed form, settled or not.
2. For a trial ln Is, find each node from the top down as the source voltage at which the device above it carries Is, between the chain's bottom and just below that device's drain, to 1e-15 V. A node with no such voltage marks the trial as too small or too large.
3. The mismatch is the bottom device's ln current less ln Is, held within ±1000 and at ±1000 where a node is missing, so the search always sees finite ends.
4. Bracket ln Is by steps of 1, 2, 4 and so on from the start, 12 expansions at most, then solve to 1e-13 in ln Is. A search that has not settled in 200 passes fails.
5. Every device's ln current must then agree with ln Is within 1e-9, or the fold fails.

## Stack check

The stack circuit holds, per flavour, chains of one to four off devices of one geometry. A flavour uses its most common geometry in the six cells, or the most common one of its polarity if no cell uses it, and the footer flavour uses the footer geometry.

- An NMOS chain runs from VDD down to VVG with every gate at VVG and the bulk at ground.
- A PMOS chain runs from VDD down to an output held at VVG with every gate and the bulk at VDD.

VVG is swept over points 12.5 mV off a 25 mV grid (CHECK_STEP) across the cells' range, and every point of every chain is judged. The reference is the bottom device's channel current.

The chains are channel-only, so that the fold, which carries one channel current down the chain, has one current to match.

- Every chain device has junctions of area and perimeter 1e-9 (in the kit's um units). Placed without any, BSIM4 gives each inner node a default junction current that no cell has, and a three-high nfet_01v8 chain at 0.1 V then carries 9.4 % more in its top device than in its bottom one.
- The stack deck sets gmin to 1e-21 S. The project's 1e-18 S puts 1.8e-18 A across each junction at VDD, which took 2.7 % of a four-high nfet_01v8 chain's current near 1.6 V at tt.
- The stack deck sets reltol to 1e-4. At the default 1e-3 the inner nodes carry the current only to within a fraction of a percent of their voltage, and the top and bottom of a four-high chain read up to 1.8 % apart. At 1e-5 the sweep no longer converges.

The report prints, per flavour, the worst disagreement of a chain's top and bottom channel currents over all points, so the reference's own spread stands beside each figure. Real junctions come into the structural level, which takes them from the extracted cell netlists and is not built yet.

For each flavour we print the worst refined and paper errors over all points of the four lengths, the length and VVG of the refined worst, and the points judged per length. `stack_FLAVOUR_worst_pct` is the gated figure, printed for flavours whose stack-geometry device is written. `stack_FLAVOUR_all_worst_pct` gives the same error for every flavour, and `stack_FLAVOUR_paper_worst_pct` the paper level's.

## Characterised cell model

A cell has one circuit a corner. Each input pin is driven by a level source in series with a controlled copy of VVG, and `alter` sets a pin to `1` (at VDD), `0` (follows VVG) or `L` (at ground). VGND reaches the VVG source through a zero-volt source whose current is the measured pin current. VNB is at ground and VPWR, VPB are at VDD. Every 0/1 vector is characterised.

For each vector the pin current is swept against VVG on the fine grid, in steps of FINE_STEP = 1 mV from the lowest VVG to the last step at or below V_high = VDD - 4 vT. The grid must hold VVG = 0. The pin current includes channel, GIDL and junction leakage.

The model is piecewise, each piece passing through the measured current at both its ends.

- Pieces are merged greedily from the lowest VVG. A piece grows by one grid point while every grid point inside it stays within 1 % of the measured current.
- A piece is I = Ii*exp(-Ki*V). Where its end currents differ in sign or one is zero, it is a straight line I = Ii - Ki*V and flagged.
- Each grid interval across which the pin or supply current changes sign is read again in steps of CROSSING_STEP = 0.1 mV. The finer interval that holds the crossing is a flagged line of its own, and the merge runs on each side of it. Beside a crossing the current is the difference of two leakages and bends within the millivolt while its floor is small, so a line through the 1 mV ends missed nand3_1 LLL at ss by 15.8 % of its floor (run XB in the Results note).
- A piece steeper than SLOPE_LIMIT = 100 /V lies beside a zero crossing and is written as a flagged line. So is a piece whose Ii would leave the double range (|Ki*V| of 600 or more).
- Relative errors are taken against the larger of the measured current and a floor of 1 % of the vector's current at VVG = 0, so a zero crossing does not blow them up. A vector with no current at VVG = 0 fails.

The step is this fine because a 25 mV grid missed nand3_1 001 at tt by 407 % at 13 mV, beside a zero crossing where that floor is small (a development run before commit aedb946).

The summary prints, per vector, the current at VVG = 0, the piece count, the flagged count and the worst check error with its VVG. A cell is written in amperes to cells/, one file a cell (nand3_1.json), when its worst check error over all its vectors is within LIMIT_PCT. A cell that misses is left out, and its file from an earlier run is removed, so cells/ never holds a missed cell. It stands on the miss list with its worst error.

## Supply current

The same sweep reads the current that the supply source delivers into VPWR and VPB, and each vector gets a second piecewise model of it, fitted and judged like the pin current with its floor at 1 % of its own value at VVG = 0. A cell is written only when both models hold the limit, and `CELL_supply_worst_pct` is gated at 5 %. The file holds the supply models under `supply`, beside the pin models under `vectors`.

The two currents differ because VNB sits at ground. Below 0 V the diffusions on VGND are forward-biased against the substrate, and most of the pin current comes from there: nand3_1 000 at tt draws 1,001 pA out of its VGND pin at -0.25 V, and 2.9 pA from the supply (run G in the Results note). Above 0 V part of the supply current leaves through the same junctions instead. The VVG trajectory is set by the pin current and the saved energy by the supply current.

## Cell check

Each vector is checked at the mid-points of the fine grid and at 16 off-grid VVG points drawn uniformly over the grid's range. The off-grid generator is seeded with 2008 plus the vector read as a base-3 number with digits 0, 1 and L, so 000 takes 2008 and 00L takes 2010. The reference is a direct run in the same cell circuit, and the error uses the same floor. `CELL_worst_pct` is the worst over all vectors, and the errors are printed as a histogram in the same bins as the devices'.

Within about 0.1 mV of a zero crossing the current lies below the floor, which then sets the error, and the mid-points and seeded points land there only by chance. So every grid interval in which a written pin or supply model changes sign is read again in steps of CHECK_STEP = 10 uV, starting half a step in, so that no point is one the fit read. `CELL_crossing_worst_pct` is the worst over the pin and supply models of every vector, gated at 5 %, and a cell is written only when it holds this row as well. A cell none of whose models changes sign prints no crossing figure, so its row reads as not measured.

## Structural cell model

The structural model derives a vector's VGND pin current from the device fits, as the paper's section 2.3 does. It is a study. The solver will use the characterised model, and the structural figures gate nothing.

- **Off network.** A single static stage leaks through the network that is off. With Y high that is the pull-down, between Y at VDD and VGND at VVG. With Y low it is the pull-up, between VPWR and Y, which sits at VVG through the on pull-down. A vector whose output is driven by both networks or by neither fails.
- **Merging.** Parallel devices with the same two nodes, gate, flavour and geometry become one member of count m, whose model adds ln m to every window's ln I0.
- **Branches.** Every path from Y to the network's rail through the merged members is a branch. Branches that share an inner node fail, because a sum of series folds cannot take them. So does a branch that is on from end to end.
- **Reduction.** An on device below the topmost off device of a branch is a short, because its source sits at or near its own rail and it is at full drive. An on device above it passes the far rail down only to about a threshold below, so it stays in the chain with its gate at its rail (design review, DR-1). The nodes that a short joins become one node of the chain.
- **Gates.** An input at `1` is at VDD and one at `0` at VVG. PMOS voltages are taken as drops below VDD, as in the device frame.

The two levels differ as the device levels do.

| level | chains | fold | device models | components |
|---|---|---|---|---|
| paper | those with the fewest off devices | closed form, no factor | paper level, every device | none |
| refined | every branch | bracketed, factor kept | refined, written devices only | junction and GIDL of every diffusion whose current reaches the pin |

At the refined level every diffusion's junction and GIDL current leaves its node into the bulk, with its sign, from the tables below.

- A diffusion on a node tied to VGND through on NMOS devices is drawn through the pin in full. Y counts when it is low.
- A diffusion on an inner node of an off chain enters the chain's KCL. The device above the node carries the current of the device below plus the node's. The pin takes the pull-down's bottom device current, or the pull-up's top device current, which flows into Y.
- Diffusions on nodes at VDD are fed from VPWR and do not count.

The chain with KCL is solved like the fold. For a trial current in the top device, each node is found from the top down, and the node's own current is taken off what the device below must carry. An upper node that takes all of the trial current marks the trial as too small. The last inner node of a pull-down may fall below VVG, down to the lowest VVG, where the bottom device runs in reverse and feeds that node's junctions from VGND. Its mismatch is therefore taken on the signed current, scaled by the trial current, and its balance is held to 1e-6 of the top device's current, because a forward junction there can make it a million times more sensitive to ln Is than ln Is itself. Where an upper node would also have to fall below VVG, the chain has no solution. That vector's refined level is then left without a figure and the report says so. A vector is tried on every 50th point first, so that one without a solution fails in seconds rather than after every point's search has run to its limit.

The paper's derivation also takes every node tied to VGND to sit at VVG. Near the top of the range the on NMOS devices that tie them lose their drive (VGS = VDD - VVG), so those nodes, and Y when it is low, part from VVG. The structural error shows where this matters.

Each vector is judged at the characterised model's unseen points with its floor. The report names the chain that carries most of the refined channel current at VVG = 0 and at the vector's highest grid point, and the share of the pin current that the junction and GIDL terms make there. `CELL_structural_worst_pct` and `CELL_paper_worst_pct` are the worst over the vectors, printed on stretch rows. A vector that a level cannot derive leaves that level of the cell without a figure and says why.

## Junction and GIDL tables

The refined structural level needs each diffusion's junction and GIDL current at the cell's own junction geometry. The device fits run on instances without junction geometry, so their stored components (components.npz) do not serve. We measure them per distinct (flavour, W, L, AD, AS, PD, PS) among the characterised cells' transistors, in a device-level circuit, never in the cell.

Each such geometry has one instance whose drain and source meet a swept node X through a zero-volt source each, with its gate on a second swept node G. No channel current flows, and the instance's BSIM4 ibd, ibs, igidl and igisl are read at once. Each diffusion has its own branch, so its reading settles to reltol on its own current. When a shared branch carried a much larger current, a forward NMOS junction read 0.9 % off (run J).

- **Axes.** Both are real node voltages from the lowest VVG (-0.45 V) to VDD, because every node of a cell lies there.
- **Junction.** One dimension in X on 1 mV steps, linear in the signed current, read with the gate at 0 V. On 5 mV steps the PMOS junction missed by 2.9 % just below VDD, near zero bias (run J).
- **GIDL.** Two dimensions on 25 mV steps, bilinear in ln |I| where a cell's four corners share a sign and none is zero, bilinear in I elsewhere.
- **Sign.** Each table gives the current out of the diffusion into the bulk. ngspice reports a PMOS's ibd, ibs, igidl and igisl in the NMOS sense, so that current is s*(GIDL - junction) with s = +1 for NMOS and -1 for PMOS.

The PMOS instances sit VDD below their real voltages, with their bulks at ground, so each sees the same differences as in the cell. With the bulks at VDD, Newton fell back in 3 of 183 sweeps at tt whenever a PMOS junction came within about 1 uV of zero bias, because the body nodes there leave about 1e-17 A of rounding on currents that must settle to abstol. In the moved frame no sweep fell back at any corner (run J).

Every table is read again at the mid-points of its axes, which no table point holds: every junction mid-point and every GIDL cell centre (2,250 and 8,100 at tt). The error is taken against the larger of the reference and 1e-3 of the table's largest current, and a table beyond 1 % fails the run. The worst was 0.60 % (PMOS junction) at every corner (run J). The cards set igcmod = igbmod = 0 for every bin of the five flavours, so no gate current flows. The run still reads both gate branches and fails if either passes 1e-18 A.

A second deck in the real frame, one source a tied instance, checks the sign rule by KCL at tt. The current its source delivers matched the sum of both tables within 0.043 % at a forward and a reverse point on nfet_01v8 and at two reverse points on pfet_01v8_hvt, one of them carried mostly by GIDL (run J, in `tests/test_components.py`). The cards set agidl = 0 for nfet_01v8 and nfet_01v8_lvt, so the NMOS GIDL sign is read on nfet_g5v0d10v5 beyond the range.


## Capacitance

A vector's capacitance Ci is the charge into the VGND pin and every `0` pin per volt of VVG, with those nodes moved together and the output left to its own network. It is the quasi-static capacitance, dQ/dV along the DC equilibrium, which the solver's equation C dV/dt = Icells - Ifooter assumes. One circuit a cell (decks/capacitance.sp) holds the cell with a zero-volt sense source on VGND, on each input and on the supply, and its vectors are set by `alter`, as in the current's circuit.

We read it by AC runs, not by ramps. A ramp that a transient can afford is not quasi-static where nodes hang on weak channels: nand3_1 111 at tt read 3.36, 4.57, 5.39 and 5.59 fF at 1.1 V on ramps of 1e8 down to 1e5 V/s, against 5.62 fF from AC (design review, LR-10).

- **Runs.** VVG carries a unit AC source, and every `0` pin follows it through its driver. At each point an AC sweep of one frequency a decade from 0.01 Hz to 100 MHz gives C = Im(I) / (2 pi f) for every sense source at once. Each point costs about 1 ms at tt and 3 ms at ff, mostly the operating point (run A in doc/results.md).
- **Columns.** `c` is the charge into VGND and the `0` pins. `cvdd` is the charge into VPWR and VPB together. Each `1` pin has a column of its own, because a block books that charge to the pin's driver and not to VDD (RV-8). Every column is in fF, positive for charge into the cell as VVG rises, and the table's header says so.
- **Frequencies.** The table is read at 0.01 Hz and checked at 0.1 Hz. `c` at 100 MHz, the time scale of the first sample after the SLEEP edge, stays in the table as `c_fast`.
- **Grid.** The first pass reads every candidate point, 2 mV apart over the range and 0.1 mV apart within 2 mV of 0 V. The table keeps the coarsest grid that holds every candidate of every column within 0.25 %, taken greedily from the low end, and always keeps 0, ±1, ±2, ±5 and ±10 mV.
- **Mid-points.** A second pass reads the mid-point of every grid interval where the first pass has no reading. A mid-point that falls on a candidate is judged on the first pass's reading, which the choice of grid already held to 0.25 %. An interval whose mid-point misses by more than 0.5 % is cut into eight and read again, at most four times. An interval still missing at 2 uV, whose mid-point reads as one of its ends, holds a step of the device models, and the table keeps both sides of it. The report prints each step's jump and its charge error, half the jump times its width.
- **Floors.** Each column is judged against the larger of its entry and 1 % of its largest magnitude, because `cvdd` and the pin columns cross zero.

A vector is written when its table moves by at most 0.1 % from 0.01 to 0.1 Hz at every point read, and when every mid-point that is not a step lies within 0.5 %. A vector that misses either is left out of cells/ and stands on the miss list with its figures. `CELL_cap_freq_pct`, the worst frequency change over the cell's vectors, is gated at 0.1.

Q(V), Qvdd(V) and each pin's charge are integrals of the 0.01 Hz table, counted from VVG = 0. `capacitance.charge`, `supply_charge` and `pin_charge` give them at any VVG in the table's range, exact at the grid points and between them for a capacitance that is linear between them, and refuse a point outside the range. `capacitance_at` gives any column itself.

**Second simulation.** A slow ramp of 1e3 V/s over 100 mV, from 0.25 to 0.35 V, on the cell's worst vector (highest characterised current at VVG = 0) is led in by 50 mV, and the DC current of a 1 mV sweep is taken off each sense current. Every column's charge over the ramp, divided by 100 mV, is held against the table's average over the same span, and `CELL_cap_ac_pct`, the worst column, is gated at 5 %. At 1e5 V/s this ramp still reads the fast capacitance of nor2_2 10, 6.8 to 7.1 fF against 8.145 fF at tt, and at 1e3 V/s it reads 8.140 fF (RV-7).

**Hand case.** A tests deck drives VGND through a resistor R into a node with a capacitor C2 and a leak R_leak to ground. With a = R_leak / (R + R_leak), the pin draws C2 * a^2 per volt once the DC current is taken off, not C2 * a, the slope of the charge that C2 stores. While VVG rises the node stands a little below a * VVG, so the leak carries a little less than its DC share, and the pin gives back C2 * a * (1 - a). The project's AC reading gives C2 * a^2 within 0.1 %. Read where 2 pi f R C2 is 1, it fails the frequency check. At 100 MHz, with R = 1 MOhm, the fast column and the slow share match the circuit's admittance within 0.1 %.

**Studies.**

- **Fast ramp.** The rising ramp of 1 V in 10 ns on the worst vector is taken against the table over 50 mV bins. `CELL_ramp_lag_pct`, the worst bin, stands on a stretch row so that the lag stays measured.
- **Slow share.** The share of the 0.01 Hz capacitance that does not follow at 100 MHz, (C - C_fast) / C, is printed per vector at 0 V and as its largest magnitude up to VDD/2. `CELL_cap_slow_pct`, the largest over the vectors, stands on a stretch row. A node that hangs on leakage shows here, as the slow-node design expects (nor2_2 10).

**Footer drain.** `capacitance.footer_drain` tabulates an nfet_g5v0d10v5 footer's drain capacitance for a given width and corner by the same runs (decks/footer_drain.sp), with gate, source and bulk at ground and no diffusion areas given. Its table has `c` and `c_fast` only. The capacitance nearly doubles at 0 V, where source and drain exchange, and the mid-point cuts find that step and keep both sides of it. A test holds the 20.8 um footer at tt to 5.47 fF at -0.1 mV and 10.64 fF at 0 V within 1 % (RV-10).

## Slow nodes

A node is slow where it cannot follow VVG at the time scale of the first sample, because it hangs on leakage (RV-6). We find such nodes per cell vector and corner (`slow.detect`).

- **Circuit.** A generated copy of the cell netlist brings every inner node out as a port (`slow.ported_netlist`, whose first lines say which code wrote it; a copy whose port list is not the cell's followed by the nodes is refused). One circuit a cell and corner holds it (decks/slow.sp). Each node is joined to a holder through a resistor that alter sets to 1e21 ohm (free) or 1 ohm (held), and the holder sits at the node's own DC voltage, so holding it leaves the operating point as it was.
- **Share.** At each point the share of a node is the part of the cell's capacitance lost between 0.01 Hz and 100 MHz that goes away when the node is held, over the capacitance at 0.01 Hz. The capacitance is that of the table, the charge into VGND and the `0` pins. A node is named by its own share, not by its voltage, and the test takes the share's size, so a negative share counts (RV-12). A node is slow where its share passes 1 % (RV-11).
- **Points.** The points run from -0.45 V to the top of the range in 0.15 V steps. The cells bench and the main job print every node's share at 0 V, its largest up to VDD/2 and its largest over the range.
- **Blocks.** A block's cell vector holds slow nodes where a node passes the limit at the points that bracket the range the block's references visit at that corner, from their lowest VVG to their highest balance. The block bench prints, per sampled vector, the instances that hold slow nodes, with the nodes that channels join into one group. It fails where no sampled vector puts a quarter of the block's gates on slow nodes.
- **Groups.** Nodes that a transistor channel joins without passing a port fall in one group, and each group needs one grid of its own.
- **Ties.** A node whose free voltage lies within 1 mV of VVG or of VDD at a point is tied to that port by an on channel. It follows the port at once, and holding it diverts the channel's current, so its share there counts for no state. In nand3_1 101 the node under the on C device is tied to VVG this way.

**Tables.** A block's cell vector whose slow nodes form one group gets the tables of one state (`slow.node_tables`), in the same circuit. Joined nodes make one state only where their free voltages stay within 1 mV of each other, as the middle device ties them in nand3_1 L1L. Other groups of two nodes would need (V, x1, x2) grids, which are not built.

| table | reading |
|---|---|
| i_pin(V, x) | current out of the cell through VGND and the `0` pins, with the state held at x |
| i_x(V, x) | current that the node's devices push into it, read on its holder |
| i_supply(V, x) | current the supply delivers into VPWR and VPB |
| c_vv, c_vx, c_xv, c_xx, c_supplyv, c_supplyx | charge into the pins, the node and the supply per volt of VVG (x held) and of x (VVG held), in fF, from AC at 0.01 Hz |

- **Grid.** The grid is sheared along x = s V + d, with s the least-squares slope of the state's free equilibrium against VVG, so that it follows the equilibrium. A node that follows VVG, as in nor2_2 10, has s near 0.9, and one that hangs on a channel from the output, as in nor2_2 1L, near 0.05. V runs in 10 mV steps over the range the block visits with 0.15 V beside it. d runs in 20 mV steps from 0.2 V below the equilibrium's offsets to 0.4 V above them, since the edge drops VVG while the node stays behind, and in 2 mV steps within 40 mV of the equilibrium, where i_x crosses zero. The capacitances use 20 mV steps both ways.
- **AC runs.** The holder follows s times VVG through a controlled source, so one AC run moves VVG with the node following by s, and a second moves the node alone. The first less s times the second gives the columns per volt of VVG with x held.
- **Refusals.** A point that ngspice cannot solve, with gmin and source stepping failing, leaves the vector without a state, and the report says which.
- **Interpolation.** Currents are interpolated bilinearly in asinh(I / I0), with I0 the cell's pin current at VVG = 0. That is linear through a zero crossing and exponential far from it. Capacitances are interpolated as they are.
- **Checks.** Every table is read at the centres of its cells and printed against its floor, 1 % of I0 for currents and 1 % of the largest value for capacitances. Most misses sit where a current or a capacitance crosses zero. On the state's own equilibrium, the tables must give back the vector's quasi-static pin current and its capacitance table. The capacitance counts C_VV + C_Vx s, with s the equilibrium's slope, and also the share of the node's charge that its channels carry to the pin, -(di_pin/dx)/(di_x/dx) (C_xV + C_xx s). The slopes along x are read 5 mV either side.

**Cell check.** Each state's cell runs alone at transistor level with VVG forced along the waveform of the first block reference, rule size first, that puts the cell in that vector. The waveform enters the deck as a pwl of 800 points, dense over the edge. The two-state model starts with the node at its equilibrium at VVG = 0 before the edge and carries it through the edge and after, by the trapezoidal rule on C_xx dx + C_xV dV = i_x dt. The charge into VGND and the `0` pins at the reference's samples is compared with the transistors' against the stored charge, C at 0.01 Hz and 0 V times the waveform's swing. The limit is 1 %, and the quasi-static model's error is printed beside it. `BLOCK_slow_check_pct` is gated at 1 % over the states that meet the limit (misses stand on signoff/pending), and `BLOCK_slow_quasistatic_pct` is its stretch row.

**Block with states (a study).** A case whose every slow cell vector has a state also runs with states (`states.py`). VVG and one x per merged cell vector with a state obey

- (C_rest + sum of n C_VV) dV/dt + sum of n C_Vx dx/dt = I_rest + sum of n i_pin - I_footer,
- C_xV dV/dt + C_xx dx/dt = i_x for each state,

where the rest are the quasi-static groups and the footer's drain. The state groups' quasi-static current, capacitance and supply column are taken out of the block, so their charge counts once (RV-13). A `1` pin's charge stays booked from the quasi-static tables, because the held AC runs do not read the `1` pins apart.

- **Start.** V0 comes from the edge network as before. Its edge fits come from transistor runs of each cell, so they already hold what a slow node does during the edge. Each state starts at its equilibrium at VVG = 0 before the edge and is carried along the network's VVG to the first sample, by the cell check's trapezoidal rule.
- **Integration.** From there the system is integrated by Radau (rtol 1e-8) on the tables themselves and read at the samples and at 1 us.
- **Energy.** Es adds the states' supply current and their stored supply charge, C_supplyV dV + C_supplyx dx, to the quasi-static groups'.
- **Region solver.** VVG's rise from V0 to V_stop is split into uniform regions, as in the one-state solver. V_stop is the first root of the net current with every state at its equilibrium. In each region the system is made linear about a point: M fixed and f by its slopes, 0.1 mV either way. The region's solution is the matrix exponential of the augmented system, with the supply's two charges riding along, and the time VVG leaves the region is a bracketed root. The first pass takes the states at the region's entry and the second the states halfway through. The last region is made linear about the steady state, so that it ends there. The regions double from 18 until the samples stand within 0.5 mV of the fine integration.
- **Stops.** A case whose states leave their tables is named in the report with the point where they left, and the one-state rows stand for it. The planted fault that reads the tables in pF drives a state out of its table at ss this way.
- **Rows.** The stretch rows `BLOCK_twostate_worst_mv` and `BLOCK_twostate_es_pct` judge the fine integration, and the report prints the region solver's count, gap and figures beside it. The gated rows stay on the one-state solver until every slow cell vector of the blocks has its state (signoff/pending).

## Footer

The footer is an nfet_g5v0d10v5 with L = 0.5 um, drawn as one device with no diffusion areas. Asleep, its gate, source and bulk sit at ground and its drain on the virtual ground. We size it per block, at the paper's rule (W equal to the block's total NMOS width) and at a quarter of that, and every footer figure is per block, size and corner.

- **Current.** `footer.characterise` sweeps VVG on the cells' 1 mV grid from -0.45 V to VDD - 4 vT (decks/footer.sp), so the reverse branch below 0 V, where source and drain exchange, is measured and not extrapolated (DR-4). The model is a piecewise two-parameter model like a cell's. It is judged at the grid's mid-points and 16 seeded points, on both sides of 0 V, and `footer_BLOCK_SIZE_worst_pct` is gated at 5 %. The footer carries no current at VVG = 0, so its error floor is 1 % of its current one step above 0 V.
- **Drain.** `capacitance.footer_drain` gives the drain table by the cells' AC runs, fine at 0 V, where it nearly doubles across a millivolt (RV-10).
- **Kick.** `footer.kick_table` runs the footer alone on 16 linear loads from 20 to 320 fF with the block's SLEEP edge (VDD to 0 from 1 to 1.1 ns) and tabulates the charge that the edge draws out of the load, read 1 ns after SLEEP starts to fall. One circuit a width and corner holds the footer, and each load is set by `alter`.
  - These decks keep ngspice's default chgtol and a 1 ps step, as the architecture's notes on ngspice runs ask, with abstol 1e-14, because at 1e-16 the 37.05 um footer stopped at start-up on one load at tt (run U in the Results note).
  - The charge approaches a limit on large loads, so between loads the lookup is linear in 1/Q against 1/C. Beyond the axis it holds the end value, so a load read in the wrong unit gives a small kick and not an exception (RV-5).
  - Floating-drain transients at 20, 40 and 80 fF check the table's VVG, -Q(C)/C, and `footer_BLOCK_SIZE_kick_mv` is gated at 3 mV (DR-5).

## Composed block

A block is a TOML case file in tests/cases/: its primary inputs, its instances with their cells and pin nets, and a fixed sample of at most eight input vectors. `composition.load_case` refuses an unknown cell, a pin left open, a net that nothing drives or that two outputs drive, a combinational loop and a sample vector of the wrong width or alphabet, each with the file and the instance in its message.

- **Logic.** Each cell is evaluated at switch level from its own transistors: a node takes a level once an on path of one polarity joins it to a rail and none of the other does, until nothing more is decided. The instances are evaluated in rank order.
- **Cell vectors.** A high net reads `1`. A low net driven by a gated cell sits at VVG and reads `0`. A low primary input sits on an always-on source at ground and reads `L`. The cells bench and the main job characterise every 0/1 vector and the `L` vectors that the blocks' samples need, with their capacitance. The structural study reads the 0/1 vectors only.
- **Sample.** The block bench reads every input vector's leakage at VVG = 0 from operating points of the ungated block, and fails if the sample lacks the most or the least leaky vector of any corner.

gates16 (tests/cases/block_gates16.toml) holds seven nand3_1 and nine nor2_2 in four ranks on eight inputs. Its NMOS add up to 37.05 um, so its footers are 37.05 and 9.2625 um. The sample holds the most and least leaky vectors of each corner, and 10111111 and 11101010 put four and five nor2_2 gates on A = 1 with B low, the slow node of RV-6.

## Block reference

`block.reference` runs the transistor-level transient of one block, footer size and vector (decks/block.sp), built from the extracted netlists that the cell models come from (LR-11). VNB sits at ground, VPWR and VPB hang on one supply source, and each primary input has a source of its own.

- **Settings.** SLEEP falls from VDD to 0 between 1 and 1.1 ns. The transient uses gear, abstol 1e-16, reltol 1e-4 and chgtol 1e-17 (LR-9), with a largest step of a ten-thousandth of the stop time (LR-2).
- **Stall and bound.** Every transient fails when 200 consecutive accepted steps advance less than 1e-13 s in all, and when its accepted steps pass a bound of stop time over largest step plus 2,000 for the edge (LR-7, RV-1). A run that the stall rule stops before the first sample runs once more at chgtol 1e-16, and the table names the setting that ran (LR-14).
- **End point.** The DC balance is an operating point of the same deck with SLEEP held low by an offset source. A completed gmin or source stepping is kept and a fallback refused, as everywhere (LR-12). The settle time is the time from which VVG stays within 1 mV of the balance to the end of the run (LR-3). A run that does not settle runs again four times longer, from 1 ms, at most three times in all.
- **Table.** Per block, size, vector and corner we keep 18 samples log-spaced from 2 ns (1 ns after SLEEP starts to fall) to the settle time, the lowest VVG after the edge, the balance, the step count, the setting and the wall time. The charge each supply source delivered from the start of the run is kept at every sample and at 1 us, with VPWR and VPB together and each input source apart, for the Es check (RV-8). The main job writes the table as build/models/CORNER/blocks/BLOCK.json, with no waveform.
- **Ungated side.** Operating points of the same block with VGND tied to ground give each source's current at VVG = 0 for every vector.
- **Repeat.** Each footer size's first sampled vector runs again at reltol 1e-5 with a step four times finer and its bound scaled to match, and the finer waveform is read at the first run's sample times. `BLOCK_repeat_mv`, the largest shift, is gated at 1.5 mV (LR-2). At reltol 1e-5 the first vector stalled at the edge at chgtol 1e-17 and 1e-16 on both footer sizes at every corner (run F in the Results note), so the repeat steps on to ngspice's default chgtol where both stall, and the table says so. That repeat judges the reference's reltol and step but not its charge tolerance, which stands on signoff/pending as a weakness.

## Start

The prediction starts from the block's DC state at its vector, as the reference transient does, so it holds where the vector has stood long enough before SLEEP falls for the nodes that hang on leakage to settle. Sleep entered soon after an input change is outside it and can miss the 10 mV bound.

V0 is the VVG after the charge sharing that follows the SLEEP edge, read at the first sample, 1 ns after SLEEP starts to fall. During the 100 ps edge VVG sees only the charge that follows it at once. The low outputs lag through the on NMOS and share their charge within a few tenths of a nanosecond (LR-8), and a deeper dip draws more current back through the footer while it is still partly on. So V0 comes from a small network of the block beside its footer transistor, solved by ngspice over the first 2.5 ns.

- **Edge fits.** `edge.characterise` runs each cell vector in the capacitance circuit with VVG falling from 0 to -0.1 V and to -0.3 V in 100 ps (the capacitance deck at abstol 1e-16, because at 1e-18 the edge stopped at start-up). The charge into the VGND pin, with the DC current of the characterised model taken off, is fitted over 1 to 3 ns by a capacitance that follows at once and one that follows through a resistance, both at least 0, with the time constant taken from a grid of 80 values from 1 ps to 1 ns. Each `0` pin's charge is kept as a capacitance of its own, the charge at 3 ns over the depth.
- **Network.** Each instance puts its fast capacitance on VVG and its branch on a node of its own. A `0` pin's capacitance sits on the branch node of the pin's driver, because in the block that charge comes through the driver's pull-down and not from VVG itself. The cells' DC current enters as a polynomial in VVG of degree 10 over -0.45 to +0.05 V, fitted to the characterised models. The footer is the transistor itself with the block's SLEEP edge (decks/edge.sp).
- **Depth.** The network is solved first with each fit at 0.3 V. Each fit is then taken at the depth that solve reached, linear between 0.1 and 0.3 V and held beyond them, and the network is solved again.
- **Checks.** `BLOCK_start_mv` is V0 against the reference at 2 ns, gated at 10 mV. A case that misses is printed as a miss and stands on signoff/pending by name with its figure, and the row judges the cases that meet the limit, so a row with no case left has no figure and fails. The network's lowest VVG against the reference's lowest VVG is the stretch row `BLOCK_edge_mv`. A V0 below the lowest characterised VVG, -0.45 V, is an error.

## Step-solver

`solver.block_model` merges the instances that share a cell and a vector into one group of a count (the paper's equation 14). The block's capacitance is the sum of its instances' `c` columns and the footer's drain table, and its supply column the sum of their `cvdd` columns and the `1` pin columns that Qvdd books (see Saved energy). Both are summed on the union of the tables' grids, where the sum stays exactly piecewise linear. The currents are the groups' pin models times their counts, less the footer's model.

- **V_stop.** The net current is scanned from V0 in 1 mV steps, and its first zero is refined by brentq to 1 nV. Where the net current stays positive up to VDD - 4 vT, V_stop is that top and no root is claimed (DR-9). A net current that does not charge at V0 is an error.
- **Regions.** [V0, V_stop] is split into r uniform regions. In each we fit a least-squares line to the cells' current and to the footer's on 9 equally spaced points and sum them into S_r*V + T_r. The last region's line is instead the least-squares line through zero at V_stop, because a free line puts its root about 10 mV away (RV-2).
- **Capacitance.** C_r is the block's charge across the region over its width, (Q(V_r+1) - Q(V_r)) / (V_r+1 - V_r), with Q the integral of the summed table, so the lookup needs no region boundary on the table's grid.
- **Closed form.** Inside a region VVG follows V = V_r + g/S_r * expm1(S_r*(t - t_r)/C_r) with g = S_r*V_r + T_r, and leaves it at t_r + C_r/S_r * log1p(S_r*(V_r+1 - V_r)/g). Where the line holds VVG inside a region, that region is the last. A short series stands in for expm1(x)/x below |x| = 1e-6.
- **Region count.** The fine integration of the same tables takes t(V) as the integral of C(V)/I(V) on 200,001 points, spaced evenly in ln(V_stop - V) down to 1 nV below the root, and reads VVG at the samples from it. The written solver starts at the paper's 18 regions and doubles them until its samples stand within 0.5 mV of the fine integration, at most 2,304 regions. The report prints the count and the gap.
- **Paper's form.** The paper's 18 uniform regions with a free last line run beside it as a study, `BLOCK_paper18_worst_mv`, with their own gap to the fine integration.

The solver starts from V0 at the first sample and is read at the reference's 18 sample times. `BLOCK_worst_mv` is the worst over those samples, gated at 10 mV over every footer size, vector and corner. A case that misses is printed as a miss, stands on signoff/pending by name and is left out of the written block table. The row judges the cases that meet the limit, and where none does it takes the worst of all, so that a planted fault fails on a value. `BLOCK_all_worst_mv` is the worst over every case and `BLOCK_average_mv` the mean over every sample, as the paper reports its errors, both as stretch rows.

## Saved energy

Es(t) = VDD*(Icircuit(0)*t - integral of Isupply(VVG) dt - (Qvdd(VVG(t)) - Qvdd(0))), with t from the SLEEP edge.

- **Current.** Icircuit(0) and Isupply are the groups' supply models, not their pin models (see Supply current). Inside a region the supply current is its own least-squares line, and its integral over the closed-form VVG is closed form too. Between the edge and the first sample the supply current is taken as the mean of its values at 0 V and at V0.
- **Charge.** Qvdd is counted from VVG = 0 before the edge, not from V0, so the charge that VDD delivers during the edge is not booked as saved when it comes back (RV-4). It holds each instance's charge into VPWR and VPB and into every `1` pin whose net a gated cell drives. A `1` pin on one of the block's own input sources is left out, because the reference supply never delivers it (RV-8).
- **Reference.** The reference's Es is VDD times the ungated block's supply current, from its operating point, times the time, less the gated block's supply charge, both from the start of the run, before the edge. It is read at 1 us and at the settle time.
- **Error.** About 1 us after the edge Es is near zero, so its error is taken against the larger of the reference's Es and a floor, the energy that the ungated block leaks from the edge to that time. That is the scale in which a saving is measured. `BLOCK_es_pct`, the worst of the two times, is gated at 5 %, with misses handled as for the trajectory.
- **Paper's form.** The paper's equation 21, VDD*Icircuit*t less VDD times the charge on the virtual ground, assumes a footer that does not leak. It runs on the written solver's VVG as the study row `BLOCK_es_paper_pct` (DR-10).

## One case and its plot

`leakfit block --corner CORNER [--size rule] [--vector V] [--plot FILE.png]` reads the main job's written models, V0 from its block table and the block's transient from the cache, solves the case and prints model and transient at the 18 samples. With `--plot` it draws both against time on a log axis, which needs matplotlib, the optional extra `plot`.

`python3 benchmarks/solver_speed.py` runs the same case's transient in ngspice from no cache and the step-solver on the main job's models, and prints their ratio with and without the model's load.

## Main job output

The main job writes one folder a corner, build/models/CORNER.

| file | holds |
|---|---|
| devices.json | refined models of the written devices |
| devices_paper.json | paper-level models of every device |
| components.npz | junction and GIDL currents of the device circuit's instances on the fit grid |
| components.json | junction and GIDL tables of the characterised cells' transistors |
| cells/CELL.json | characterised pin and supply current models of the written cells, in amperes, with the capacitance tables in fF of the vectors that pass the frequency and mid-point checks |
| footer/BLOCK_SIZE.json | the footer's current model and drain table where they pass, and its kick table |
| blocks/BLOCK.json | the reference table of every footer size and sampled vector, with V0, the solver's samples and Es where they meet their limits |
| report.txt | the corner's printout |

While it runs, each corner's worker prints a progress line as each device is fitted, when the stack check is done, when the junction and GIDL tables are measured and as each cell is characterised, each with the seconds since the corner began. The report follows when every corner has finished.

## ngspice runner

We drive libngspice.so.0 through ctypes. libngspice keeps global state, so a process holds one session, and the main job runs each corner in its own worker process with `set num_threads=1`.

Every run uses ngspice's default compatibility mode with its model checks, not the kit's spinit, which xschem reads and which sets `ngbehavior=hsa` and `ng_nomodcheck`. Under `ngbehavior=hsa` a PMOS of W = 1 um, where two of the kit's bins meet, takes the bin above 1 um, while the default mode takes the bin at and below it. The cells' pull-ups are pfet_01v8_hvt of exactly 1 um, and the two bins differ at ff and ss. In run KB of the Results note one such device with 0.1 V across its gate read 21 % less under `ngbehavior=hsa` at ff, 1.3 % less at ss and the same at tt. So the written models do not hold against runs in the kit's set-up. The session selects no mode, but libngspice also reads a `.spiceinit` in the folder that a job starts from, so the project's root keeps none.

ngspice keeps something of every circuit it loads, and each load takes longer than the last. A device deck loads in 0.39 s in a fresh library and in 0.9 s after 25 loads (run L in doc/results.md). A cold tt corner spent 161 s in its 75 loads and their sweeps before, and 60 s since (run B in doc/results.md). So after LOADS_PER_SESSION loads (12) the session quits ngspice and closes the library, and the next load opens it afresh. A deck gives the same bits in a fresh library as in a used one.

- Every deck sets `gmin=1e-18` and `abstol=1e-18`. The defaults would swamp currents of a few fA with gmin's current across every junction and hide them below abstol.
- Output is read for every analysis. A line of a fallback or a failed step (`transient op`, `gmin stepping failed`, `source stepping failed`, `singular matrix`, `timestep too small`, `no convergence`, `iteration limit`, `simulation(s) aborted`, `doanalyses`, `trouble with`) voids the sweep, and so does any error line. Where Newton, gmin stepping and source stepping all fail, ngspice can end in a short transient operating point and report success with wrong currents, which is why we refuse these lines.
- Every point of a voided sweep is solved again by continuation, a short DC sweep of 8 steps from its neighbour. On an index sweep the pwl tables move the frame voltages in a straight line from the neighbouring point. If that sweep also prints such a line, the run fails. A one-point sweep has no neighbour and fails at once.
- The device circuit holds a sentinel, an nfet_01v8 of 0.65/0.15 with its drain at a fixed 1 V and gate, source and bulk at ground. Its current may move by at most one part in a million across each sweep. A sentinel that moves voids the sweep like a fallback line, and one that still moves after continuation fails the run.
- A result that needed continuation is never cached.
- A transient runs in ngspice's background thread, which hands over each accepted point. The runner counts them and halts a run that passes its bound or stalls, and the run then fails with its last time point. A run paused by a `stop after` breakpoint and resumed failed to converge where the same run straight through did not, so a run is never resumed. ngspice sends no points to a caller that gives no init callback, so the session gives one.

## Cache

Results are cached under build/cache by SHA-256 over three parts.

- The deck text with every `.include`, `.inc` and `.lib` line replaced by the content of its file, recursively. The model files come in through the header's includes, so their content is in the key, and an included file's path is not. A device deck's points are in its pwl tables, so they enter the key with the text.
- The analysis commands in order, which are the `save` lines and each sweep's `alter` lines and `dc` command.
- The ngspice version from its banner.

So a netlist included from another folder still hits, and a netlist edited at the same path misses. An entry is written to a temporary name and renamed. An entry that does not load, or holds the wrong number of sweeps, is simulated again. `LEAKFIT_CACHE` moves the cache.
