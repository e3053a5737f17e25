Design review
=============

The plan was reviewed before any design work against concrete cases on the
kit's own netlists at tt, from three sides: ordinary operation, limits with
errors and mode changes, and the budgets. Every fault kept here comes with the
case that shows it. The plan was changed for each one, and the last column names
the test or run that covers the change.

This landing builds the netlist reader, function derivation and arc
enumeration (proved on inv_8 against the shipped Liberty), the deck cache and
runner, NLDM timing, capacitance, leakage and internal power of inv_8, the
Liberty writer, the check at unseen points, and ``signoff run`` on
signoff/hd.toml and signoff/hdll.toml in CI. Coverage that
belongs to a later part is marked "not built yet", and that part stands on the
pending list until it is built.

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
     - The hdll inv_8 netlist normalised without sa, sb and sd has a rise
       delay of 76.0 ps against 68.1 ps (+11.7%), a rise slew 14% high, and
       an inverter Vm of 777 mV against 827 mV. Every hdll table would miss
       the 5% bound of signoff.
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
     - A unit test of src/arcs.tcl on a hand-built einvp graph expects one
       sensitising state (TE high) for A to Z. Not built yet: einvp_1 itself
       is not characterised.
   * - 3
     - Vm read as the point where Vout equals Vin fails on a positive arc.
       hd xnor2_1 A to Y with B high crosses at 20 nV, 798 mV and 1.8 V, so
       Vm reads 0, p is capped at 0.75, and a bisection over 0 to Vdd walks
       to a rail.
     - high
     - Vm is the crossing that lies between VIL and VIH, and the playback
       bisection is bracketed by them.
     - Not built yet: the test on that arc (798 mV at 1.8 V and about 105 mV
       at 0.3 V, from the sweep and from the bisection) comes with the noise
       stage.
   * - 4
     - With sigma_a placed in both terms of the thermal formula, inv_8 at
       1.8 V, sigma 0.3 V and sigma_p 0.6 V gives p = 0.908, while Eq. (26)
       gives 0.964. A low output sees no supply noise. The p gate would fail
       on a correct build, and the linear-sum fault could not be caught.
     - high
     - Eq. (26), with sigma_a on the high-output terms and V_mp from a DC
       run, and a supply p table with a sigma_p axis.
     - Not built yet: the p check on supply points where sigma_p exceeds
       sigma, and the linear-sum fault entry (0.797 against 0.938 at Vdd
       1.0 V, sigma 0.2 V, sigma_p 0.4 V).
   * - 5
     - trnoise ignores rndseed in ngspice 45. One deck gave v(a) of 0.046,
       0.001 and -0.007 on three runs, so the p check and its cache entries
       would change with no change to the code.
     - high
     - Gated runs use trrandom type 2 with TS equal to NT, which holds each
       value and repeats under the seed. One trnoise run per coupling is kept
       as an ungated cross-check, and the README says so.
     - Not built yet: a test that two runs of one p deck give identical
       sample counts.
   * - 6
     - Input coupling at 0.5 V with NT of 20 delays (91 us) does not settle.
       An input within 84 mV of Vm leaves the output short of its level at
       the end of the hold, which moves simulated p by 0.04 to 0.09.
     - high
     - NT is taken from the crossing time after a 10 mV overdrive step, the
       time step is NT/100, the input toggles at every instant, and the
       report states the validated Vdd range.
     - Not built yet: the p check with input coupling at 0.5 V and the
       settled NT, and the reported validated range.
   * - 7
     - With A and TE low, einvp_1 Z rests at 1.345 V. The enable arc never
       crosses 50%, and a Vm on TE would be set by leakage.
     - high
     - Three-state arcs get no DC, p or noise-immunity figures, and every
       enable deck starts the output at the opposite rail.
     - Not built yet: signoff arcs on the enable arc of einvp_1, and a unit
       test that no noise figure is written for TE.
   * - 8
     - On inv_8 at 20 ps with 1.035 pF, a full 1.8 V glitch leaves Y at
       1.765 V, yet a 12-step bisection reports 1.7996 V. On xnor2_1, linear
       interpolation in width misses by 5.7% at 156.6 ps.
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
       eight arc states.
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
     - Not built yet: the DC runs for V_mp and the p check on positive arcs.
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
     - Not built yet: the side model, its p tables and the p check.
