Design review
=============

The plan was reviewed before any design work against concrete cases on the
kit's own netlists at tt, from three sides: ordinary operation, limits with
errors and mode changes, and the budgets. Every fault kept here comes with the
case that shows it. The plan was changed for each one, and the last column names
the test or run that covers the change.

The landings so far build the netlist reader, function derivation and arc
enumeration of the twelve cells, the arc diff against the shipped Liberty and
the sensitisation check of every arc state at DC, the deck cache and runner,
NLDM timing, pin capacitance, leakage and internal power of all twelve cells
at tt_025C_1v80 (the three-state arcs of einvp_1 on grids of their own), the
Liberty writer, the check at unseen points, the mapping of a small design on
each written library with its timed paths against ngspice, the DC noise stage of every
combinational arc state (Vm, noise margins, V_mp, thermal and supply p and
energy) with its side models and their playback, the check of p against
seeded transient noise, and ``signoff run`` on the
CI sample (signoff/hd.toml and signoff/hdll.toml) in CI and on the full
libraries under ``make``. Coverage that belongs to a later part is marked "not
built yet", and that part stands on the pending list until it is built.

The derived function and three_state of all six cells in both libraries are
compared with the shipped tt Liberty by full truth table (tests/logic.test and
reports/arcs_hd.md and reports/arcs_hdll.md). The discovered arcs, senses and
when strings are compared with the shipped tt Liberty in the same two reports,
which list every difference, and the arc-state counts of all six cells are
fixed as expected values in tests/arcs.test.

Eq. (26) below is the supply-and-output model of the reference work
(Characterizing the Behavior of a Probabilistic CMOS Switch Through Analytical
Models and Its Verification Through Simulations, Section 5.2.2).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hdll inv_8 netlist normalised without sa, sb and sd has, at a
       100 ps input slew and 20 fF, a rise delay of 80.1 ps against 72.7 ps
       (+10.1%), a fall delay 8.8% low and a rise slew 3.0% high, and its Vm
       at 1.8 V is 776 mV against 826 mV. Both delay tables would miss the
       5% bound of signoff. Probe run: tests/cases/review/stress_hdll_inv_8.sp.
       The plan review gave 76.0 ps against 68.1 ps (+11.7%) and a rise slew
       14% high at a slew and load it did not record, and Vm of 777 mV
       against 827 mV.
     - high
     - Every instance parameter of an M line reaches the X line, except
       topography, area and perim.
     - tests/netlist.test checks that every CDL instance parameter except
       topography, area and perim reaches the X line. The signoff arcs
       check on hdll inv_8 in CI covers the tables.
   * - 2
     - einvp_1 A to Z is evaluated with TE low, where Z floats. This gives an
       arc with when "!TE" whose delay measure can never succeed, and the
       cell fails in both libraries.
     - high
     - The Boolean difference is taken only over states where the output is
       driven.
     - tests/arcs.test expects one sensitising state (TE high) for A to Z,
       on a hand-built einvp graph and on the kit's einvp_1 in both
       libraries. ``bin/mazarc sensitise`` solves every arc state of the
       twelve cells at DC in CI, and finds Z driven with TE high and off
       with TE low (reports/sensitise_tt_025C_1v80.md). Not built yet: the
       timing of einvp_1.
   * - 3
     - Vm read as the point where Vout equals Vin fails on a positive arc.
       In a DC sweep at 1.8 V, hd xnor2_1 A to Y with B high crosses at
       20 nV, 798 mV and 1.8 V, so Vm reads 0, p is capped at 0.75, and a
       bisection over 0 to Vdd walks to a rail. At 0.3 V the middle crossing
       is 105 mV. Probe run: tests/cases/review/vm_xnor2_1.sp.
     - high
     - Vm is the crossing that lies between VIL and VIH, and the playback
       bisection is bracketed by them.
     - tests/noise.test on that arc with B high given by hand: the sweep
       gives Vm of 798.4 mV at 1.8 V and 105.1 mV at 0.3 V, VIL and Vm lie
       above 50 mV, and the bisection between VIL and VIH agrees within
       1 mV at both supplies. The Vm playback in CI brackets its bisection
       the same way, from a fresh sweep, on every arc state of inv_8 and
       xnor2_1, positive arcs included.
   * - 4
     - With sigma_a placed in both terms of the thermal formula, inv_8 at
       1.8 V, sigma 0.3 V and sigma_p 0.6 V gives p = 0.908, while Eq. (26)
       gives 0.964. A low output sees no supply noise. The p gate would fail
       on a correct build, and the linear-sum fault could not be caught.
     - high
     - Eq. (26), with sigma_a on the high-output terms and V_mp from a DC
       run, and a supply p table with a sigma_p axis.
     - Eq. (26) and the supply p table of every combinational arc state
       (tests/noise.test, by hand at one point). The p check against
       transient noise (``bin/mazarc pnoise``) judges Eq. (26) on supply
       points where sigma_p exceeds sigma (0.313 V and 0.347 V at 0.837 V)
       on every arc state of the noise CI sample in CI and of the twelve
       cells under ``make``, and reports beside it the p of sigma_a in both
       terms. The linear-sum fault is the fault linear_sigma_sum of
       signoff/hdll.toml (row 27).
   * - 5
     - trnoise ignores rndseed in ngspice 45. Under ``.options rndseed=7``,
       three runs of one deck gave a trnoise source 0.067, -0.054 and
       0.014 V at 10.5 ns, while a trrandom source gave 0.041 V each time, so
       the p check and its cache entries would change with no change to the
       code. Probe run: tests/cases/review/noise_seed.sp, whose trnoise values
       differ on every run. The plan review's deck gave v(a) of 0.046, 0.001
       and -0.007.
     - high
     - Gated runs use trrandom type 2 with TS equal to NT, which holds each
       value and repeats under the seed. One trnoise run per coupling is kept
       as an ungated cross-check, and the README says so.
     - tests/check_p.test (check_p-repeat-1 runs one p deck twice and gets
       the same samples, and a deck of another seed different ones), and
       the trnoise cross-check of ``bin/mazarc pnoise``, one run on each
       coupling of hdll inv_8, reported and not gated.
   * - 6
     - Input coupling at 0.5 V with NT of 20 delays (91 us) does not settle.
       An input within 84 mV of Vm leaves the output short of its level at
       the end of the hold, which moves simulated p by 0.04 to 0.09. These
       figures are the plan review's and were not rerun here, because they
       need the transient-noise method, which is not built.
     - high
     - NT is taken from the crossing time after a 10 mV overdrive step, the
       time step is NT/100, the input toggles at every instant, and the
       report states the validated Vdd range. As built, the step is bounded
       by NT/5 with ngspice's trtol at 100, which put 1 of 2800 readings of
       hd xnor2_1 at 0.837 V on the other side of Vm against a run at NT/100
       and the default trtol (tests/cases/review/p_step.tcl).
     - The p check with input coupling at 0.537 V under ``make``, with NT
       from the crossing time of every arc state at that supply, and the
       validated range in reports/pnoise_tt_025C_1v80.md. A supply whose
       crossing exceeds the 10 ms horizon leaves its input points out and
       is listed as not validated (tests/check_p.test, check_p-hold-2).
   * - 7
     - With A and TE low, hd einvp_1 Z rests at 1.345 V at the DC operating
       point at 1.8 V. The enable arc never crosses 50%, and a Vm on TE would
       be set by leakage. Probe run: tests/cases/review/float_einvp_1.sp.
     - high
     - Three-state arcs get no DC, p or noise-immunity figures, and every
       enable deck starts the output at the opposite rail.
     - Not built yet: signoff arcs on the enable arc of einvp_1, and a unit
       test that no noise figure is written for TE.
   * - 8
     - On hd inv_8 with 1.035 pF, a full 1.8 V glitch with 10 ps edges and
       20 ps width at half height leaves Y at 1.765 V, yet a 12-step
       bisection reports 1.7996 V. On xnor2_1, linear interpolation in width
       misses by 5.7% at 156.6 ps. Probe run for the 1.765 V:
       tests/cases/review/glitch_inv_8.sp. The bisection and xnor2_1 figures
       are the plan review's and were not rerun here.
     - medium
     - Both ends of each bracket are simulated first, no flip is recorded as
       such, and heights are interpolated in 1/width on a refined width axis.
     - Not built yet: tests on inv_8 at 20 ps with 1.035 pF (no flip) and at
       5 ns (flip), and playback at off-grid widths.
   * - 9
     - The deck cache was keyed by the model file's path alone, and an
       interrupted run left a half-written entry that was never rerun.
     - medium
     - The key covers the text of every model file reached. Results are
       written to a temporary folder and renamed, and every hit is parsed
       again.
     - tests/deck.test and tests/run.test, with a changed included file and
       a truncated cache entry.
   * - 10
     - At 0.73 s a transient point, NLDM alone for the 62 arc states at tt
       takes about 82 CPU minutes, so CI on two cores closes for only about
       eight arc states. The 0.73 s, at a 1 ps step, is the plan review's
       figure and was not rerun here, and the other two follow from it.
     - medium
     - A budget table, a fixed CI sample, CharLib under ``make`` only, decks
       batched across arcs, and a target of 0.2 s a point.
     - .ci/run prints the wall time of every stage. With a time step taken
       from the slew and the expected output transition, a transient point
       costs 0.099 s on one core (timing report of a clean .ci/run on two
       cores, 1740 points in 41 decks), and the whole of .ci/run took 327 s
       on two cores with inv_8 in both libraries. Not built yet: the CI sample
       beyond inv_8, so the budget for all 62 arc states is not yet
       exercised.

Second review
-------------

A second review of the plan found the cases below by reading. The first was
then shown by a DC probe at tt, and the second follows from the grid
arithmetic alone. Both fixes are rules for the noise stage and the side model,
which are not built in this landing.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - V_mp is found with the related input at Vdd, which is the low-output
       state of a negative arc only. On hd nand3b_4 A_N to Y, with B and C at
       1.0 V, A_N at 1.0 V keeps Y high, and Y never crosses VPWR/2 up to
       VPWR 3.0 V. The low output needs A_N at 0, and it flips at VPWR
       2.032 V. The plan's run does find the low-output flip of hd inv_8 (A at
       1.0 V, VPWR 2.340 V). Ten of the 27 combinational arc states in each library are
       positive (xnor2_1 2, nand3b_4 1, o2bb2ai_1 6, mux2i_1 1).
       Probe runs: tests/cases/review/vmp_nand3b_4.sp and vmp_inv_8.sp.
     - high
     - For each arc and side state, VPWR is raised with the related input at
       both levels. Each flip voltage is used in the p term of the output
       state in which it was found. This replaces the V_mp run of finding 4.
     - The V_mp runs of ``bin/mazarc noise`` on every combinational arc
       state, read against Vm, with the side inputs at their nominal levels
       (tests/noise.test: hd nand3b_4 A_N to Y flips at VPWR 1.99 V with A_N
       at 0 and never with A_N high, hd inv_8 flips at 2.22 V with A high),
       and the supply p by hand at one point of the positive nand3b_4 arc.
       Not built yet: the p check against transient noise on supply points
       of a positive arc.
   * - 12
     - The p surfaces are never played back. Playback compares Vm and
       noise-immunity heights, and the transient-noise check tests the
       formula, not the written tables, so a writer that swaps the sigma and
       sigma_p axes of the supply table passes. The Vdd axis of the p tables
       runs from 0.3 V in 0.1 V steps and ends at 0.3 V + 16 x 0.1 V = 1.9 V.
       Lookups outside the grid are refused, so ff_100C_1v95 gets no p at its
       own 1.95 V. No probe was run.
     - high
     - The p axes end at 1.95 V. The transient-noise check also compares p
       read from the written side model, at off-grid points with unequal
       sigma and sigma_p, for both p tables.
     - The thermal p, energy and supply p tables of the side models run
       from 0.3 V to 1.95 V (tests/noise.test checks the grid ends). The p
       read-back of ``bin/mazarc vm`` reads both written tables at off-grid
       points with unequal sigma and sigma_p against p computed afresh from
       the side model's own Vm and V_mp, and fails a writer that swaps the
       two axes (tests/check_vm.test). The transient-noise check reads p
       through the same lookups from both written tables, at points that
       lie between a tenth and nine tenths of every interval of the table's
       own refined axes, with sigma and sigma_p at least 5 mV apart
       (tests/check_p.test, check_p-point-1 to check_p-point-3).

Review of the inv_8 slice
-------------------------

The first slice was run from a clean clone and its code and signoff report
were read. The cases below were found there and repaired at their cause.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Leakage was solved at ngspice's default gmin of 1e-12 S, which is
       placed across every junction. The signoff report gave hd inv_8 with
       A low 27.69 pW at that gmin and 1.799 pW at 1e-15 S, and A high
       47.72 pW against 21.82 pW, so the written figure was the simulator's.
     - high
     - Every state is solved at a gmin of 1e-17 S and again at 1e-18 S after
       each reset, and a state that moves by 1% or more is refused. The
       timing report lists the kit's shipped figure of each state beside
       it, as a comparison that gates nothing.
     - tests/timing.test: the ground-side deck at 1e-18 S agrees with the
       product deck within 1% in both states of hdll inv_8, the product's
       own move is under 1%, and moves of 0.99% and 1.01% are tested from
       both sides. Signoff arcs compares each state.
   * - 14
     - The default timing group took the whole table of the state with the
       largest mean delay. Where two states' tables cross (cell_rise
       {{0.30 0.40} {0.50 0.60}} for !B and {{0.10 0.90} {0.20 0.95}} for B),
       the default entry at the first slew and load was 0.10 ns, faster
       than the allowed 0.30 ns.
     - high
     - The states of an arc share one grid, refined on every state and on
       the slowest state at every point. The default group takes the slowest
       state entry by entry, with the energy of the same state for each
       output edge and the largest transition of the allowed states. The
       transition of the slowest state alone jumped where two states' delays
       cross, and hd xnor2_1 then missed the unseen-point bound by 4.3 ps on
       fall_transition.
     - tests/timing.test and tests/flow.test with those crossing tables in
       both orders, and tests/check_offgrid.test for the slowest state of
       the unseen-point check in both orders.
   * - 15
     - The unseen-point gate passed on nothing. A written inv_8 with pins and
       no timing group, an empty cell list and a library with no cells each
       gave "0 of 0 miss" and exit 0.
     - high
     - The gate fails when it judges no point, and when a derived arc has
       no timing group in the written Liberty.
     - tests/check_offgrid.test, one case each.
   * - 16
     - A point counted as unseen when it lay 0.5% away from every grid value
       and midpoint, so a point 0.02 into an interval passed.
     - medium
     - Every point lies between 0.2 and 0.8 of its interval in both axes of
       the written grid, and outside 0.45 to 0.55. A position names an
       interval and a fraction inside it.
     - tests/check_offgrid.test at 0.19, 0.21, 0.44, 0.46, 0.54, 0.56, 0.79
       and 0.81 in each axis.
   * - 17
     - The pending check matched signoff's own item names, which signoff
       already refuses, and matched the project's gates by one exact key, so
       a row mazarc:check:unseen_points:inv_8 with a measured miss passed.
     - medium
     - signoff's patterns are gone. Every key under an own gate is matched by
       prefix up to a colon, and a row under a built gate fails whatever its
       reason says.
     - tests/check_pending.test for each own gate, by exact and longer key.
   * - 18
     - max_capacitance took the load end of the slowest state's table only,
       and the load search, several error paths and two limits of the timing
       stage had no test.
     - medium
     - max_capacitance is the smallest load end over every group of the
       pin, and the load search is a procedure of its own on the two probe
       transitions.
     - tests/flow.test and tests/timing.test, with unequal values in both
       orders and error messages matched.
   * - 19
     - A timing deck held 48 points of one arc state, so its model load of
       about 8 s was 65% of the CPU of the first slice (41 decks for 1740
       points), and the six cells would not fit three corners.
     - medium
     - A deck holds the points of every state of a cell for one refinement
       round, up to 300 points, and a short round is shared among the
       workers down to 60 points a deck. Every input is a source whose
       levels each point sets before its reset.
     - tests/timing.test for the deck text and the deck size, and the cost
       table of reports/timing_tt_025C_1v80.md.
   * - 20
     - The einvp_1 enable delay depends on how long the output was held at
       the opposite rail, because the inner node of the NMOS stack charges
       slowly. On hd with A high, 479 ps of slew and 1.016 fF, the settled
       state gives 44.0 ps, holding the output for 20 ns from a floating
       start gives 42.4 ps, and for 1.5 ns 41.4 ps, which is what signoff's
       enable deck does (41.66 ps in its run). The released low output of a
       disable arc starts to move while TE still ramps, so its delay bends
       between grid points.
     - high
     - The enable deck settles every node with the output held at the
       opposite rail. The hd enable arc and both disable arcs were left out
       of the written Liberty and stood on signoff/pending with their
       measured errors; rows 21 and 22 take both cases further.
     - tests/tristate.test against a .ic deck at the same point, and the
       unseen-point check on every three-state group written.

Review of the twelve-cell landing
---------------------------------

The landing of all twelve cells at tt was run again from a clean clone, and
the three-state arcs, the review probe decks and the wording of the reports
were read. The two cases below concern the three-state arcs of einvp_1.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The three-state arcs were simulated on the grid of the A to Z arc,
       with no refinement of their own. A disable delay falls as the TE slew
       grows, because the released output starts to move while TE still
       ramps, and bends between the points of that grid: cell_rise missed
       the unseen-point bound by +2.58 ps (8.3%) at 0.946 ns and 1.383 fF on
       hd and by -5.26 ps (21%) at 1.427 ns and 4.912 fF on hdll, so both
       disable arcs were left out.
     - high
     - Each three-state arc has slew and load axes of its own, from the same
       base axes, refined by the midpoint rule on the slowest state of each
       output edge, with one batch a round for every cell.
     - tests/tristate.test (tristate-refine-1 to 4: a miss at a slew midpoint
       adds that slew and no load, a miss at a load midpoint adds that load,
       a grid that holds gains nothing), and the unseen-point gate on the
       three-state groups of einvp_1 in CI and under ``make``.
   * - 22
     - The enable delay depends on how long the output was held at the
       opposite rail before the edge, because the inner node of the NMOS
       stack charges slowly. On hd einvp_1 with A high, 479 ps of slew and
       1.016 fF, the settled state gives 43.96 ps, a hold of 1.5 ns from a
       floating start 41.4 ps and a hold of 20 ns 42.4 ps. signoff's enable
       deck holds the output for 1.5 ns and gave 41.66 ps in its run.
     - high
     - The enable deck precharges the output through a switch from the
       operating point on, so every node is settled when the switch opens.
       The hd enable arc stays out of the written Liberty under a 'tool:'
       row of signoff/pending that states what signoff's deck does.
     - tests/tristate.test (tristate-run-11: the settled enable fall at
       0.479 ns and 1.016 fF is 44.0 ps in the product's deck and in a .ic
       deck, tests/cases/tristate/enable_fall_ic.sp, within 1%).

Review of the path landing
--------------------------

The mapping and path check were run on the CI sample and on the full libraries
of both kits, and the three cases below came up on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - ABC cannot map on the written Liberty alone, because the working set
       has no buffer and no two-input NAND. On the written CI sample of
       inv_8, xnor2_1 and einvp_1, ``abc -liberty`` stopped with "Library
       with only 2 cell classes cannot be used". On probe libraries of the
       same cells with nand3b_4 added, and of all six cells, cut from the
       kit's tt Liberty in a scratch folder, ``&nf`` crashed and ``map``
       stopped with "Could not match both phases of AIG node". The probe
       libraries mapped once a buffer and a two-input NAND were added.
     - high
     - ABC gets a second Liberty of tie views (xnor2_1 with A high as the
       buffer, nand3b_4 with A_N low as the NAND), and a techmap puts the
       written cell back with the tied pin on a constant. The CI sample holds
       nand3b_4, because inv_8 and xnor2_1 give no NAND.
     - tests/mapping.test (mapping-1.3, 1.4 and 2.1 to 2.3), and the paths
       stage in CI and under ``make``.
   * - 24
     - OpenSTA 3.1 merges the slews of timing edges that case analysis has
       disabled (a held side input's arcs, the other states' when groups)
       into the driven pin. On the hdll CI sample the path from g2 through
       four xnor2_1 and the bus driver came to 1.3681 ns against 1.2398 ns
       in ngspice (+10.3%), with 0.460 ns of slew at the first xnor2_1 output
       where the timed state gives 0.208 ns (sta/paths.tcl run with its
       disable step taken out).
     - high
     - While a path is timed, every edge that OpenSTA reports as disabled by
       constant is disabled with ``set_disable_timing``. The same path comes
       to 1.2291 ns (-0.9%).
     - tests/check_paths.test (check_paths-5.1: every stage's transition
       from its own state's group), and the path gate.
   * - 25
     - Two runs in one build shared the worker folders build/work/wN, so a
       deck could read, and cache under its own hash, the measure file of
       the other run's deck. A path run of compare_select that overlapped
       one of parity_gray reported an error near -90% on every path.
     - high
     - A worker folder carries the process id. The cache entries of the
       path decks from the overlapping runs were deleted and run again.
     - tests/run.test (run-batch-1, 5 and 6 name the folders).

   * - 26
     - The disable groups carried the bench's 100 kohm pull and not the
       cell. The delay ran to the output having moved 10% towards the pull's
       rail, so it grew with the load as the pull's time constant did (hd
       cell_rise 52 ps at 0.5 fF to 802 ps at 71.4 fF), and the transitions
       were the pull's RC, up to 10.05 ns. OpenSTA merges a disable arc's
       slew into the driver pin, so on the Liberty written at 7e9a934, with
       einvp_1 driving inv_8 (the netlist in tests/cases/three_state), 50 fF
       on Z, nothing on Y and 0.1 ns at the inputs, ``report_checks -from te
       -to y`` reads 9.57 ns of slew at Z (hdll 9.83 ns), a max_slew
       violation at 1.5 ns, and 1.92 ns of arrival, where the kit's Liberty
       gives 0.97 ns.
     - high
     - The disable delay is timed on the driver alone by its own deck
       (decks/disable.sp): the output is held at the output delay threshold
       behind a 0 V probe, and the delay runs from TE at its threshold to the
       probe current at a tenth of its value before the edge, written over
       the slew alone. The transitions are scalar 0, as in the kit's
       Liberty. The pull bench stays for the internal power of the disable
       edges, on the base axes. The same command on the Liberty written now
       reads 0.491 ns of slew at Z and 0.203 ns of arrival on hd (a disable
       path, the hd enable arc being left out) and 1.423 ns and 1.062 ns on
       hdll (an enable path), with no max_slew violation. With 5 fF on Y the
       TE fall paths read 0.491 ns (Z falling) and 1.429 ns (Z rising) of
       slew at Z on hd, and 0.535 and 1.423 ns on hdll, each the largest of
       the arcs that drive Z.
     - tests/three_state_sta.test (two-cell netlist in
       tests/cases/three_state, on the committed sample of each library),
       tests/tristate.test (tristate-disable-hand-1 against the run's own
       probe current, tristate-run-7, tristate-disable-run-1), the unseen
       points of the disable tables in tests/check_offgrid.test and in the
       offgrid stage, and the disable delays beside the kit's in the timing
       report.

Review of the transient-noise check
-----------------------------------

Cases 16 and 17 of the plan's last review belong to the transient-noise
check and are rows 27 and 28 here. Rows 29 and 30 were found while the
check was built, and each was repaired before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The plan gave the linear-sum fault as p 0.797 against 0.938 at Vdd
       1.0 V, sigma 0.2 V and sigma_p 0.4 V, which puts sigma + sigma_p
       into both terms and is not the specification's fault. Inside Eq. (26)
       sigma_a enters only the high-output and flipped low-output terms, so
       the fault moves p by at most about 0.042, near sigma = sigma_p and
       Vdd = 3 sigma. At 4000 samples (a standard error of 0.005 at p 0.9)
       a catch would hang on two standard errors.
     - high
     - The fault's point, linear_sum_fault on hdll inv_8 at 0.837 V with
       sigma 0.283 V and sigma_p 0.274 V, carries eight copies (16000
       samples, a standard error of 0.0024). It sits on hdll inv_8 because
       the eight copies of hd inv_8's sixteen devices made its deck the
       slowest of the CI sample.
     - The fault linear_sigma_sum of signoff/hdll.toml
       (tests/faults/linear_sigma_sum.patch). Run here on e4f6aea in a
       clone with the patch applied, the p check failed with the fault's
       point at 0.8524 in the table against 0.8934 simulated (-0.041), and
       the other supply point at 0.8233 against 0.8602. The clean build
       gives 0.8926 in the table for the fault's point.
   * - 28
     - ``set rndseed`` inside ``.control`` comes after the sources are
       built: two runs of one trrandom deck gave -0.192 V and 0.117 V at
       the same instant, and trnoise differs with every form of seed.
     - high
     - The seed is set by ``.options seed=N`` in the deck, with N the
       CRC-32 of the deck's name.
     - tests/check_p.test (check_p-repeat-1: one p deck run twice gives
       the same samples, and a deck of another seed different ones).
   * - 29
     - trrandom sets no breakpoint, and a new value that falls on the
       breakpoint of the related pin's pulse restarts the time step from
       femtoseconds. hd inv_8 took 63 steps a hold, and the p decks of the
       CI sample 2500 s of CPU, more than the CI budget holds.
     - high
     - The related pins toggle half the delay before the sources change
       (46 steps a hold), the step is bounded by NT/5, and trtol is 100
       instead of ngspice's default of 7, which more than halves a deck.
     - tests/cases/review/p_step.tcl: on hd xnor2_1 at 0.837 V over 100
       instants, 1 of 2800 readings on the other side of Vm against a run
       at NT/100 and the default trtol, and 6 at NT/5 with the default.
   * - 30
     - With trtol at 100 the integral of the supply current lost its
       accuracy while the sampled outputs kept theirs. The p deck put hd
       inv_8's energy at 28.95 fJ a step, where half of C_fo4 Vdd^2 gives
       25.38 fJ.
     - medium
     - The energy comes from a deck of the noiseless references alone,
       20 instants at the default trtol with the step bounded by NT/10.
     - tests/check_p.test (check_p-energy-1 holds that deck within 10% of
       half of C_fo4 Vdd^2, check_p-count-3 checks the sums by hand).

Review of the centre prediction and the cut model library
----------------------------------------------------------

A reviewer given only the specification and the changed rule tried to break
the refinement rule that simulates a cell centre only where its edge midpoints
predict 0.35 of the bound, and the cut model library under build/models.
Rows 31 to 33 are faults. In row 35 the final grids held while the prediction
did not, and rows 34, 36 and 37 are cases where the change held. Each replay of
row 35 ran one arc alone in a scratch folder, once with every centre simulated
(a share of 0, the old rule) and once at 0.35, and compared the final grids and
the centres of every round. After rows 31, 32 and 35 the centre prediction was
withdrawn before it landed, and every cell centre is simulated again, as
before. The tests named below were rewritten for the rule as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A centre miss is not bounded by the misses of its edges. A
       rise_transition of max(0.5 slew, 5 load) ns on the cell 0.1 to 0.3 ns
       by 0.01 to 0.03 pF has its crease on the diagonal, so every edge is
       linear and every edge midpoint exact. The centre is 0.100 ns against
       0.125 ns bilinear (10 times the bound) and is predicted at 0.125 ns
       (excess 0), so it is never simulated and the grid stops. The table then
       reads 0.101 ns at 0.3 of both intervals against 0.080 ns (+26%, five
       times the 5% bound). Scaled to a miss of 1.05 of the bound, the old
       rule splits both intervals and the new one neither. A crease 0.1 of the
       cell off the diagonal is predicted at 0.22 of its error, 0.2 off at 0.50.
     - medium
     - The prediction was withdrawn, so every centre is simulated and the
       crease splits both intervals.
     - tests/grid_review.test (grid_review-crease-1 and grid_review-crease-3
       split both axes, grid_review-crease-2 at 0.95 of the bound splits
       nothing).
   * - 32
     - A quantity that is non-monotonic in both axes inside one cell hides its
       miss from every edge. With 1 + A 16u(1-u)v(1-v) ns every corner and
       edge midpoint reads 1 ns, and at A = 0.027 the centre misses by 1.05 of
       the bound while its predicted excess is 0. The old rule splits both
       intervals and the new one neither.
     - low
     - The prediction was withdrawn, so the centre is simulated and splits
       both intervals.
     - tests/grid_review.test (grid_review-bump-1).
   * - 33
     - The cut library is one file under the project's build folder for every
       PDK_ROOT. A second process on another kit rewrites
       build/models/models_fet.spice while the first runs. The first keeps its
       model path and the digests it read once, so it keys a deck the same
       before and after, where a new process keys that deck differently.
       Its ngspice then reads the other kit's FETs and the results are cached
       under the first kit's key, where later runs on that kit find them.
     - medium
     - The cut library is written to build/models/DIGEST, where DIGEST is
       taken from the kit's combined library and models_fet.spice, so a
       process on another kit writes another folder and never rewrites a
       library in use.
     - tests/grid_review.test (grid_review-models-2).
   * - 34
     - The claim of exactness was recomputed. A quantity quadratic along each
       axis with a bilinear term, and one with a slew^2 load term, is
       predicted exactly. A product g(slew) h(load) is off by exactly the
       product of the two midpoint errors (1.2 ps in the test case), so the
       claim holds as written and its remainder is of second order.
     - none
     - Stands, because the claim holds. It no longer applies, because the
       prediction was withdrawn.
     - Its tests were removed with the prediction.
   * - 35
     - The share of 0.35 was set on one replay at tt. Replays at ss and ff
       kept the final grid of the old rule on every arc run (hd mux2i_1 S-Y
       and hd o2bb2ai_1 B2-Y at ss, hd xnor2_1 B-Y and hdll mux2i_1 S-Y at
       ss and ff) with 8.7% to 15.6% fewer points. At ss the old rule found
       centres that missed while the new rule predicted them below the share:
       hd mux2i_1 S-Y 1.12, 1.19 and 1.51 of the bound predicted at 0.32,
       0.34 and 0.31, hd xnor2_1 B-Y 1.02 predicted at 0.17, hd o2bb2ai_1
       B2-Y 1.71 predicted at 0.34 (each a fall_transition). Each was masked
       only because an edge check split one of its intervals or the axis was
       already capped at 16 points. The largest prediction error at ss was 3.2
       of the bound (hd mux2i_1 and hd o2bb2ai_1), against the margin of 0.65.
     - medium
     - The prediction was withdrawn, because at ss and ff it would decide
       centres on predictions that miss by up to 3.2 of the bound.
     - Replays of those six arc and corner pairs, old rule against new.
       The other corners and cells were not replayed.
   * - 36
     - Two states whose cell_rise planes cross on the diagonal give the
       slowest table a crease that no edge shows. Each state is predicted
       exactly and the slowest of the predictions carries the crease, so the
       centre is simulated in both orders of the states, also on a
       three-state grid.
     - none
     - Stands. With every centre simulated the crossing splits both axes.
     - tests/grid_review.test (grid_review-crossing-1 and
       grid_review-crossing-2).
   * - 37
     - The unit test of the cut library runs at tt only. The same inv_8
       delay deck at ss_n40C_1v44 and ff_100C_1v95 was run on both libraries.
     - none
     - Stands, because the measures are identical at both corners.
     - tests/grid_review.test (grid_review-models-1).

Review of the noise immunity landing
------------------------------------

The plan fixed three output loads for the noise immunity tables. Row 38 was
found when the first tables of hd xnor2_1 were played back, before the stage
landed. A reviewer given the specification, the plan and the stage as built
then tried to break it. Row 39 is its fault, and rows 40 to 43 are cases where
the stage held. Its probes ran in a scratch folder on hd and hdll xnor2_1,
inv_8, mux2i_1, nand3b_4, o2bb2ai_1 and einvp_1, and set the loads of mux2i_1
from the kit Liberty's S capacitance, because no mux2i_1 side model had been
built there.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - With three loads, linear interpolation in load misses near the start
       of the width axis, where the height at the largest load approaches the
       supply. hd xnor2_1 A to Y with B high and A low, at 0.140 ns and
       12.9 fF (0.7 of the upper load interval): the table read 1.522 V and a
       fresh bisection 1.346 V (+13.1%). At 0.1377 ns the heights over the
       load interval 7.6 to 15.1 fF ran 1.120, 1.293, 1.376, 1.516 and
       1.781 V, a curve no chord follows.
     - high
     - The load axis starts at fanout 1, 2 and 4 and gains a midpoint
       wherever linear interpolation misses a fresh bisection by more than
       2.5%, as the width axis does. After that every playback point of the
       hd noise CI sample lay within 2.5%.
     - The playback points at 0.3 of the first width interval and 0.7 of
       the last load interval (``bin/mazarc playback``).
   * - 39
     - The largest time step of a tenth of the width, at least 5 ps, moves
       heights by far more than the 1 mV the bisection resolves. On hd
       mux2i_1 S to Y with A0 high and A1 low, A low, at 0.3298 ns and
       18.61 fF, the output's extreme sits near half the supply and moves by
       about 0.1 mV for each mV of height, and the step of 33 ps finds
       1.742 V where 1 ps and 0.5 ps find 1.607 V (+8.4%). The width axis
       started too early there too: at 0.1205 ns the table held 1.791 V where
       the full supply did not flip at 1 ps. On the CI sample the same step
       put hdll xnor2_1 A to Y with B high 3.8% and hd xnor2_1 3.4% above the
       converged height. The playback bisected with the same step, so it could
       not see any of this.
     - high
     - The step is a hundredth of the width between 1 ps and 10 ps, which at
       those points lay within 0.5% of a 1 ps step (mux2i_1 1.6146 V against
       1.6067 V, hd inv_8 at 41.6 ps 1.6207 V against 1.6207 V), and the
       playback bisects with half of it.
     - tests/immunity.test (immunity-sim-3 compares the two steps at the
       mux2i_1 point), and the playback.
   * - 40
     - Output extreme after the glitch on arcs through an inner stage (hd
       nand3b_4 A_N, mux2i_1 S, o2bb2ai_1 A1_N and einvp_1 A at fanout 4):
       the extreme came 0 to 43 ps after the end of the glitch, and every
       output was back within 6.5 mV of its rest when the 1 ns window ended.
       hdll einvp_1 A to Z and hdll o2bb2ai_1 at the largest load ended
       within 0.2 mV of rest.
     - none
     - Stands. A transient that has not turned back is refused.
     - tests/immunity.test (immunity-result-3).
   * - 41
     - Heights were monotone in width and load wherever the reviewer looked,
       except on the 5 ns row of hd xnor2_1 B to Y with A high, where
       neighbours differ by 0.3 mV, inside the 2 mV that a bracket from
       neighbours is widened by. No bracket had to be widened on the CI
       sample.
     - none
     - Stands.
     - The report's count of widened brackets.
   * - 42
     - Interpolation at 165 points inside the first two width intervals of
       hd xnor2_1 and 600 points of the refined mux2i_1 S tables, at 0.15 to
       0.85 of each interval, missed by at most 2.48% and 2.40%, so the three
       playback points per table left no region above 5% unseen there.
     - none
     - Stands.
     - The playback.
   * - 43
     - The meaning of the groups and of the width. The reviewer read
       noise_immunity_low as a glitch up from the ground rail and
       noise_immunity_high as one down from the supply, with the height as
       the size of the bump, as built. The width runs from the middle of the
       rising edge to the middle of the falling one, t2 - t0, in the height
       and the width searches alike.
     - none
     - Stands.
     - tests/immunity.test (immunity-times-1, immunity-deck-2).
   * - 44
     - Liberty readers interpolate linearly in width, the tables were
       refined in 1/width: hd inv_8 A to Y, tt, A low, 63.26 ps, 55.67 fF,
       9.45% above a fresh bisection.
     - high
     - Width midpoints judged in both reads.
     - Liberty read in playback.
   * - 45
     - Supply p 0.728 against 0.662 simulated, hdll xnor2_1 B to Y when A,
       ff, 0.537 V, sigma 0.315 V, sigma_p 0.4333 V.
     - high
     - Flipped outputs read at the far rail.
     - Supply points to 0.92 Vdd.
   * - 46
     - Supply p 0.9053 against 0.8393 simulated, hd xnor2_1 B to Y when !A,
       tt, 0.3167 V, sigma 0.0667 V, sigma_p 0.1667 V.
     - high
     - Outputs under a fallen VPWR taken from a DC run.
     - Supply set at 0.3167 V.
