Design review
=============

This is the project's table of review findings. Rows DR-1 to DR-13 are the findings of the design review of the plan, rows SR-1 to SR-3 are three cases from a second review of the plan, rows LR-1 to LR-12 and LR-14 are findings from runs after the first and second landings that share no code with the project, rows RV-1 to RV-5 are the findings of the review of the revised plan, rows RV-6 to RV-10 are the findings of the review of the capacitance change, rows LR-13 and RV-11 to RV-14 are the findings on slow nodes, and rows R-1 to R-19 are findings of our own runs and tests. Each row gives the failing case, the fix and the test or run that covers it. Where the part is not built yet, the row names its entry on signoff/pending.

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
     - An on device that passes the far rail stays in the chain with its gate at its rail, and on devices below the topmost off device are shorts. The fit domain reaches VGS = +0.5 V and VS = VDD - 4 vT.
     - ``tests/test_structural_runs.py::test_pass_devices_kept_in_the_chain`` (both pairs in both orders at tt: the refined model within 5 % of ngspice at VVG = 0 and the pair the right way round, while the shorted chain carries over 20 % more channel current), ``tests/test_structural.py`` (reduction of each vector) and the cells bench's stretch rows ``CELL_structural_worst_pct``.
   * - DR-2
     - The VGND pin carries GIDL and junction current besides the channel current. nor2_2 at A=B=1 draws about twice its stack's channel current, and the nand3_1 000 pin current changes sign. A channel-only cell model misses every cell.
     - serious
     - The written cell model is taken from the VGND pin current, and a piece that changes sign is written as a flagged line. The refined structural level adds each diffusion's junction and GIDL current, with its sign, from tables measured at the cell's own junction geometry, and keeps KCL at each chain's inner nodes.
     - Cells bench rows ``nand3_1_worst_pct`` and ``nor2_2_worst_pct``, ``tests/test_structural_runs.py::test_pin_current_beyond_the_channel`` (nor2_2 (1,1) at 0 and 0.1 V, nand3_1 (0,1,1) from 1.2 to 1.6 V) and ``::test_channel_alone_misses_nor2_at_both_high``, and ``tests/test_components.py``.
   * - DR-3
     - A device fit to terminal current minus body current is left with the small difference of two near-equal junction currents, 99 % low or negative in the off region.
     - serious
     - The channel current is read from the BSIM4 instance. Junction and GIDL currents are read from the same instance as components of their own. At VS 0.1 V, VGS -0.3 V, VDS 1.2 V (tt) the instance reads 9.097 fA, while the junctions carry 10.0 and 9.04 fA, as the test below measures.
     - ``tests/test_ngspice.py::test_channel_current_against_instance``
   * - DR-4
     - Below 0 V the footer's forward fit overstates its current up to ten times, and VVG runs ahead of ngspice while the footer carries the recovery from the sleep-entry kick.
     - serious
     - The footer is characterised directly against VVG from -0.45 V to VDD - 4 vT, reverse branch included, per block, size and corner, and judged at mid-points and seeded points on both sides of 0 V. The block samples from 1 ns on wait for the solver.
     - Footer bench rows ``footer_gates16_rule_worst_pct`` and ``footer_gates16_quarter_worst_pct``, ``tests/test_footer.py`` (the reverse branch at one point against a deck with every terminal shifted, with its sign). Block half: ``unbuilt:block``.
   * - DR-5
     - A V0 taken from charge with the footer's drain held at 0 V overstates the kick, because the footer still conducts during the edge.
     - serious
     - The kick comes from short transients of the footer alone on linear loads of 20 to 320 fF, tabulated as the charge drawn out of the load, and the table is checked against floating-drain transients at 20, 40 and 80 fF. V0 itself comes from the edge network beside the footer transistor (LR-8), so no charge is taken with the drain held.
     - Footer bench rows ``footer_gates16_rule_kick_mv`` and ``footer_gates16_quarter_kick_mv`` (3 mV), ``tests/test_footer.py``, and the block bench row ``gates16_start_mv``.
   * - DR-6
     - A fixed-point loop on the series fold with the factor puts an o211ai_1 0000 node below VVG, where the factor's log is undefined, and oscillates on nand3_1 000.
     - serious
     - Bracketed solve, vectorised over points. For a trial ln Is the nodes are found from the top down by the Illinois method, each as the source voltage of the device above it, and ln Is is bracketed from the closed form and solved the same way on the bottom device's mismatch (R-7). brentq is no longer used.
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
     - V_stop is VDD - 4 vT where the net current is still positive there, and no root is claimed. With the footer dropped on gates16 the cells' pin current still crosses zero at a few hundred millivolts, where its junction current takes over, so the planted fault finds a root far above the balance and fails on a value.
     - ``tests/test_solver.py::test_footer_dropped_stops_at_the_top_with_a_value`` and the planted fault ``solver_footer_dropped`` on the row ``gates16_worst_mv``.
   * - DR-10
     - Once VVG settles the footer carries most of the cells' current, so the paper's saved energy, which assumes a footer that does not leak, reads high, by a fifth at ff and several times at tt and ss.
     - serious
     - Es counts the current that the supply still delivers, in closed form per region. The paper's equation 21 is the study row ``BLOCK_es_paper_pct``, on gates16 8.6 to 125 % high at the settle time and 145 to 382 % off at 1 us (run BS in the Results note).
     - Block rows ``gates16_es_pct`` and ``gates16_es_paper_pct``, ``tests/test_solver.py::test_equation_21_agrees_where_the_footer_carries_nothing`` (the hand case with no footer current, where both forms agree).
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
     - The solver uses the characterised model, whose pieces hold the fine grid to 1 %. The structural level cannot yet run through the solver on any gates16 vector, so its study row waits (``unbuilt:block-structural``).
     - ``tests/test_solver.py::test_cell_currents_five_percent_up_move_the_steady_vvg_as_calculated`` (a stored block with its cells 5 % stronger moves V_stop by 5.332 mV against ln(1.05)/K_net = 5.331 mV from the hand calculation in the test).
   * - SR-1
     - Es(t) leaves out the charge that VDD exchanges with the block's capacitance as VVG moves.
     - serious
     - Es subtracts VDD*(Qvdd(V) - Qvdd(0)), with Qvdd from the AC tables' cvdd and booked `1` pin columns, and is compared with the reference at 1 us as well as at the settle time.
     - Block row ``gates16_es_pct``, ``tests/test_solver.py::test_energy_without_leakage_is_vdd_cvdd_vvg``.
   * - SR-2
     - The device row's unseen points also decided when the refined fit stopped splitting, so the gated figure was not taken on unseen points.
     - serious
     - Fixed. The splits read the split set, the fit grid's half-step lattice without the fit points. Whether a device is written is decided at the staggered points, the part of the split set half a step off in all three axes. The gated row reads a separate gate set that neither fitting nor splitting reads. Its points are drawn for each device after its splits, 256 uniform points per polarity from a fixed seed plus 4 points on each face of the device's own windows.
     - Devices bench rows ``FLAVOUR_worst_pct``, ``tests/test_fitting.py::test_gate_points_inside_domain_and_on_faces`` and ``::test_gate_points_follow_seed``
   * - SR-3
     - The V0 lookup counted the footer's drain capacitance twice, once in the load table and once in the block's capacitance.
     - serious
     - V0 reads no load table. The edge network holds the footer transistor itself, so its drain is counted once, and the solver's Q(V) sums the cells' tables with the footer's drain table once.
     - ``tests/test_edge.py::test_zero_pin_charge_sits_on_its_driver_branch`` (the network's fast capacitance holds the cells' alone) and ``tests/test_solver.py::test_one_pins_are_booked_to_their_driver`` (the block's capacitance is the cells' and the drain's, once each).
   * - R-1
     - The plan's 64 windows leave nfet_01v8 0.65/0.15 at about 9 % over the plan's domain (tt, a development run before commit aedb946).
     - serious
     - Up to 512 windows, and a split set that reads window faces and edges as well as interiors.
     - Devices bench rows ``FLAVOUR_worst_pct``.
   * - R-2
     - A chain's inner junctions take over its current as VVG rises. In the nfet_01v8 two-high chain at 1.337 V (tt), the top device carries 2e-14 A by the model at ngspice's nodes and the bottom device 1.3e-16 A, so a channel-only fold has nothing to match there (a development run before commit aedb946).
     - serious
     - Superseded by LR-5. The chains of the stack check are channel-only and every point is judged. Real junctions enter the structural level, which keeps KCL at each inner node with the junction tables of the cell's own geometry (R-10).
     - Devices bench rows ``stack_FLAVOUR_worst_pct``, ``tests/test_structural.py::test_chain_keeps_kcl_at_its_inner_nodes``.
   * - LR-1
     - Footer-gated blocks of nand3_1 and nor2_2 on the paper's footer sizing kick VVG to -0.30 to -0.37 V at every corner, below the lowest VVG of -0.3 V, so every block's V0 would lie outside the characterised range.
     - serious
     - The lowest VVG is -0.45 V for devices, chains, cells and the footer. A V0 below it is an error, and the references of gates16 reach at most -0.309 V at the edge and -0.270 V at the first sample (run F in the Results note).
     - ``tests/test_devices.py::test_domain_edges`` (-0.45 V inside, -0.46 V outside), the cells and footer bench rows, whose grids start at -0.45 V, and ``tests/test_edge.py::test_start_below_the_lowest_vvg_fails``.
   * - LR-2
     - With the trapezoidal rule a ten-cell block at ff ended 6.1 mV above its DC balance, and a step of a thousandth of the stop time read up to 4.5 mV off near 1 us.
     - serious
     - Block transients use gear and a step of at most a ten-thousandth of the stop time, and each footer size's first vector is repeated at reltol 1e-5 with a step four times finer, its samples within 1.5 mV.
     - Block bench row ``gates16_repeat_mv``, ``tests/test_block.py::test_repeat_shift_either_side_of_its_limit`` and ``::test_repeat_may_fall_back_to_the_default_tolerance``.
   * - LR-3
     - A settle test of 1 mV over the last tenth of the run stopped 0.3 to 3 mV short of the end point at tt and ss.
     - serious
     - The end point is the DC balance with SLEEP low, and the settle time is when VVG stays within 1 mV of it. The table prints the balance beside the run's last value.
     - The block bench's reference table, ``tests/test_block.py::test_settle_time_either_side_of_one_millivolt`` and ``::test_settle_time_is_when_vvg_stays_within_the_band``.
   * - LR-4
     - The PMOS fits missed at every corner even at 512 windows. Along VGS, ln I bends by 35 to 42 /V^2 in moderate inversion, 4 to 5 % over one 0.1 V gate step, and a window of a few points under the VD ceiling could not split.
     - serious
     - Each polarity's grid lines are refined where the measured sag between two lines exceeds 1.5 %, and every gate or drain line added is mirrored onto VS across the domain's VG floor or VD ceiling. A window whose box holds too few fit points to span the axes is fitted on its box grown line by line until it does, and a window splits along the axis whose halves read the least worst error. The domain is not cut for the bend. The current floor moved from 9 to 8 decades below the off current, because ln I bends into BSIM4's clamp over the last decade.
     - Devices bench rows ``pfet_01v8_worst_pct`` and ``pfet_01v8_hvt_worst_pct``, gated at every corner. ``tests/test_devices.py`` (bend lines) and ``tests/test_fitting.py::test_window_under_the_ceiling_splits_on_borrowed_points`` and ``::test_flat_box_grows_to_the_next_lines``.
   * - LR-5
     - Chains placed without junction geometry get BSIM4's default junction current at each inner node, so a three-high nfet_01v8 chain at 0.1 V carries 9.4 % more in its top device than in its bottom one.
     - serious
     - Every chain device has junctions of negligible area and perimeter, the stack deck lowers gmin and tightens reltol so that the chain carries one current, and every point is judged.
     - Devices bench rows ``stack_FLAVOUR_worst_pct`` with points judged per chain length, and ``tests/test_chains.py``.
   * - LR-6
     - The cells bench's figure and the written model came from the same deck, so a reversed pin source or a factor of 2 in the deck would pass every test.
     - serious
     - A second deck, built in the test with fixed input sources and VGND on its own source, reads nand3_1 111 and 000 at 0.4123 V against the written model with its sign, and one channel current of each flavour against the device deck.
     - ``tests/test_second_simulation.py``
   * - LR-7
     - Transients of mapped c499 and c1908 blocks stall at the end of the SLEEP edge without an error line.
     - serious
     - Every transient runs in ngspice's background thread and is halted when its accepted steps pass a bound scaled from stop time over step, or when 200 of them advance less than 1e-13 s. The ISCAS85 blocks are a later release.
     - ``tests/test_block.py::test_step_bound_just_below_and_at_a_small_block_step_count``, ``::test_deck_forced_to_a_tiny_step_fails_on_the_stall_rule`` and the stall rule's unit tests there.
   * - LR-8
     - During the SLEEP edge the low outputs and stack nodes lag VVG through the on NMOS and share their charge within about 0.3 ns, lifting VVG by 17 to 59 mV. Exact quasi-static tables started from the lowest VVG miss the first sample by 8.3 to 58.2 mV.
     - serious
     - V0 comes from an edge network of the block solved beside its footer transistor over the first 2.5 ns. Each cell vector's VGND charge under a 100 ps edge is fitted by a fast capacitance and a branch through a resistance, and each `0` pin's charge sits on its driver's branch node. The cells' DC current enters as a polynomial. The network's lowest VVG is printed beside the transient's lowest VVG.
     - Block bench row ``gates16_start_mv`` (10 mV, three ff cases on signoff/pending as misses) and stretch row ``gates16_edge_mv``, ``tests/test_edge.py::test_edge_network_of_one_vector_against_the_cell_at_another_depth`` and ``::test_block_whose_cells_are_off_the_table_fails``.
   * - LR-9
     - ngspice's default chgtol (1e-14 C) is as large as the charge on VVG, so transient steps ran at their maximum and the early samples sat 2.5 mV from a run with a step ten times finer.
     - serious
     - Block references run at chgtol 1e-17, and at 1e-16 where the stall rule stops them at the edge. The footer-alone decks and the edge network keep the default, as the review found that 1e-17 stops them. The repeat judges the reference, but at the default chgtol where it stalls at 1e-17 and 1e-16 (R-16).
     - Block bench row ``gates16_repeat_mv`` and the chgtol column of the block bench's table.
   * - LR-10
     - A rising ramp of 1 V in 10 ns is not quasi-static where nodes hang on weak channels. nand3_1 111 at tt read 3.36, 4.57, 5.39 and 5.59 fF at 1.1 V on ramps of 1e8, 1e7, 1e6 and 1e5 V/s, against 5.62 fF from AC, so 34 of 36 ramp tables missed the rate check and were not written.
     - serious
     - Each vector's table is the quasi-static capacitance from AC runs at 0.01 Hz, one run a point, on a grid as coarse as its mid-points allow (0.5 %). A vector whose table moves by more than 0.1 % at 0.1 Hz is not written. The ramp tables and their rate check are gone. The 1 V in 10 ns ramp of each cell's worst vector stays as a study.
     - Cells bench rows ``CELL_cap_freq_pct`` and stretch rows ``CELL_ramp_lag_pct``, ``tests/test_capacitance.py::test_nand3_vector_at_tt`` and the tabulation and frequency-check tests there.
   * - LR-11
     - Held-out blocks built from the kit's schematic netlists kick 50 to 77 mV deeper and run up to 105 mV apart at ff from the same blocks built from the extracted netlists.
     - serious
     - The cell models and tables are characterised from the extracted netlists (``parasitics = "c"``), and the block bench's reference includes the same netlist that signoff extracts for the cells bench.
     - The block bench (``cell`` lists the two characterised cells, so $SIGNOFF_NETLIST holds their extracted netlists) and ``tests/test_block.py``, whose runs include the session's extracted netlists.
   * - LR-12
     - The DC balance of a block needed ngspice's dynamic gmin stepping in 5 of the 18 extracted block cases that the review ran. A runner that refused any gmin stepping would leave those blocks with no end point, and one that took a failed stepping would take a wrong one.
     - serious
     - A Newton failure that a completed gmin or source stepping later puts right no longer voids the analysis. A failed stepping, a transient operating point or an error line still does, even where a later stepping completed.
     - ``tests/test_ngspice.py::test_completed_gmin_stepping_is_kept``, ``::test_failed_gmin_stepping_is_refused``, ``::test_altered_completed_log_is_refused`` and the two live runs of tests/cases/gmin_completed.sp and gmin_failed.sp. The block's balance is a one-point DC sweep through the same runner, on the block bench.
   * - LR-14
     - chgtol 1e-17 stalled 4 of 27 block transients in a second run of the review's references, just after the SLEEP edge and with no error line. At 1e-16 they completed.
     - serious
     - A reference run that the stall rule stops before the first sample runs once more at 1e-16, and the table names the setting. gates16 stalled this way in 13 of its 21 rule-size runs (run F in the Results note).
     - ``tests/test_block.py::test_run_that_stalls_at_the_edge_runs_again_at_the_looser_tolerance``, ``::test_stall_after_the_first_sample_is_not_run_again`` and ``::test_second_stall_at_the_looser_tolerance_fails``, and the chgtol column of the block bench's table.
   * - RV-1
     - A bound on accepted steps alone, sized for about 10,040 steps, reaches a stalled c499 run only after about two hours, and the repeat at a step four times finer needs about 40,000 steps.
     - serious
     - The bound is scaled from stop time over the largest step, and a run fails when 200 consecutive accepted steps advance less than 1e-13 s. The runner sees each accepted point as it happens.
     - ``tests/test_block.py::test_deck_forced_to_a_tiny_step_fails_on_the_stall_rule``, ``::test_stall_rule_either_side_of_its_limit``, ``::test_watch_in_pieces_finds_the_stall_that_a_whole_check_finds`` and ``::test_step_bound_scales_with_the_finer_step``.
   * - RV-2
     - The paper's 18 uniform regions cost 3.8 to 9.1 mV at ff against an exact integration of the same currents, and the last free line puts its root 10.5 mV from the true one.
     - serious
     - The last line is pinned through V_stop, and the written solver doubles its regions from 18 until its samples stand within 0.5 mV of a fine integration of the same tables. On gates16 it took 18 regions at tt and ss and 36 at ff (18 on one case), at most 0.45 mV from the fine integration, while the paper's 18 with a free last line stood up to 1.79 mV from it at ff (run BS in the Results note).
     - Every block, vector and corner in the block bench's report (regions, gap, and the paper's gap), the study row ``gates16_paper18_worst_mv``, ``tests/test_solver.py::test_written_solver_doubles_until_within_the_gap`` and ``::test_paper_form_leaves_the_last_line_free``.
   * - RV-3
     - V0 read at the cells' 0 V capacitance is 4.7 to 7.4 mV off for kicks of -0.23 to -0.33 V, because the capacitance rises below 0 V.
     - serious
     - Superseded by LR-8: the start needs a model of the edge itself. The edge network takes each cell's fit at the depth that its first solve reaches, between fits at 0.1 and 0.3 V, so the capacitance below 0 V enters at the depth the block reaches.
     - ``tests/test_edge.py::test_fit_between_depths_and_beyond_them`` and the block bench row ``gates16_start_mv``.
   * - RV-4
     - Es counted from V0 books the return of the charge that VDD delivered during the edge as saved.
     - serious
     - Qvdd is counted from VVG = 0 before the edge, and the reference's supply charge is integrated from the start of the run, before the edge. Es is compared at 1 us against the larger of the reference and an absolute floor, the ungated block's leakage energy from the edge to that time, and at the settle time.
     - Block row ``gates16_es_pct`` at both times, ``tests/test_solver.py::test_energy_without_leakage_is_vdd_cvdd_vvg`` (the hand case Es = VDD*Cvdd*VVG(t)) and ``tests/test_block.py::test_delivered_charge_of_a_supply_is_positive``.
   * - RV-5
     - With the capacitance read in pF the cells' 48 fF becomes 48,000 fF, past the kick table's axis, so a lookup that raises makes the planted fault fail on an error.
     - serious
     - The kick table holds its end value beyond its axis in both directions. V0 no longer reads the kick table. The solver reads the cells' tables, so a capacitance read in pF slows VVG a thousandfold and the block row fails on its value, 235.7 to 1,448 mV over the corners (run CS in the Results note).
     - ``tests/test_footer.py`` (lookup off the grid, in the last interval and beyond both ends) and the planted fault ``solver_capacitance_pf`` on the row ``gates16_worst_mv``.
   * - RV-6
     - The quasi-static premise fails where a PMOS passes a low level into a stack node. Eight nor2_2 at A = 1, B = 0 on a 20.8 um footer miss their transient by about 10 mV at tt and ss with exact quasi-static tables, because about 13 % of the capacitance follows only below about 10 kHz.
     - serious
     - Each table keeps C at 100 MHz beside C at 0.01 Hz, and each inner node's share of what does not follow is printed per vector and corner (nor2_2 10 at tt: 14.75 % at 0 V, runs Y and DT). The block rows report every case: on gates16 the quasi-static trajectory holds 10 mV wherever its start does, and every Es miss at 1 us but one falls on a vector that puts nor2_2 on its slow node (run BS). The block bench names the instances with slow nodes per vector and requires a vector with a quarter of the gates on them. A state per slow cell vector is built where its nodes make one state, and the block with states, a study, brings Es at 1 us within 2.0 % on every case it covers at tt and ss, five one-state misses among them (run ST). The region solver with states is not built yet.
     - Cells bench stretch rows ``CELL_cap_slow_pct``, the slow-node reports, ``tests/test_capacitance.py::test_slow_share_at_zero_and_largest_below_the_top``, ``tests/test_slow.py``, block rows ``gates16_worst_mv`` and ``gates16_es_pct`` with their misses. Not built yet: ``unbuilt:slow-tables``, ``unbuilt:slow-solver``, ``unbuilt:slow-start``, ``unbuilt:slow-check``.
   * - RV-7
     - A slow ramp of 1e5 V/s still reads the fast capacitance of nor2_2 10 (6.8 to 7.1 fF against 8.145 fF from AC at tt).
     - serious
     - The second simulation is a ramp of 1e3 V/s over 100 mV at +0.3 V on the worst vector, with the DC current taken off, and every column is judged against the table.
     - Cells bench rows ``CELL_cap_ac_pct``, ``tests/test_capacitance.py::test_second_simulation_against_the_table`` and ``::test_second_simulation_worst_column_in_either_order``.
   * - RV-8
     - Es booked every `1` pin's charge to VDD. nand3_1 111 at tt and 0 V takes 0.36 fF through VPWR, 0.83 fF through VPB and 3.26 fF through its `1` pins.
     - serious
     - The AC runs read VPWR and VPB together and each `1` pin on its own. The block books a `1` pin's charge to the supply only where a gated cell drives its net, and not where one of the block's input sources does.
     - ``tests/test_capacitance.py::test_nand3_vector_at_tt``, ``tests/test_solver.py::test_one_pins_are_booked_to_their_driver`` and the block row ``gates16_es_pct``.
   * - RV-9
     - A frequency check of 10 Hz against 100 Hz drops cells for points no block reaches (at ss nand3_1 111 moves 8.2 % at 1.29 V).
     - serious
     - The table is read at 0.01 Hz and checked at 0.1 Hz over every point read.
     - Cells bench rows ``CELL_cap_freq_pct``, ``tests/test_capacitance.py::test_frequency_check_just_either_side_of_its_limit`` and ``::test_hand_case_read_at_its_corner_fails_the_frequency_check``.
   * - RV-10
     - Most of a block's capacitance step at 0 V is the footer's drain (20.8 um: 5.56 fF at -1 mV, 10.64 fF at 0 V), which had no table.
     - serious
     - ``capacitance.footer_drain`` tabulates it per width and corner by the same AC runs, fine at 0 V, with the step at 0 V kept on both sides. The solver's block capacitance adds it to the cells' tables.
     - ``tests/test_capacitance.py::test_footer_drain_at_tt``, the footer bench's report and the block row ``gates16_worst_mv``.
   * - LR-13
     - A block of two nand3_1 driving eight nor2_2 at A = 1, B = 0 missed its transient by 8.1, 7.2 and 11.6 mV with exact quasi-static tables, and still by 4.8, 3.9 and 9.5 mV with the slow node as a second state started at its equilibrium at the first sample, because the edge leaves the node about 150 mV above its equilibrium there.
     - serious
     - Every slow state starts from its equilibrium at VVG = 0 before the edge and is carried through the edge by the same equations as after it. The cell check does this under each reference's own waveform: the two-state model holds the pin charge of nor2_2 10 within 0.26 % of the stored charge at tt where the quasi-static model misses by 11.9 % (run ST in the Results note). The start in V0's network and the two-state solver are not built yet.
     - Block rows ``gates16_slow_check_pct`` and ``gates16_slow_quasistatic_pct``, ``tests/test_slow_states.py::test_two_state_step_response_against_the_closed_form``. Not built yet: ``unbuilt:slow-start``, ``unbuilt:slow-solver``.
   * - RV-11
     - Detection at 1 MHz misses ff: nor2_2 10's node answers at 1 MHz with 0.66 to 0.89 of its 0.01 Hz response, and its slow share is 3.2 % at 1 MHz against 12.4 % at 100 MHz.
     - serious
     - Detection compares 0.01 Hz with 100 MHz, at every corner, at points from -0.45 V to the top of the range, and a block takes the points that bracket the range its references visit. nor2_2 10 at tt reads 14.75 % at 0 V, as the capacitance table's own slow share does (run DT in the Results note). That a vector slow at any corner carries its states at all corners waits for the states (``weak:slow-any-corner``).
     - ``tests/test_slow.py::test_one_node_share_against_the_capacitance_table`` (the node's share against the table's slow share, two circuits), ``::test_share_just_past_and_inside_the_limit``, ``::test_range_between_points_is_judged_on_both_brackets``, and the slow-node report of the cells bench and the block bench at every corner.
   * - RV-12
     - A voltage ratio names no single node per vector: it names two in mux2_1 011 and xor2_1 11, flips with VVG, names none in o211ai_1 0011 and misses a negative share.
     - serious
     - Each node is named by its own share, the node held against the node free, and the test takes the share's size. Several slow nodes per vector are kept, largest first, with the groups that channels join. In nand3_1 both inner nodes pass the limit in many vectors, joined by the middle device's channel.
     - ``tests/test_slow.py::test_negative_share_counts_by_its_size``, ``::test_two_slow_nodes_come_largest_first_in_either_order``, ``::test_nodes_joined_by_a_channel_share_a_group``.
   * - RV-13
     - Quasi-static tables kept beside the two-state ones count the slow charge twice, and V0 comes out about 24 mV too shallow.
     - serious
     - In the block with states, a state group's quasi-static current, capacitance and supply column are taken out of the block and its tables put back, so its charge counts once. V0's network keeps its edge fits, which come from transistor runs of each cell and so already hold the slow node's own behaviour during the edge. The region solver with states, which would carry the same rule into the gated rows, is not built yet.
     - ``tests/test_states.py::test_state_that_changes_nothing_follows_the_one_state_integration`` (the block's capacitance with the state group taken out, and the same VVG as the one-state integration), the stretch rows ``gates16_twostate_worst_mv`` and ``gates16_twostate_es_pct``. Not built yet: ``unbuilt:slow-solver``.
   * - RV-14
     - The (V, x) tables cost 284 s a vector over three corners in the probe, about 33 minutes more of CI on two cores.
     - serious
     - One circuit a cell and corner holds every inner node as a port, for the detection and for every state's tables. Detection takes 6 to 12 s a cell and corner (run DT). The tables and checks of gates16's states take most of the block bench's added time (run ST), and only the states of the CI's block are built there.
     - The block bench's wall time for its tables and checks per corner, the two-core CI time (run ST). Not built yet: ``unbuilt:slow-tables``.
   * - R-3
     - A cell whose check missed its limit was written to cells/ and only flagged.
     - serious
     - A cell that misses is left out, and an earlier file of it is removed. It stands on the miss list with its error.
     - ``tests/test_cell_writing.py``
   * - R-4
     - The DR-6 chain test passed where the written nfet_01v8 model read +5.6 % on nand3_1 000 at 0.2 V, because its chains had default junctions and because pytest's ``approx`` with only ``rel`` keeps a default absolute tolerance of 1e-12 A, larger than every chain current. Several other tests compared sub-pA currents the same way.
     - serious
     - The chain test uses the model that the characterisation writes, on channel-only chains, with ``abs=0``. Every ``approx`` on a leakage current sets ``abs=0``.
     - ``tests/test_chains.py``, ``tests/test_ngspice.py``, ``tests/test_pieces.py`` and ``tests/test_stacks.py``
   * - R-5
     - A cold corner spent most of its ngspice time loading decks. In one libngspice session each load took longer than the last, 0.39 s fresh and 0.9 s after 25 loads (run L in doc/results.md), and a cold tt corner spent 161 s in its 75 loads and their sweeps.
     - moderate
     - The session quits ngspice and closes the library after 12 loads, and the next load opens it afresh. A deck reads the same bits either way.
     - ``tests/test_ngspice.py::test_session_opens_afresh_after_its_loads``, runs B and C in doc/results.md (60 s for the same loads, and written files that match those of commit ef3c3c2 byte for byte).
   * - R-6
     - Any shortcut in the fit's model evaluation can move a figure in its last digit. numpy's matrix product gives a row different bits when the same row sits in a product of a different row count (43 of 96 cases, run N in doc/results.md), and a sum gives different bits when its terms are taken in another order.
     - moderate
     - The fast paths keep every product and sum at the shape and order of the full search: buckets and chosen windows only pick whose weights to compute, and the weights are spread back over all windows before they are summed and applied.
     - ``tests/test_fit_golden.py``, ``tests/test_model.py`` and runs C and W in doc/results.md.
   * - R-7
     - Where two windows of a refined fit blend, ln I can dip by a few parts in 10^4 over a few mV of drain (nfet_01v8 0.65/0.15 at tt near VD = 1.46 V). A node search on the drain then chose between roots, and the nand3_1 (1,1,0) and nor2_2 (1,0) chains with their pass devices did not balance, by up to 0.30 in ln (run S in doc/results.md).
     - serious
     - The fold finds each node from the top down as a source voltage, where the law falls steeply through K3 and the factor. The stack check of run V's models reads the same figures to the printed digits at all three corners (run S). The planted fault now fails on the pfet_01v8_hvt row, the one flavour whose fold under the fault still balances at tt and ff. At ss no flavour balances under the fault.
     - ``tests/test_stacks.py``, ``tests/test_fit_golden.py`` (the stack solve, bit for bit, on the file written again on commit 564b0dd) and the devices bench rows ``stack_FLAVOUR_worst_pct``.
   * - R-8
     - The capacitance of a ramp of 1 V in 10 ns is not the capacitance of a ramp ten times slower. Where nodes are held only by leakage, they lag any ramp that a transient can afford. nand3_1 (1,1,1) at tt moved by 48 to 56 % a decade from 1e8 down to 1e5 V/s (run Q in doc/results.md).
     - serious
     - Superseded by LR-10. The tables come from AC runs at 0.01 Hz, and the fast ramp stays only as a study of the lag.
     - Cells bench stretch rows ``CELL_ramp_lag_pct``.
   * - R-9
     - A ramp reads low over its first 10 to 20 mV while the nodes behind on channels catch up (nand3_1 (1,1,1) at tt: 3.26 fF over the first millivolt of a ramp started at 0 V, against 7.60 fF passing through it, run Q). A ramp started at 0 V on a ten-cell block would read 1 to 6 fF low there, which matches the gap that the plan reported between AC and ramp at exactly 0 V.
     - moderate
     - Every ramp starts 50 mV outside the range it measures, and the AC point sits at +0.3 V. The ten-cell block was not run again, so the cause is likely, not shown.
     - ``tests/test_capacitance.py`` and the cells bench rows ``CELL_cap_ac_pct``.
   * - R-10
     - In the nand3_1 pull-down the junctions of an inner node can draw more than the device above it passes. With KCL kept at the inner nodes, nand3_1 (0,0,0) at tt then had no solution from 0.04 V up while every device had to conduct forward (run S).
     - moderate
     - The last inner node may fall below VVG with the bottom device in reverse, which solves nand3_1 (0,0,1), (0,1,0) and (1,0,1). Where an upper node must fall too, the fold still has no solution. nand3_1 (0,0,0) fails so from about 0.25 V at tt (run S), and (0,0,0), (1,0,0) and (1,1,0) fail at every corner (run X), and the vector's refined level is left without a figure with its reason. A fold with signed currents in every device would take it.
     - ``tests/test_structural.py::test_bottom_device_runs_in_reverse_where_the_last_node_takes_more``, the cells bench's structural study and ``weak:structural-reverse`` on signoff/pending.
   * - R-11
     - With the PMOS bulks at VDD, the junction tables' sweeps fell back in Newton whenever a PMOS junction came within about 1 uV of zero bias (3 of 183 sweeps at tt, run J in doc/results.md).
     - moderate
     - The PMOS instances of the component circuit sit VDD below their real voltages with their bulks at ground, and each diffusion has its own zero-volt source. A second deck in the real frame checks the tables by KCL.
     - ``tests/test_components.py``
   * - R-12
     - The capacitance ramp counted the charge into the VGND pin and the `0` pins, and the charge that VDD delivers into the cell. The charge into the `1` pins was in neither (from -0.1 to -4.0 fF of average slope between -0.3 and 0.5 V at tt, run Q). In a block that charge comes from VDD through the driving cell. Qvdd, the charge that VDD delivers, falls as VVG rises, so its slope is negative, while the plan's hand case Es = VDD*Cvdd*VVG(t) takes it with the other sign.
     - moderate
     - The AC tables read each `1` pin on its own beside VPWR and VPB together, and every column is the charge into the cell per volt of VVG rise, as the table's header says (RV-8). Es, which must book each `1` pin's charge to its driver and settle the hand case's sign, is not built yet.
     - ``tests/test_capacitance.py::test_nand3_vector_at_tt`` (pin columns of the `1` pins) and ``::test_charges_against_trapezoids``, the cells bench rows ``CELL_cap_ac_pct`` (every column against the slow ramp). Es half: ``unbuilt:es``.
   * - R-13
     - The brief's hand case for the AC reading, VGND through R to a node with C2 and a leak R_leak to ground, gave its quasi-static capacitance as C2*R_leak/(R + R_leak). That is the slope of the charge that C2 stores. With the DC current taken off, the pin draws C2*a^2 with a = R_leak/(R + R_leak), because the node stands a little below a*VVG while it charges and the leak carries a little less than its DC share. ngspice reads 5.625 fF for R = 1 GOhm, R_leak = 3 GOhm and C2 = 10 fF, against 7.5 fF by the brief's form (run A in doc/results.md).
     - moderate
     - The test holds the AC reading to C2*a^2 within 0.1 %, with values for which the two forms lie 25 % apart. The pin capacitance is what the solver's equation needs, so the tables keep the AC reading.
     - ``tests/test_capacitance.py::test_hand_case_quasi_static_capacitance``
   * - R-14
     - The device models give the capacitance steps that no grid can follow with straight lines. nand3_1 111 at tt steps by 3.3 % near 1.506 V, and a footer's drain capacitance nearly doubles at 0 V, where source and drain exchange (20.8 um at tt: 5.46 fF at -10 uV, 10.64 fF at 0 V, run A). A mid-point check of 0.5 % misses there at any spacing.
     - moderate
     - A grid interval whose mid-point misses is cut into eight and read again, up to four times. One still missing at 2 uV whose mid-point reads as one of its ends holds a step, and the table keeps both sides of it. The report gives each step's jump and its charge error, below 1e-5 fC in run Y. A mid-point that reads as neither end stays a miss.
     - ``tests/test_capacitance.py::test_tabulation_holds_its_mid_points_and_keeps_a_jump_as_a_step``, ``::test_tabulation_that_cannot_hold_a_wiggle_misses`` and ``::test_footer_drain_at_tt``.
   * - R-15
     - A transient paused by a ``stop after`` breakpoint and resumed failed with "Too many iterations without convergence" at 14 us on gates16 at tt, where the same run straight through completed in 10,061 steps (probes of the runner before commit 72b5c7f, not kept). A stall rule checked between paused stretches would fail good runs.
     - serious
     - Transients run in ngspice's background thread, the runner counts the accepted points that ngspice hands over and halts a run only to fail it, and never resumes one. ngspice hands over no point to a caller that gives no init callback, so the session gives one.
     - ``tests/test_block.py`` (stall rule and step bound on live runs) and ``tests/test_capacitance.py::test_real_transient_over_its_cap_fails_and_clears_its_breakpoint``.
   * - R-16
     - The repeat of gates16's first vector at reltol 1e-5 stalled at the SLEEP edge at chgtol 1e-17 and at 1e-16 on both footer sizes at every corner (run F in the Results note), and ran at ngspice's default of 1e-14.
     - moderate
     - The repeat steps on to the default where both stall, and the table names the setting, so that repeat judges reltol and step but not the charge tolerance. Footers drawn as eight parallel devices stalled the same way at 1e-17 (run U). The weakness stands on signoff/pending.
     - ``tests/test_block.py::test_repeat_may_fall_back_to_the_default_tolerance``, ``weak:repeat-chgtol``.
   * - R-17
     - Es booked on the cells' VGND pin current read 14 to 120 % off the reference at 1 us and 4 to 31 % at the settle time on gates16 at tt. VNB sits at ground, so below 0 V the diffusions on VGND are forward-biased against the substrate and most of the pin current comes from there (nand3_1 000 at tt and -0.25 V: 1,001 pA out of VGND, 2.9 pA from the supply, run G in the Results note), and above 0 V part of the supply current leaves through the same junctions.
     - serious
     - Each vector has a second model, of the current the supply delivers, from the same sweep and judged at the same unseen points, and Es books energy on it. Es then held 3.9 % or better at tt wherever nor2_2 was off its slow node, and 2.8 % or better at the settle time at every corner (run BS).
     - Cells bench rows ``CELL_supply_worst_pct``, ``tests/test_second_simulation.py::test_supply_model_against_second_deck`` (at 0.4123 V and at -0.25 V, where the pin carries more than ten times the supply current), ``tests/test_solver.py::test_energy_books_the_supply_current_not_the_pin_current`` and the block row ``gates16_es_pct``.
   * - R-18
     - nand3_1 pin models missed 5 % within 0.1 mV of their zero crossings, 15.8 % at ss (run XB).
     - serious
     - Crossing intervals read again at 0.1 mV, the crossing's own interval a line.
     - Cells bench rows ``CELL_crossing_worst_pct`` and the planted fault ``cells_crossing_merged``.
   * - R-19
     - No document named the ngspice set-up the models hold under, nor the settled vector that the start assumes.
     - moderate
     - README and the method's ngspice runner and Start sections state both.
     - Run KB (bins under both set-ups).
