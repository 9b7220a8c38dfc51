# leakfit

leakfit predicts the virtual-ground voltage (VVG) of a footer-gated sky130 block after sleep entry. It follows the dynamic VVG model of "Dynamic Virtual Ground Voltage Estimation for Power Gating" (Xu, Vemuri and Jone, ISLPED 2008), with device, stack and cell models fitted to our own ngspice runs on the sky130A models. Each model is checked against direct runs at points that its fit never saw.

## Setting up

On a fresh machine, from the project's root:

    make install models

installs the package, extracts the cells' netlists, characterises every corner, writes build/models/CORNER/ and prints the report and the miss list.

    make install test

installs the package and runs the tests.

The Python packages are numpy, scipy and lmfit, with pytest for the tests, all from PyPI. ngspice 45's shared library (libngspice.so.0) and the sky130A kit at $PDK_ROOT are expected on the machine. `.ci/run` does the same set-up, checks for these, and then runs the tests and the sign-off, whose benches characterise every corner again.

Every run uses ngspice's default compatibility mode with its model checks, not the kit's spinit. Under the kit's `set ngbehavior=hsa` the cells' 1 um PMOS take the bin above 1 um, which differs at ff and ss, so the written models do not hold against runs in that set-up. libngspice also reads a `.spiceinit` in the folder that a job starts from, so the project's root keeps none.

## Package

| module | holds |
|---|---|
| `cli` | `python3 -m leakfit run` (the main job, one worker a corner), `bench devices`, `bench cells`, `bench footer`, `bench block` for signoff, and `block`, one block case against its transient, drawn with `--plot` |
| `corners` | the corner table from signoff/leakfit.limits.toml and the deck header of model files |
| `netlist` | reading cell netlists and their transistors |
| `ngspice` | the libngspice session through ctypes, DC sweeps, transients in ngspice's background thread bounded by a count of accepted steps and a stall rule, AC runs at many DC points, refusal of fallback points and of failed stepping, continuation, the sentinel |
| `cache` | ngspice results under build/cache, keyed by deck content |
| `model` | the device model and its windows |
| `fitting` | the paper and refined device fits, window splitting, the gate set |
| `devices` | the device circuit, fit domain, grid lines that follow the bend, the point store, device characterisation per corner |
| `stacks` | the series fold: closed form and bracketed solve |
| `chains` | the stack circuit of channel-only chains and the fold checked against them |
| `pieces` | piecewise two-parameter models of a current against VVG |
| `cells` | the cell circuit and the characterised pin and supply current models per input vector |
| `structural` | the paper's derivation of a vector's pin current from the device fits, at both levels |
| `components` | junction and GIDL currents of each cell transistor's diffusions, tabulated from a device-level circuit |
| `capacitance` | capacitance tables per vector from AC runs at 0.01 Hz with their frequency and mid-point checks, the slow-ramp second simulation, the fast-ramp study and the footer's drain table |
| `footer` | the footer's current model against VVG, its kick table from transients on linear loads and the table's check against floating-drain runs |
| `composition` | block case files, their checks, the switch-level logic of a cell and each instance's vector |
| `block` | a block's deck, the leakage survey of every vector, the transistor-level reference transient with its balance, settle time, samples and supply charges, its finer repeat, and the solver and Es checked against it |
| `slow` | the ported cell netlist, the detection of slow inner nodes by their share of the capacitance that does not follow at 100 MHz, the (V, x) tables of a slow state and the cell check of the two-state model under a block's waveform |
| `states` | the block with a state per slow cell vector, its start through the edge and its fine integration, a study beside the step-solver |
| `solver` | the merged block model, V_stop, the step-solver's regions and closed form, the fine integration that sets the region count, and Es(t) |
| `edge` | each cell vector's charge under a 100 ps VGND edge fitted by a fast capacitance and a branch, the block's edge network beside its footer, and V0 |
| `report` | worst and least pickers, histograms, figure lines for signoff |
| `pending` | reading signoff/pending and refusing accuracy rows on it |

The SPICE deck templates are in decks/, and the method is described in doc/method.md. `python3 benchmarks/corner_steps.py` characterises one corner on one core, cold and then warm, and prints the wall time of each step. `python3 benchmarks/solver_speed.py` times the step-solver against the block's transient after a main job.

`python3 -m leakfit block --corner tt_110C_1v80 --plot vvg.png` draws one block case's model and transient after a main job. The plot needs matplotlib, the optional extra: `pip install -e '.[plot]'`.

## Results

| path | holds |
|---|---|
| build/netlists/ | the extracted cell netlists |
| build/models/CORNER/devices.json | refined device models within 5 % at their staggered points |
| build/models/CORNER/devices_paper.json | paper-level device models, every device |
| build/models/CORNER/cells/ | characterised models of the cells that pass their check, one file a cell, per input vector, with the capacitance tables of the vectors that pass the frequency and mid-point checks |
| build/models/CORNER/components.npz | junction and GIDL currents of every device on the fit grid, as the device circuit reads them |
| build/models/CORNER/components.json | junction and GIDL tables of the characterised cells' transistors, at their own junction geometry |
| build/models/CORNER/footer/ | each block's footer at its two sizes: the current model and drain table where they pass, and the kick table |
| build/models/CORNER/blocks/ | the reference table of each block, footer size and sampled vector, with V0, the solver's samples and Es where they meet their limits |
| build/models/CORNER/report.txt | the corner's report |
| build/run/CORNER/ | the decks and header of the last run |
| build/cache/ | cached ngspice results (`LEAKFIT_CACHE` moves it) |

A device that misses its limit is not written, and neither is a cell whose check misses. A file of that cell from an earlier run is removed from cells/. Both are named on the miss list with their errors.

## Sign-off

The project needs `signoff`, the sign-off command, on PATH. The sign-off is

    signoff run signoff/leakfit.toml

(also `make signoff`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending.

signoff/pending is the list of figures and parts not yet met, a row each. No release is cut while it holds a row.
