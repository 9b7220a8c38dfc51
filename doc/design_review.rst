Design review
=============

This is the project's table of review findings. Rows DR-1 to DR-13 are the findings of the design review of the plan, rows SR-1 to SR-3 are three cases from a second review of the plan, and rows R-1 and R-2 are findings of our own runs. Each row gives the failing case, the fix and the test or run that covers it. Where the part is not built yet, the row names its entry on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - In nand3_1 with A=B=1, C=0, the on NMOS devices above the off one pass VDD only to about a threshold below it. A chain that treats them as shorts reads 31 % high, and nor2_2 with A=1, B=0 reads high the same way.
     - serious
     - An on device that passes the far rail stays in the chain with its gate at its rail. The fit domain reaches VGS = +0.5 V and VS = VDD - 4 vT, which is built. The structural model is not built yet.
     - Not built yet: ``unbuilt:structural``.
   * - DR-2
     - The VGND pin carries GIDL and junction current besides the channel current. nor2_2 at A=B=1 draws about twice its stack's channel current, and the nand3_1 000 pin current changes sign. A channel-only cell model misses every cell.
     - serious
     - Built for the characterised half: the written cell model is taken from the VGND pin current, and a piece that changes sign is written as a flagged line. The structural half, with GIDL and signed junction components, is not built yet.
     - Cells bench rows ``nand3_1_worst_pct`` and ``nor2_2_worst_pct``. Structural half: ``unbuilt:structural``.
   * - DR-3
     - A device fit to terminal current minus body current is left with the small difference of two near-equal junction currents, 99 % low or negative in the off region.
     - serious
     - The channel current is read from the BSIM4 instance. Junction and GIDL currents are read from the same instance as components of their own. At VS 0.1 V, VGS -0.3 V, VDS 1.2 V (tt) the instance reads 9.097 fA, while the junctions carry 10.0 and 9.04 fA, as the test below measures.
     - ``tests/test_ngspice.py::test_channel_current_against_instance``
   * - DR-4
     - Below 0 V the footer's forward fit overstates its current up to ten times, and VVG runs ahead of ngspice while the footer carries the recovery from the sleep-entry kick.
     - serious
     - The footer is characterised directly against VVG from below the deepest V0, reverse branch included. Not built yet.
     - Not built yet: ``unbuilt:footer``.
   * - DR-5
     - A V0 taken from charge with the footer's drain held at 0 V overstates the kick, because the footer still conducts during the edge.
     - serious
     - V0 comes from a short transient of the footer on a linear load, tabulated against load capacitance. A V0 below the characterised range is an error. Not built yet.
     - Not built yet: ``unbuilt:v0``.
   * - DR-6
     - A fixed-point loop on the series fold with the factor puts an o211ai_1 0000 node below VVG, where the factor's log is undefined, and oscillates on nand3_1 000.
     - serious
     - Bracketed solve, vectorised over points. For a trial ln Is the nodes are found from the bottom up by the Illinois method, and ln Is is bracketed from the closed form and solved the same way on the top device's mismatch. brentq is no longer used.
     - ``tests/test_stacks.py`` (closed form against the general solve, bracketed solve on the nand3_1 000 and o211ai_1 0000 shapes) and ``tests/test_chains.py::test_cell_stacks_against_ngspice``
   * - DR-7
     - At ff, eight nand3_1 at 111 settle VVG where the pull-down cuts off. A check over the whole grid then misses every cell and CI can never pass.
     - serious
     - The gate is on written models only, and a miss stands on signoff/pending by name with its figure. The characterised model measures the cut-off as it is. The ff block is not built yet.
     - Cells bench row ``nand3_1_worst_pct``, which covers nand3_1 111 up to VDD - 4 vT. Block half: ``unbuilt:block``.
   * - DR-8
     - At ss, ngspice falls back to a transient operating point where Newton, gmin and source stepping fail, reports success with wrong currents, and the cache keeps them.
     - serious
     - The runner reads ngspice's output for each analysis, refuses fallback and failed-step points, solves them again by continuation or fails, and never caches a retried result.
     - ``tests/test_ngspice.py::test_fallback_log_fails`` and ``::test_sentinel_reads_same``
   * - DR-9
     - With the footer dropped from the solver the net current stays positive, brentq finds no root and raises, which signoff counts as a crash, not a catch.
     - serious
     - V_stop is VDD - 4 vT where the net current is still positive there. Not built yet.
     - Not built yet: ``unbuilt:solver``.
   * - DR-10
     - Once VVG settles the footer carries most of the cells' current, so the paper's saved energy, which assumes a footer that does not leak, reads high, by a fifth at ff and several times at tt and ss.
     - serious
     - Es counts the cells' current that the footer still passes, in closed form per region. The paper's form is a study figure. Not built yet.
     - Not built yet: ``unbuilt:es``.
   * - DR-11
     - One circuit per corner holding every device and cell makes each DC point so slow that the device fits alone pass signoff's time limit for a bench.
     - serious
     - Each device point set is one DC sweep of an index source in chunks of 2000 points, the chains are one circuit, and each cell is one circuit with its vectors set by ``alter``. Only the measured currents are saved.
     - ``tests/test_timing.py::test_hundred_dc_points`` and the benches' wall-time lines.
   * - DR-12
     - A cache keyed on deck text never hits in signoff's fault copies, which include from their own folders, and hits stale on a netlist edited at the same path.
     - serious
     - The key hashes the deck with every included file replaced by its content. The fixed sample of vectors per block comes with the block, which is not built yet.
     - ``tests/test_cache.py``
   * - DR-13
     - Near steady state a 5 % current error moves the steady VVG by more than the 10 mV bound, so the block row could pass only by cancellation.
     - serious
     - The solver uses the characterised model, whose pieces hold the fine grid to 1 %. The structural model goes through the solver as a study. Not built yet.
     - Not built yet: ``unbuilt:solver``.
   * - SR-1
     - Es(t) leaves out the charge that VDD exchanges with the block's capacitance as VVG moves.
     - serious
     - Record the VDD-side charge in the capacitance ramp, subtract VDD*(Qvdd(V) - Qvdd(0)) from Es, and compare Es with the second simulation at an early time as well as at the settle time. Not built yet.
     - Not built yet: ``unbuilt:es``.
   * - SR-2
     - The device row's unseen points also decided when the refined fit stopped splitting, so the gated figure was not taken on unseen points.
     - serious
     - Fixed. The splits read the split set, the fit grid's half-step lattice without the fit points. Whether a device is written is decided at the staggered points, the part of the split set half a step off in all three axes. The gated row reads a separate gate set that neither fitting nor splitting reads. Its points are drawn for each device after its splits, 256 uniform points per polarity from a fixed seed plus 4 points on each face of the device's own windows.
     - Devices bench rows ``FLAVOUR_worst_pct``, ``tests/test_fitting.py::test_gate_points_inside_domain_and_on_faces`` and ``::test_gate_points_follow_seed``
   * - SR-3
     - The V0 lookup counted the footer's drain capacitance twice, once in the load table and once in the block's capacitance.
     - serious
     - Look V0 up at the cells' capacitance alone and keep the footer drain in the solver's Q(V). Not built yet.
     - Not built yet: ``unbuilt:v0``.
   * - R-1
     - The plan's 64 windows leave nfet_01v8 0.65/0.15 at about 9 % over the plan's domain (tt, a development run before commit aedb946).
     - serious
     - Up to 512 windows, and a split set that reads window faces and edges as well as interiors.
     - Devices bench rows ``FLAVOUR_worst_pct``.
   * - R-2
     - A chain's inner junctions take over its current as VVG rises. In the nfet_01v8 two-high chain at 1.337 V (tt), the top device carries 2e-14 A by the model at ngspice's nodes and the bottom device 1.3e-16 A, so a channel-only fold has nothing to match there (a development run before commit aedb946).
     - serious
     - The stack check judges only points where the top and bottom channel currents agree within 1 %, and counts the rest in the report's junction column. The structural level with junctions is not built yet.
     - Devices bench rows ``stack_FLAVOUR_worst_pct``. Structural level: ``unbuilt:structural``.
