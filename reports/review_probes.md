# Review probes

Every probe deck is run from the repository root by tests/review_probe.tcl, which fills the deck's model library from $PDK_ROOT and its subcircuit folder, writes the filled deck to a temporary folder and runs ngspice 45 on one thread there. Cells are simulated at tt and 25 C from the kit's subcircuits in tests/fixtures/review/, and no waveform is kept. The figures below were made when the decks still named the model library by its path on this machine; since then only that line of each deck has changed, and tests/review_probe.tcl float_einvp_1 was run again and gives the same 1.345 V. The time step probe of the three-state decks and the end-fraction probe of the turn-off deck, the last two below, are Tcl scripts that run the product's own decks, and both were run on 2026-12-20.

## V_mp of hd nand3b_4 and inv_8

| cell, arc | input held | Y at VPWR 1.0 V | VPWR where Y crosses VPWR/2 | VPWR where Y crosses 0.5 V | Y at VPWR 3.0 V |
|---|---|---|---|---|---|
| hd nand3b_4, A_N to Y (B, C at 1.0 V) | A_N at 1.0 V | high, 1.000 V | none up to 3.0 V (Y/VPWR least 0.978, at 2.417 V) | none | 2.961 V |
| hd nand3b_4, A_N to Y (B, C at 1.0 V) | A_N at 0 | low, 39 nV | 2.032 V | 1.993 V | 2.959 V |
| hd inv_8, A to Y | A at 1.0 V | low, 4 nV | 2.340 V | 2.229 V | 2.702 V |
| hd inv_8, A to Y | A at 0 | high, 1.000 V | none (Y equals VPWR) | none | 3.000 V |

The figures were made from the repository root by

    tclsh tests/review_probe.tcl vmp_nand3b_4
    tclsh tests/review_probe.tcl vmp_inv_8

with ngspice 45 at tt and 25 C. Each deck holds two copies of the kit's subcircuit (tests/fixtures/review/), one per input level, on a shared VPWR and VPB that is swept from 1.0 V to 3.0 V in 1 mV steps, with VGND and VNB at 0. A crossing that does not occur shows in the log as a failed `half_vpwr_*` or `half_vdd_*` measure. Each run takes about 7 s on one core.

The plan raises VPWR with the related input at Vdd. That finds the low-output flip of inv_8, but on nand3b_4 it holds Y high and finds no flip, and the low output of this positive arc flips at 2.032 V only with A_N at 0, so the second-review case on V_mp holds. The reference work places the flip at Vout = Vdd/2 of the nominal supply (Characterizing the Behavior of a Probabilistic CMOS Switch Through Analytical Models and Its Verification Through Simulations, Section 5.2.1), which is the 0.5 V column, and the choice against VPWR/2 moves the flip by 39 mV on nand3b_4 and by 111 mV on inv_8, so the rule must name its threshold.

## Stress parameters of hdll inv_8

| quantity | with sa, sb, sd | without | change |
|---|---|---|---|
| cell_rise | 72.7 ps | 80.1 ps | +10.1% |
| rise_transition | 40.2 ps | 41.4 ps | +3.0% |
| cell_fall | 43.5 ps | 39.7 ps | -8.8% |
| fall_transition | 28.5 ps | 28.3 ps | -0.8% |
| Vm (Y = A at 1.8 V) | 826 mV | 776 mV | -50 mV |

    tclsh tests/review_probe.tcl stress_hdll_inv_8

The fixture is the normalised netlist that `::mazarc::netlist::write_normalised` makes from the kit's CDL lines, and the deck adds a copy without sa, sb and sd. Both copies share one input, a 100 ps slew (a rail-to-rail ramp of 166.7 ps) with 20 fF on each output and a 0.05 ps step. Vm comes from a DC sweep of A in 0.1 mV steps. The run takes about 10 s. The plan review gave 76.0 ps against 68.1 ps (+11.7%) and a rise slew 14% high at a point it did not record, and Vm of 777 mV against 827 mV. The Vm agrees within 1 mV, and the delay change at this point is smaller.

## Vm of hd xnor2_1 with B high

| VPWR | Y at A = 0 | crossings of Y = A | Y at A = VPWR |
|---|---|---|---|
| 1.8 V | 19 nV | 20 nV, 798 mV, 1.800 V | 1.800 V |
| 0.3 V | 1.39 mV | 1.39 mV, 105 mV, 297 mV | 297 mV |

    tclsh tests/review_probe.tcl vm_xnor2_1

B is tied to VPWR and A is swept in 0.1 mV steps at 1.8 V and 0.01 mV steps at 0.3 V. The failed `cross_4` and `low_cross_4` measures show that there is no fourth crossing. The run takes about 14 s. The figures agree with the plan review (20 nV, 798 mV and 1.8 V, and about 105 mV at 0.3 V).

## Seed of trnoise and trrandom

| run | trnoise at 10.5 ns | trrandom type 2 at 10.5 ns |
|---|---|---|
| 1 | 0.067 V | 0.041 V |
| 2 | -0.054 V | 0.041 V |
| 3 | 0.014 V | 0.041 V |

    for run in 1 2 3; do tclsh tests/review_probe.tcl noise_seed; done

Both sources have a 50 mV standard deviation and 1 ns samples under `.options rndseed=7`. The trnoise values change on every run, so a rerun gives other figures, while the trrandom value repeats. This agrees with the plan review, whose deck gave 0.046, 0.001 and -0.007.

## Floating output of hd einvp_1

With A and TE tied to VGND and Z unloaded, the DC operating point at 1.8 V puts Z at 1.345 V, as in the plan review.

    tclsh tests/review_probe.tcl float_einvp_1

## Glitch on hd inv_8

A full 1.8 V glitch on A (edges of 10 ps, 20 ps wide at half height) with 1.035 pF on Y takes Y down to 1.765 V at 130.7 ps, and Y is back at 1.799 V at 2 ns. The step is 0.05 ps and the run takes about 16 s. The figure agrees with the plan review.

    tclsh tests/review_probe.tcl glitch_inv_8

## Time step on hd inv_8

| slew | load | expected transition | tool step | tool miss | slower-edge step | slower-edge miss |
|---|---|---|---|---|---|---|
| 5 ps | 0.5 fF | 20.2 ps | 1 ps | 0.08 ps | 2.0 ps | 0.34 ps |
| 5 ps | 1 pF | 1.323 ns | 1 ps | 0.02 ps | 132 ps | 4.0 ps |
| 100 ps | 50 fF | 84.8 ps | 8.5 ps | 0.75 ps | 16.7 ps | 1.7 ps |
| 1.5 ns | 0.5 fF | 20.2 ps | 2.0 ps | 0.01 ps | 250 ps | 191 ps |
| 1.5 ns | 1 pF | 1.323 ns | 132 ps | 6.3 ps | 250 ps | 18.4 ps |

    tclsh tests/review_probe.tcl step_inv_8

The deck repeats the delay template and the tool's rules. The expected transition is found as the load search finds it, from 50 fF and 500 fF at a 100 ps slew, which gives an intercept of 19.6 ps and a slope of 1.304 ns/pF. The tool step is max(1 ps, min(ramp, expected transition)/10), and the slower-edge step takes the larger of the two instead. A miss is the largest difference of cell_rise, cell_fall, rise_transition and fall_transition from a run with a 0.05 ps step over the same window. The largest tool misses are fall_transition at 1.5 ns and 1 pF (734.2 ps against 727.9 ps) and at 100 ps and 50 fF (42.9 ps against 42.1 ps, 1.8%). The largest slower-edge miss is rise_transition at 1.5 ns and 0.5 fF (303.9 ps against 112.8 ps). The run takes about 95 s. A study of the first slice, whose deck was not kept, gave 0.2 ps for the tool step and 33 ps for the slower-edge step at 16 points, which these figures do not reproduce.

## Figures not rerun

In the first review of the Design review, case 6 needs the transient-noise method, which is not built. The 12-step bisection (1.7996 V) and the xnor2_1 interpolation miss (5.7% at 156.6 ps) of case 8 and the 0.73 s a transient point of case 10 come from the plan review and were not rerun.

No simulation was run for the second-review case on the p grid, because the side model and p tables are not built. The Vdd axis of the p tables starts at 0.3 V in 0.1 V steps, so its last point at or below 1.95 V is 0.3 V + 16 x 0.1 V = 1.9 V, and a lookup at the own supply of ff_100C_1v95 falls outside the grid.

## Time step of the three-state decks, hd einvp_1

The disable fall and the enable rise with A low, each point simulated by the product's three-state deck with the step bound lifted (the step a tenth of the ramp or of the expected transition, which for a disable edge is the pull's time constant), and with the step at most 5 ps and at most 1 ps. Without the bound the disable delays lie up to 5.8 ps from those with a 1 ps step and jump from point to point, and the enable delay at 1.395 ns and 71.4 fF lies 28.1 ps away; with 5 ps every point agrees with 1 ps within 0.1 ps. The product's bound is 5 ps. The disable points here are of the pull bench, which since gives only the internal power of the disable edges, and the disable delays come from the turn-off deck of the next section.

    tclsh tests/cases/review/step_three_state.tcl

| state | slew (ns) | load (pF) | no bound (ns) | 5 ps (ns) | 1 ps (ns) |
|---|---|---|---|---|---|
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.3865 | 0.0005 | 0.2081 | 0.2042 | 0.2042 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.3865 | 0.000629 | 0.2087 | 0.2058 | 0.2058 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.3865 | 0.000758 | 0.2027 | 0.2074 | 0.2074 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.3865 | 0.000887 | 0.2038 | 0.2089 | 0.2089 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.479 | 0.0005 | 0.2239 | 0.2227 | 0.2227 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.479 | 0.000629 | 0.2186 | 0.2244 | 0.2244 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.479 | 0.000758 | 0.2233 | 0.2259 | 0.2259 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.479 | 0.000887 | 0.2305 | 0.2275 | 0.2275 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.5716 | 0.0005 | 0.2352 | 0.2401 | 0.2401 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.5716 | 0.000629 | 0.2403 | 0.2417 | 0.2417 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.5716 | 0.000758 | 0.2476 | 0.2433 | 0.2433 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.5716 | 0.000887 | 0.2445 | 0.2449 | 0.2449 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.6641 | 0.0005 | 0.2546 | 0.2566 | 0.2565 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.6641 | 0.000629 | 0.2626 | 0.2582 | 0.2582 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.6641 | 0.000758 | 0.2570 | 0.2598 | 0.2598 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A | 0.6641 | 0.000887 | 0.2576 | 0.2613 | 0.2613 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A | 1.291 | 0.0714 | 1.1208 | 1.1428 | 1.1428 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A | 1.5 | 0.0714 | 1.1250 | 1.1335 | 1.1335 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A | 1.395 | 0.0714 | 1.1664 | 1.1383 | 1.1383 |
| hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A | 1.395 | 0.03515 | 0.5901 | 0.5899 | 0.5899 |

## End fraction, time step and held level of the turn-off deck, einvp_1

Each point is simulated by the product's turn-off deck (decks/disable.sp): Z is held at 0.9 V behind a 0 V probe, TE falls as a straight ramp, and the delay runs from TE at 0.9 V to the probe current having fallen to the given fraction of its value before the edge. The fourth delay column repeats the 10% run with the step at most 1 ps instead of 5 ps, and the last holds Z 10% of vdd from its driven rail (0.18 V for the low output, 1.62 V for the high one) instead of at 0.9 V. The released low output (A high, cell_rise) moves by tens of picoseconds with the fraction and with the held level at large slews, and at a fifth its delay is negative from 0.28 ns on. The 5 ps and 1 ps steps agree within 0.1 ps at every point. The product holds Z at 50% and ends at a tenth.

    tclsh tests/cases/review/disable_fraction.tcl

| library | state | edge | slew (ns) | 5% (ps) | 10% (ps) | 20% (ps) | 10%, 1 ps step (ps) | 10%, held 10% of vdd from the rail (ps) |
|---|---|---|---|---|---|---|---|---|
| hd | A | cell_rise | 0.01 | 14.2 | 10.8 | 6.9 | 10.8 | 9.8 |
| hd | A | cell_rise | 0.2823 | 33.4 | 12.8 | -14.0 | 12.8 | 24.5 |
| hd | A | cell_rise | 1.5 | 136.5 | 37.8 | -98.1 | 37.8 | 103.3 |
| hd | !A | cell_fall | 0.01 | 86.8 | 69.5 | 56.6 | 69.5 | 64.5 |
| hd | !A | cell_fall | 0.2823 | 190.6 | 169.7 | 150.0 | 169.6 | 173.7 |
| hd | !A | cell_fall | 1.5 | 422.1 | 389.9 | 365.0 | 389.8 | 414.5 |
| hdll | A | cell_rise | 0.01 | 15.1 | 11.4 | 7.2 | 11.3 | 10.0 |
| hdll | A | cell_rise | 0.2823 | 26.1 | 5.3 | -21.3 | 5.2 | 15.9 |
| hdll | A | cell_rise | 1.5 | 92.9 | -4.8 | -137.9 | -4.8 | 57.0 |
| hdll | !A | cell_fall | 0.01 | 94.5 | 76.0 | 62.1 | 76.1 | 71.0 |
| hdll | !A | cell_fall | 0.2823 | 200.5 | 179.4 | 159.2 | 179.3 | 182.1 |
| hdll | !A | cell_fall | 1.5 | 428.2 | 391.9 | 364.4 | 391.9 | 426.5 |

## Time step and trtol of the p deck, hd xnor2_1

The probe builds the p deck of hd xnor2_1 at 0.837 V with the points of the CI sample set, two copies of each coupling on all four arc states (24 copies and 4 noiseless references), and runs 100 instants of it three times from one seed: as the check runs it, with the time step bounded by a fifth of the hold and ngspice's truncation-error factor trtol at 100, with the same bound at ngspice's default trtol of 7, and with the step bounded by a hundredth of the hold at the default trtol. The first two are compared reading by reading with the third. A reading on the other side of Vm is one whose input noise left the output near Vm at the end of the hold. The run on 2026-12-20 gave a hold of 115.9 us.

    tclsh tests/cases/review/p_step.tcl

| run | step bound | trtol | readings on the other side of Vm | readings moved by more than 10 mV |
|---|---|---|---|---|
| check | hold/5 | 100 | 1 of 2800 | 153 of 2800 |
| default tolerance | hold/5 | 7 | 6 of 2800 | 31 of 2800 |

## Supply p against a DC integration

| corner | library | Vdd | judged points | misses over 0.03 | worst error (table - DC) | at |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 0.3 to 0.35 V | 7646 | 0 | +0.0134 | hd mux2i_1 S to Y when A0&!A1 at 0.3 V, sigma 0.175 V, sigma_p 0 V |
| tt_025C_1v80 | hd | 0.4 to 0.45 V | 10055 | 0 | +0.0123 | hd xnor2_1 B to Y when A at 0.4 V, sigma 0.4 V, sigma_p 0.5 V |
| tt_025C_1v80 | hd | 0.5 to 0.6 V | 16658 | 0 | +0.0128 | hd xnor2_1 B to Y when A at 0.5 V, sigma 0.45 V, sigma_p 0.7 V |
| tt_025C_1v80 | hd | 0.65 to 1.0 V | 42291 | 0 | +0.0135 | hd o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 0.95 V, sigma 0.8 V, sigma_p 0.8 V |
| tt_025C_1v80 | hd | above 1.0 V | 68355 | 0 | +0.0126 | hd o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 1.05 V, sigma 0.8 V, sigma_p 0.8 V |
| tt_025C_1v80 | hdll | 0.3 to 0.35 V | 7562 | 0 | +0.0165 | hdll xnor2_1 B to Y when A at 0.3 V, sigma 0.25 V, sigma_p 0.3 V |
| tt_025C_1v80 | hdll | 0.4 to 0.45 V | 10028 | 0 | +0.0145 | hdll xnor2_1 B to Y when A at 0.45 V, sigma 0.45 V, sigma_p 0.5 V |
| tt_025C_1v80 | hdll | 0.5 to 0.6 V | 16763 | 0 | +0.0146 | hdll xnor2_1 B to Y when A at 0.5 V, sigma 0.45 V, sigma_p 0.6 V |
| tt_025C_1v80 | hdll | 0.65 to 1.0 V | 43557 | 0 | +0.0147 | hdll xnor2_1 B to Y when A at 0.9 V, sigma 0.8 V, sigma_p 0.8 V |
| tt_025C_1v80 | hdll | above 1.0 V | 70310 | 0 | +0.0139 | hdll o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 1.05 V, sigma 0.8 V, sigma_p 0.8 V |
| ff_100C_1v95 | hd | 0.3 to 0.35 V | 5993 | 0 | +0.0244 | hd xnor2_1 B to Y when A at 0.3 V, sigma 0.25 V, sigma_p 0.3 V |
| ff_100C_1v95 | hd | 0.4 to 0.45 V | 8074 | 0 | +0.0215 | hd xnor2_1 B to Y when A at 0.4 V, sigma 0.3 V, sigma_p 0.5 V |
| ff_100C_1v95 | hd | 0.5 to 0.6 V | 13675 | 0 | +0.0206 | hd xnor2_1 B to Y when A at 0.6 V, sigma 0.55 V, sigma_p 0.7 V |
| ff_100C_1v95 | hd | 0.65 to 1.0 V | 35086 | 0 | +0.0229 | hd o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 0.85 V, sigma 0.55 V, sigma_p 0.8 V |
| ff_100C_1v95 | hd | above 1.0 V | 56557 | 0 | +0.0197 | hd o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 1.05 V, sigma 0.8 V, sigma_p 0.8 V |
| ff_100C_1v95 | hdll | 0.3 to 0.35 V | 7338 | 0 | +0.0276 | hdll xnor2_1 A to Y when B at 0.3 V, sigma 0.2 V, sigma_p 0.25 V |
| ff_100C_1v95 | hdll | 0.4 to 0.45 V | 10437 | 0 | +0.0230 | hdll xnor2_1 A to Y when B at 0.4 V, sigma 0.3 V, sigma_p 0.4 V |
| ff_100C_1v95 | hdll | 0.5 to 0.6 V | 18162 | 0 | +0.0211 | hdll xnor2_1 A to Y when B at 0.5 V, sigma 0.4 V, sigma_p 0.6 V |
| ff_100C_1v95 | hdll | 0.65 to 1.0 V | 46141 | 0 | +0.0219 | hdll xnor2_1 B to Y when A at 0.8 V, sigma 0.75 V, sigma_p 0.8 V |
| ff_100C_1v95 | hdll | above 1.0 V | 73830 | 0 | +0.0186 | hdll o2bb2ai_1 A1_N to Y when A2_N&B1&B2 at 1.05 V, sigma 0.8 V, sigma_p 0.8 V |

    tclsh tests/cases/review/supply_dc.tcl BUILD tt_025C_1v80
    tclsh tests/cases/review/supply_dc.tcl BUILD ff_100C_1v95

BUILD was a clone of the working tree of 2026-12-22 with the fall terms, after `bin/mazarc noise` at tt and ff. The probe compares the p_supply table of every combinational arc state at its grid points with p integrated over the supply noise from DC sweeps of VPWR and the n-well (-2.5 V to Vdd + 3 V in 10 mV steps), and a point is judged where either p lies between 0.6 and 0.95. It is a DC check only, and p under transient noise is checked by bin/mazarc pnoise. No judged point misses, 293225 at tt and 275293 at ff, with hd mux2i_1 printed as absent at ff because signoff/pending leaves its side model out there. The tt run took 280 s and the ff run 444 s on one core, beside the p checks of both corners.
