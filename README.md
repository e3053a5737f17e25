# Mazarc

```
make
make test
```

`make` runs the main job and `make test` passes the tests. Both start with `bin/setup`, which installs whichever of Debian's tcllib, tcllib-critcl and gnuplot-nox is missing when run as root, and otherwise stops at once with the `sudo apt-get install` command to run. It then fails, naming the tool, if tclsh, ngspice, sta, yosys, signoff or gnuplot is not on PATH, because those come with the machine and are not installed by the project.

Mazarc reads a standard cell's transistor netlist and nothing else. It derives the cell's logic function, its timing arcs and the side-input states that sensitise them, characterises the arcs with ngspice, and writes Liberty that OpenSTA and Yosys read. Yosys maps a small design on each written library, and OpenSTA times its paths, which ngspice confirms on the transistors of the same cells. Its second purpose, the noise tolerance of every arc by the probabilistic-inverter analysis of the reference work (Characterizing the Behavior of a Probabilistic CMOS Switch Through Analytical Models and Its Verification Through Simulations, Sections 5 and 6), is built at DC for all twelve cells: Vm, noise margins, V_mp, thermal p, supply p by Eq. (26) of the reference work with the terms of a flipped output taken from the transistors, and switching energy over the supply and the noise RMS of every combinational arc state, written to side models and played back against the transistors. p is checked against seeded transient-noise runs in ngspice for every coupling. Noise immunity, the height of the smallest glitch on the related pin that flips the output against its width and the output load, is built for every combinational arc state, written to the side models and the Liberty, and played back against fresh bisections. The working set is o2bb2ai_1, mux2i_1, xnor2_1, nand3b_4, einvp_1 and inv_8 in sky130_fd_sc_hd and sky130_fd_sc_hdll.

## Commands

| command | what it does |
|---|---|
| `make` | at each of the three corners tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in turn: characterises the six cells of both libraries for timing and checks it at unseen points, maps yosys/compare_select.v on both libraries and times its paths, and solves every arc state at DC; at tt and ff (NOISE_CORNERS) also characterises noise and noise immunity, plays the side models and the noise immunity tables back, the tables both as the side model reads them and linearly as a Liberty reader does, and checks p against transient noise on the twelve cells at 0.3167 V, 0.537 V and 0.837 V, less the side models that signoff/pending leaves out; then writes the twin and arc-difference reports, runs `signoff run` on the full libraries (signoff/hd_full.toml and signoff/hdll_full.toml, three [[corner]] entries each, those left out of sign-off without a lib), writes reports/corners.md (`bin/mazarc corners`), and copies the CI sample's Liberty of each corner to liberty/, the side models of inv_8 and xnor2_1 of tt and ff to sidemodel/, less those that signoff/pending leaves out (hd and hdll xnor2_1 at ff), and the reports to reports/ |
| `make test` | runs the unit tests, characterises the CI samples afresh (inv_8, xnor2_1, nand3b_4 and einvp_1 for timing, inv_8 and xnor2_1 for noise and noise immunity, both libraries), checks the timing at unseen points, maps yosys/parity_gray.v on both CI sample libraries and times its paths, plays the side models and the noise immunity tables back, the tables both as the side model reads them and linearly as a Liberty reader does, checks p against transient noise on the noise CI sample at 0.3167 V and 0.837 V, solves every arc state of the twelve cells at DC, runs `signoff run` on signoff/hd.toml and signoff/hdll.toml, which judge the fresh tt sample beside the committed hd ff sample that `make` wrote (CI does not characterise ss and ff, so that its budget holds; ss and hdll ff are left out of sign-off), and prints signoff/pending |

| file | written by | committed |
|---|---|---|
| build/liberty/mazarc_LIB__CORNER.lib | `bin/mazarc characterise`, every cell it was given, and again by `bin/mazarc immunity` with the noise immunity tables of the cells it was given | no |
| build/sample/mazarc_LIB__CORNER.lib | `bin/mazarc sample`, the CI sample cells from the saved cell models, with the noise immunity tables of inv_8 and xnor2_1 | as liberty/, by `make` |
| build/sidemodel/CELL__CORNER.lib | `bin/mazarc noise`, and `bin/mazarc immunity` adds the noise immunity tables | inv_8 and xnor2_1 as sidemodel/, by `make` |
| build/immunity/CORNER.tcl | `bin/mazarc immunity`: the tables and the cost of the stage, for the report | no |
| build/paths/LIB/CORNER/ | `bin/mazarc paths`: the mapped netlist, its SPEF, the SDF of each timed path, and the Yosys and OpenSTA scripts and logs | no |
| build/reports/*.md | `bin/mazarc characterise`, `offgrid`, `paths`, `vm`, `playback`, `pnoise`, `sensitise`, each named by its corner, and `corners` (corners.md) | as reports/, by `make` |
| build/reports/pnoise_histogram_CORNER.png | `bin/mazarc pnoise`, by gnuplot | no |

`.ci/run` installs make if it is missing, runs `bin/setup`, prints the versions of ngspice, OpenSTA and Yosys, and calls `make test` with an empty HOME. Every stage prints its wall time.

## Tools

| tool | use |
|---|---|
| tclsh 8.6, tcllib 2.0 and tcllib-critcl | the tool itself (tcllib-critcl makes SHA-256 of the deck cache fast) |
| ngspice 45 | every simulation, in batch mode, one thread a run |
| gnuplot (Debian's gnuplot-nox) | draws the error histograms of the p check |
| OpenSTA 3.1 | reads every Liberty written, inside `signoff`, and the noise immunity groups in it with no warning (tests/immunity.test), though it does not use them; times the paths of the mapped design, reads its SPEF, writes and reads back an SDF of each path (sta/paths.tcl) |
| Yosys 0.69 | reads every Liberty written, inside `signoff`; maps a small design on each written library with `abc -liberty` and proves the mapped netlist equal to the RTL (yosys/map.ys, yosys/equiv.ys) |
| signoff | the project's sign-off of each written Liberty |
| sky130 PDK under `$PDK_ROOT` (default /opt/pdk) | netlists, device models, LEF and the shipped Liberty headers; the decks load the corner sections of its combined model library, rewritten under build/models with models_fet.spice cut to the five FETs that the netlist reader accepts (doc/manual.rst, Decks and runner) |

The noise sources of the p check are ngspice trrandom sources of type 2, each holding its Gaussian value for the hold time, seeded by `.options seed=N` in the deck. In ngspice 45 a trnoise source follows no seed and gives new values on every run, and `set rndseed` inside `.control` comes after trrandom is set up, so neither could give a check that repeats. One run with trnoise sources on each coupling is reported beside the gated runs as a cross-check that gates nothing.

Sign-off is `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` on the CI sample, and `signoff run signoff/hd_full.toml` and `signoff run signoff/hdll_full.toml` on the full libraries that `make` writes, each at the three corners tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 with signoff's reference check against the kit's tables of each corner. In CI the tt sample is characterised afresh, and the ff sample judged is the committed one in liberty/, written by `bin/mazarc sample` under `make` (it names its generator), because characterising it again would not fit CI's hour. The ss samples of both libraries and the hdll ff sample are committed but left out of sign-off, each with its row in signoff/pending. Only a last line of `SIGNOFF PASS` is signed off. Every unmet figure and every part of the specification not built yet stands in signoff/pending, which CI prints. No accuracy gate may stand there. signoff itself refuses a row for a missed kit median, delay or slew, and `bin/mazarc pending` fails CI on a row under one of the project's own gates (unseen points, timed paths, Vm playback, p read-back, p against transient noise and noise-immunity playback).

## Results

The rows below describe tt_025C_1v80 as it was before the corners of 2026-12-21, each naming its run; the time step of each output edge and the deck window changed the tt tables since, and the Corners section gives the tt figures of the runs that made the committed tt reports (median error 10.56% and 14.01%, worst unseen point 0.55 and 0.44 of the bound). The figures below come from a cold run of `make` with six workers at tt_025C_1v80 over the six cells of both libraries on commit 04934ef on 2026-12-21, which shared the machine with a run of `.ci/run` on two other cores and whose reports are committed in reports/, from tests/tristate.test and tests/check_paths.test, and from a clean run of `.ci/run` on two cores on commit 75869a2 (CI sample: inv_8, xnor2_1, nand3b_4 and einvp_1 in both libraries). Commit 04934ef simulated a cell centre only where its edge midpoints predicted a miss, a rule that 75869a2 withdrew (doc/manual.rst, Timing). On the twelve cells both rules ended every arc on the same grid, and the cold characterise run of 75869a2 named below wrote the same Liberty files byte for byte. The committed timing report is that of the cold characterise run. Every deck of these runs ran in ngspice's default mode, not in the kit's mode hsa; the Corners section gives what hsa moves.

| figure | hd | hdll | bound | run |
|---|---|---|---|---|
| signoff on the full library | SIGNOFF PASS, 331 arcs items | SIGNOFF PASS, 338 arcs items | SIGNOFF PASS | `make` on 04934ef (signoff/hd_full.toml, signoff/hdll_full.toml), and again with the noise immunity tables in the Liberty in `make` on 41185c4 (the same items and medians) |
| median error against the kit's tables (signoff reference) | 9.4% | 13.7% | 25% | `make` on 04934ef |
| worst unseen point, as a share of the delay or slew | 3.1% (inv_8 cell_fall, 3.83 ps on 123.07 ps) | 2.6% (nand3b_4 C to Y rise_transition, 21.58 ps on 833.17 ps) | 5% or 2 ps | `make` on 04934ef (reports/offgrid_tt_025C_1v80.md, 2664 points) |
| einvp_1 Z capacitance, A and TE low | 1.555 fF | 1.738 fF | | `make` (build/liberty) |
| arcs left out of the written Liberty | einvp_1 TE to Z enable (a 'tool:' row) | none | | signoff/pending |
| einvp_1 three-state grids, slews by loads | enable 14 x 14, disable 8 slews (no load axis) | enable 14 x 12, disable 8 slews (no load axis) | | cold characterise of 70a5d52 (reports/timing_tt_025C_1v80.md) |
| worst unseen point of the three-state arcs | disable: cell_fall -3.32 ps on 203.65 ps (enable left out) | enable: cell_fall -5.13 ps on 258.64 ps; disable: cell_fall -4.59 ps on 215.22 ps | 5% or 2 ps | `make` (reports/offgrid_tt_025C_1v80.md) |
| einvp_1 disable delays at 10 ps, 282 ps and 1.5 ns of TE slew, against the kit's at its least load | low released (cell_rise): 10.9, 12.8, 37.8 ps (kit 12.9, 17.0, 43.9); high released (cell_fall): 69.5, 169.1, 389.9 ps (kit 95.7, 212.1, 457.1) | cell_rise: 11.5, 5.3, -4.8 ps (kit 15.0, 19.3, 40.2); cell_fall: 76.1, 178.8, 391.9 ps (kit 102.8, 198.7, 437.0) | printed, not gated | cold characterise of 70a5d52 (reports/timing_tt_025C_1v80.md) |
| einvp_1 turn-off delay at 0.5 ns against a hand reading of the same run's probe current | released high 219.739 ps, by hand 219.739 ps; released low 17.261 ps, by hand 17.261 ps | | 0.5 ps | tests/tristate.test |
| OpenSTA, einvp_1 driving inv_8 with 50 fF on Z, TE falling at 0.1 ns: slew at Z and TE to Y arrival | Z falling 0.491 ns, 0.231 ns; Z rising 1.429 ns, -0.041 ns; no max_slew violation | Z falling 0.535 ns, 0.238 ns; Z rising 1.423 ns, 0.007 ns; no max_slew violation | slew the largest of the arcs that drive Z, arrival by hand within 1 ps | tests/three_state_sta.test on the committed sample |
| einvp_1 internal energy with A low against a hand integration of the same run | enable rise at 0.5 ns and 5 fF: 7.128 fJ, by hand 7.129 fJ; disable fall at 1.5 ns and 5 fF: 4.107 fJ, by hand 4.107 fJ (51.594 fJ with the pull's charge left in) | | 2% | tests/tristate.test |
| Vm of inv_8 A to Y at 1.8 V and 0.6 V | 797.2 mV, 262.9 mV | 826.1 mV, 304.9 mV | | `make` (reports/noise_inv_8_tt_025C_1v80.md) |
| worst Vm playback error over the 27 combinational arc states | 0.16 mV (mux2i_1 S to Y) | 0.22 mV (mux2i_1 S to Y) | 15 mV | `make` (`bin/mazarc vm`, 216 points) |
| V_mp of inv_8 A to Y at 1.0 V, low output (the high output never flips) | 1.221 V | 1.179 V | | `make` (reports/noise_inv_8_tt_025C_1v80.md) |
| worst p read-back error over 864 points a library (both p tables, 27 arc states) | 0.0040 (nand3b_4 B to Y, p_thermal) | 0.0046 (mux2i_1 S to Y, p_thermal) | 0.03 | `make` (`bin/mazarc vm`) |
| p table grids after refinement (Vdd by sigma, and by sigma_p), and the worst cell centre against the formula | thermal 34 x 17, -0.0044 (o2bb2ai_1); supply up to 35 x 20 x 13, -0.0043 (xnor2_1) | thermal 34 x 17, -0.0047 (einvp_1); supply up to 35 x 21 x 14, +0.0047 (xnor2_1) | 0.005 | `bin/mazarc noise` on the twelve cells on 2026-12-22 with the fall terms (reports/noise_CELL_CORNER.md) |
| worst p error against transient noise, input, output and supply coupling (81, 81 and 216 judged points, 217 in hdll with the fault's point) | +0.0181 (o2bb2ai_1 A2_N at 0.837 V), +0.0138 (mux2i_1 A1 at 0.3167 V), +0.0185 (o2bb2ai_1 A2_N at 0.3167 V, sigma_p 0.2333 V) | -0.0181 (mux2i_1 A0 at 0.537 V), -0.0152 (mux2i_1 A1 at 0.837 V), +0.0242 (o2bb2ai_1 A1_N at 0.3167 V, sigma_p 0.2667 V) | 0.03 | `bin/mazarc pnoise` on the twelve cells on 2026-12-22, side models with the fall terms (reports/pnoise_tt_025C_1v80.md) |
| supply p tables against a DC integration over the transistors, every judged grid point | 0 of 145005 miss 0.03, worst +0.0135 (o2bb2ai_1 A1_N to Y at 0.95 V) | 0 of 148220 miss, worst +0.0165 (xnor2_1 B to Y when A at 0.3 V) | 0.03, not gated | tests/cases/review/supply_dc.tcl on the side models of 2026-12-22 with the fall terms (reports/review_probes.md) |
| supplies at which input coupling is validated | 0.3167 V, 0.537 V and 0.837 V | 0.3167 V, 0.537 V and 0.837 V | | `bin/mazarc pnoise` on the twelve cells |
| E against 4 C sigma^2 [erfinv(2p - 1)]^2 at the simulated p, mean size of the gap over the output points at 0.837 V (54 points), beside the reference work's 7% | 16.2% with leakage, 13.2% without, over both libraries | | printed, not gated | `bin/mazarc pnoise` on the twelve cells on 2026-12-22 |
| the linear_sigma_sum fault's point (hdll inv_8, 0.837 V, sigma 0.283 V, sigma_p 0.274 V) | | table 0.8922 against 0.8950 simulated; with the fault 0.8520, a miss of 0.043 | 0.03 | the fault's own deck (tests/cases/pnoise_fault_points.tcl), run on 2026-12-22 on the side model with the fall terms, without and with the patch applied |
| noise immunity tables, 27 combinational arc states at both input levels | 54 tables, widths from 34.1 ps (inv_8, A low) to 297.5 ps (mux2i_1 S to Y when !A0&A1, S high) up to 5 ns on 7 to 11 points, loads from fanout 1 to 4 of the related pin on 3 to 7 points | 54 tables, from 39.2 ps (inv_8) to 314.2 ps (the same mux2i_1 state), 7 to 11 widths, 3 to 6 loads | | `bin/mazarc immunity` on 91a2080 |
| worst noise immunity playback error, side model read in 1/width, 162 points a library | +2.48% (nand3b_4 B to Y when !A_N&C, B low, 0.09107 ns and 29.72 fF) | +2.52% (mux2i_1 S to Y when A0&!A1, S low, 0.3073 ns and 17.37 fF) | 5% | `bin/mazarc playback` on 91a2080 (reports/immunity_tt_025C_1v80.md) |
| worst noise immunity error, written Liberty read linearly in width and load, 271 reads a library (side model points, two middles in width a table, and the fixed points) | +2.96% (o2bb2ai_1 A2_N to Y when A1_N&!B1&B2, A2_N low, 0.08837 ns and 7.594 fF) | +2.73% (xnor2_1 B to Y when A, B low, 0.1443 ns and 14.81 fF) | 5% | the same |
| noise immunity entries where a glitch of the full supply does not flip the output | 0 | 0 | | the same |
| noise immunity stage on the twelve cells of both libraries, with no glitch deck in the cache and five workers | 9543 bisections, 91573 glitch transients, 1883 s of deck time, 399 s of wall time | | | `bin/mazarc immunity` on 91a2080, beside the ff stage on three other workers |
| inv_8 A to Y, A low, at fanout 2: height at 50 ps, 200 ps and 1 ns | 1215.5, 898.6, 802.3 mV | 1292.6, 946.2, 838.2 mV | | `bin/mazarc playback` on 91a2080 |
| largest hd against hdll difference of the noise immunity height at 0.5 ns and fanout 2 | +51.9 mV (xnor2_1 A to Y when !B, A low), hdll higher | | | the same |
| one noise immunity height against a PULSE deck of its own | hd inv_8, A low, 0.06473 ns and 32.75 fF: table 1123.1 mV, 2% above flips and 2% below does not | | 2% | tests/immunity.test on the committed side model |
| one linear read of the written Liberty against a PULSE deck of its own | hd inv_8, A low, 0.06326 ns and 55.67 fF: 1287.6 mV, 2% above flips and 2% below does not | | 2% | tests/immunity.test on the committed tt sample |
| arc states that disagree with the transistors at DC | 0 of 62 | 0 of 62 | none | `make` (reports/sensitise_tt_025C_1v80.md) |
| cells of yosys/compare_select.v mapped by Yosys on the written library | 5 inv_8, 7 xnor2_1, 7 mux2i_1, 2 nand3b_4, 1 o2bb2ai_1, 1 einvp_1 | the same | at least four of the six cells, proved equal to the RTL | `make` on 04934ef (reports/paths_compare_select_tt_025C_1v80.md) |
| worst timed path, OpenSTA against ngspice, over 8 paths at both launch edges | +4.96% (b3 through xnor2_1, mux2i_1 A1, inv_8, nand3b_4 B and einvp_1 A to bus, launch fall) | +4.55% (the same path) | 10% | `make` on 04934ef (reports/paths_compare_select_tt_025C_1v80.md) |
| largest change of an arrival with the SDF read back | 0.002 ps | 0.001 ps | 0.5 ps | `make` on 04934ef |
| longest CI path recomputed by hand from the Liberty tables | launch rise: 1.57657 ns against OpenSTA's 1.57627 ns | | 1 ps | tests/check_paths.test |

| figure | hd sample | hdll sample | bound | run |
|---|---|---|---|---|
| signoff on the CI sample | SIGNOFF PASS, 6 checks, faults 3 of 3 | SIGNOFF PASS, 6 checks, faults 1 of 1 | SIGNOFF PASS | .ci/run on 75869a2 |
| median error against the kit's tables (signoff reference) | 13.1% | 17.3% | 25% | .ci/run on 75869a2 |
| cells of yosys/parity_gray.v mapped by Yosys on the CI sample | 4 inv_8, 10 xnor2_1, 2 nand3b_4, 1 einvp_1 | the same | every cell of the sample, proved equal to the RTL | .ci/run on 75869a2 |
| worst timed path, OpenSTA against ngspice, over 8 paths at both launch edges | -3.45% (g3 through four xnor2_1, xnor2_1 A and nand3b_4 C to hold, launch fall) | -3.75% (the same path) | 10% | .ci/run on 75869a2 |
| largest change of an arrival with the SDF read back | 0.002 ps | 0.004 ps | 0.5 ps | .ci/run on 75869a2 |
| worst p error against transient noise at 0.837 V, input, output and supply coupling (5, 5 and 15 points, 16 in hdll with the fault's point) | -0.0089, -0.0091, +0.0188 (xnor2_1) | -0.0059, -0.0054, +0.0152 (xnor2_1) | 0.03 | .ci/run on 654bfba (51 points, 0 misses) |
| worst noise immunity playback error, side model read in 1/width, 30 points a library | +2.30% (xnor2_1 B to Y when !A, B low, 0.0922 ns and 12.74 fF) | +2.21% (xnor2_1 B to Y when !A, B low, 0.1085 ns and 14.23 fF) | 5% | .ci/run on 0e2c412 (162 reads, 0 misses) |
| worst noise immunity error, written Liberty read linearly, 51 reads a library | +2.70% (xnor2_1 B to Y when !A, B low, 0.0922 ns and 12.74 fF) | +2.73% (xnor2_1 B to Y when A, B low, 0.1443 ns and 14.81 fF) | 5% | the same |
| CI wall time on two cores, with the set at 0.3167 V and the fall terms | 2031 s on 2556096: unit 58, characterise 397, offgrid 13, paths 43, noise 203 (the supply_fall decks and the slower refinement), immunity 191, playback 32, vm 11, pnoise 933 (208 copies), sensitise 6, signoff-hd 106, signoff-hdll 38, pending 0 | | 3600 s with 600 s to spare | .ci/run with CI=true, an empty HOME and `taskset -c 0,1`, on 2026-12-22 |
| CI wall time on two cores, three supply points a set | 1466 s on 654bfba: unit 34, characterise 367, offgrid 13, paths 47, noise 30, immunity 177, playback 28, vm 5, pnoise 580 (108 copies), sensitise 10, signoff-hd 148, signoff-hdll 27, pending 0 | | 3600 s with 600 s to spare | .ci/run with CI=true, an empty HOME and `taskset -c 0,1`, on 2026-12-22 |
| CI wall time on two cores, one supply point a set | 973 s on 0e2c412: unit 34, characterise 333, offgrid 14, paths 44, noise 26, immunity 169 (1951 bisections), playback 26 (102 bisections), vm 5, pnoise 186, sensitise 6, signoff-hd 105, signoff-hdll 25, pending 0 | | 3600 s with 600 s to spare; the noise immunity stages 600 s | .ci/run with CI=true, an empty HOME and `taskset -c 0,1`, on 2026-12-21 |
| CI wall time on two cores, width axis judged in 1/width alone | 2336 s on 2e62587: unit 77, characterise 741, offgrid 32, paths 124, noise 77, immunity 367 (1552 bisections), playback 43 (60 bisections), vm 16, pnoise 559, sensitise 17, signoff-hd 210, signoff-hdll 73, pending 0 | | | the same |
| CI wall time on two cores before the noise immunity stages | 1663 s on 75869a2: unit 64, characterise 684, offgrid 27, paths 97, noise 81, vm 15, pnoise 461, sensitise 14, signoff-hd 166 (faults 155), signoff-hdll 53 (faults 43), pending 1 | | 2700 s, and 0.7 of fdcc567's 3172 s | the same |

fdcc567 took 3172 s in the same way on the same machine earlier that day: unit 212, characterise 1618, offgrid 111, paths 112, noise 93, vm 25, pnoise 430, sensitise 70, signoff-hd 396, signoff-hdll 101. Both runs shared the machine with other work on its six other cores (the run of fdcc567 with up to six ngspice processes of other tasks, the run of 75869a2 with the p check of the cold `make` on 04934ef), and so did the run of 2e62587, with the p check of the `make` on 41185c4. The run of 0e2c412 shared the machine only with unit test runs and two signoff runs on the full libraries, so its stage times are lower for that reason, and the immunity stage took 26% more bisections than that of 2e62587. The run of 654bfba shared the machine in its first ten minutes with the last deck of a p check on one core and with short unit test runs and runs of the p check from the cache, and its p check stage ran alone. Its p check holds 108 copies where that of 0e2c412 held 68, because each arc state has two more supply points at 0.837 V.

The cost of the timing stage is in reports/timing_tt_025C_1v80.md, from a cold run of `bin/mazarc characterise` on the six cells of both libraries with eight workers, alone on the machine, in a fresh clone of commit 70a5d52 on 2026-12-21. Beside it the report gives the same run of fdcc567 made on that machine earlier the same day, and that of ee9c124, made in an earlier session on 2026-12-20. The run took 456 s of wall time against 1155 s for fdcc567, and 2801 s of CPU in 217 decks against 7890 s, for the same 27382 transient points and 7404 grid entries, so a grid entry costs 0.378 s of CPU against 1.066 s. Its Liberty files are the same byte for byte as those of the `make` run on 04934ef, and every arc ends on the grid of fdcc567 with the same worst midpoint. The fitted model load of 2.3 s is the intercept of a straight line through decks whose points differ in cost, not a measured load: a deck of three hd mux2i_1 points loads and runs in 0.62 s of CPU on the cut library and in 5.97 s on the kit's whole combined library.

Each lever was also measured on its own, by a cold `bin/mazarc characterise -libs hd -cells xnor2_1,einvp_1` (1124 grid entries, 4257 transient points) with two workers on two cores of the same machine: fdcc567 took 0.780 s of CPU an entry, the head of this work 0.283 s, the head with its decks put back to `alterparam` and `reset` (the cut model library alone) 0.536 s, and the head with the kit's whole combined library (`alter` alone) 0.470 s. No other simulation ran on the machine meanwhile. A rule that simulated a cell centre only where its edge midpoints predicted a miss saved 12.6% of the points in a replay of fdcc567's simulated points and was withdrawn (doc/design_review.rst, rows 31 to 37).

The noise immunity figures come from one fresh clone on 2026-12-21 that ran `bin/mazarc characterise` and `bin/mazarc noise` at tt and ff on 95304ba, then `bin/mazarc immunity`, `bin/mazarc sample` and `bin/mazarc playback` at each of the two corners on 91a2080, with an empty deck cache. The tt immunity stage ran on five workers beside the ff stage on three. The timing tables and the DC side-model tables it wrote equal the committed ones of the earlier runs, so only the noise immunity tables of the committed Liberty samples and side models changed.

The cold `make` on 04934ef took 3769 s of wall time with six workers: characterise 549 s, offgrid 32 s, paths 83 s, noise 237 s, vm 91 s, pnoise 2745 s, sensitise 7 s, and the two full signoff runs 17 s. Its p check of the twelve cells spent 15909 s of CPU in 49 decks (1312000 instants, 12.1 ms each), and its four o2bb2ai_1 decks ran for 2283 s to 2420 s each. The p check of 2026-12-22 at tt, with two more supply points a set, simulated its 49 decks in 15879 s of CPU (1960000 instants, 8.1 ms each) on four workers, beside the ff check on three and other runs, and the committed report judged them again from the cache.

## Corners

Mazarc characterises tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, the three corners that both libraries ship (doc/manual.rst, Corners). The figures below come from the stages of `make` run corner by corner as separate commands in one clone on 2026-12-21 (timing on 626087e and 29ddaa1, the later stages on commits up to e524ade), and from the last of those commands on e524ade, which took the decks of the earlier ones from the cache and ran signoff on the full libraries; `make` itself was started once on e524ade and stopped at the p check of ss, whose last deck another command was still running. The kit medians of the corners left out come from the signoff runs on the same Liberty before they were left out, the hdll ff one computed from signoff's reference table of that run. The side models of tt and ff and the p checks come from one clone on 2026-12-22, which ran `bin/mazarc noise`, immunity, sample, playback, vm and pnoise at both corners with the DC, glitch and Vm decks of the earlier runs in its cache. reports/corners.md gives Vm of inv_8 and xnor2_1 at each corner and the median error against the kit's tables.

| figure | tt hd | tt hdll | ss hd | ss hdll | ff hd | ff hdll | bound |
|---|---|---|---|---|---|---|---|
| sign-off of the corner (signoff/hd_full.toml, signoff/hdll_full.toml) | every check passed | every check passed | left out: kit median 26.80% | left out: 114 arcs items | every check passed | left out: 4 arcs items | SIGNOFF PASS |
| median error against the kit's tables | 10.56% | 14.01% | 26.80% | 30.6% | 10.61% | 12.1% | 25% |
| worst unseen point, share of the bound (5% or 2 ps) | 0.55 (mux2i_1 A0 to Y cell_fall, -4.26 ps on 154.34 ps) | 0.44 (mux2i_1 A0 to Y cell_fall, -7.01 ps on 319.45 ps) | 0.33 (mux2i_1 S to Y fall_transition, +0.99 ps on 60.15 ps) | 0.52 (einvp_1 TE to Z disable cell_rise, +1.04 ps on 17.48 ps) | 0.45 (nand3b_4 C to Y cell_fall, -0.90 ps on 36.69 ps) | 0.53 (einvp_1 TE to Z cell_fall, -1.21 ps on 45.39 ps) | 1 |
| worst Vm playback error (mV) | -0.16 (mux2i_1 S to Y) | -0.22 (mux2i_1 S to Y) | noise not built | noise not built | -0.06 (o2bb2ai_1 B2 to Y) | -0.15 (mux2i_1 S to Y) | 15 |
| worst p against transient noise (`bin/mazarc pnoise` on 2026-12-22, side models with the fall terms, less those left out) | +0.0185 (o2bb2ai_1 A2_N to Y, supply) | +0.0242 (o2bb2ai_1 A1_N to Y, supply) | noise not built | noise not built | +0.0272 (o2bb2ai_1 A1_N to Y, supply) | +0.0253 (einvp_1 A to Z, supply) | 0.03 |
| worst noise immunity playback error, side model, decks in ngspice's default mode (`bin/mazarc playback` on 91a2080, and for hdll mux2i_1 at ff that of 2026-12-22) | +2.48% (nand3b_4 B to Y) | +2.52% (mux2i_1 S to Y) | noise not built | noise not built | +2.73% (o2bb2ai_1 A1_N to Y) | +2.47% (o2bb2ai_1 A2_N to Y) | 5% |
| worst noise immunity error, written Liberty read linearly (the same run in the default mode, and for hdll mux2i_1 at ff that of 2026-12-22) | +2.96% (o2bb2ai_1 A2_N to Y) | +2.73% (xnor2_1 B to Y) | noise not built | noise not built | +3.01% (xnor2_1 B to Y) | +3.19% (mux2i_1 S to Y) | 5% |
| noise immunity reads over the bound and the worst, the same tables with the playback decks in the kit's mode hsa (`bin/mazarc playback` at tt and ff on 2026-12-22 with the kit's spinit lines, side model and Liberty reads) | 0 of 433; +2.96% (o2bb2ai_1 A2_N to Y) | 3 of 433; +5.37% (mux2i_1 S to Y when A0&!A1) | noise not built | noise not built | 15 of 339: xnor2_1 A to Y and B to Y, o2bb2ai_1 A1_N to Y; +7.02% (xnor2_1 A to Y when B) | 3 of 433; -10.19% (mux2i_1 S to Y when A0&!A1) | 5% |
| worst timed path against ngspice (yosys/compare_select.v) | +5.00% | +4.54% | +5.34% | +3.93% | +4.68% | +4.13% | 10% |
| side models left out (signoff/pending) | none | none | all: no noise stage at ss | all: no noise stage at ss | mux2i_1 (Vm playback deck), xnor2_1 (supply p at 0.3167 V, +0.0334) | xnor2_1 (supply p at 0.3167 V, +0.0451), o2bb2ai_1 (+0.0360) | |

What is left out, and why, stands in signoff/pending with its measured error. At ss the kit's tables are slower than the Liberty written here by a median 26.8% (hd) and 30.6% (hdll) where tt gives 9.6% and 13.5% and ff 2.8% faster and 7.4% slower, every cell the same way, while signoff's own runs agree with the hd tables at ss. The hdll tables at ss and ff disagree with signoff's runs where its hvt PMOS matters, because signoff runs ngspice in the compatibility mode hsa that the kit's spinit sets and Mazarc's decks run in ngspice's default mode: the same inv_8 deck gives 71.98 ps in the default mode and 80.07 ps in hsa at ss (mazarc:decks:ngbehavior_hsa). Every figure of the table but the row of the kit's mode comes from decks run in ngspice's default mode. In hsa the noise immunity tables fail the 5% playback bound (the row of the kit's mode) and leakage and internal energy at ff differ; the row mazarc:decks:ngbehavior_hsa of signoff/pending gives the figures. The Vm, V_mp and p figures were not run in hsa.

### Cost of the corners

| figure | tt | ss | ff |
|---|---|---|---|
| characterise wall time (s), workers | 695, 4 | 595, 5 | 1670, 3 |
| CPU time of the timing decks that ran (s) | 2586 | 2768 | 4711 |
| transient points, grid entries | 24104, 6911 | 16296, 4814 | 34836, 9318 |
| transient points per grid entry | 3.49 | 3.39 | 3.74 |
| CPU per grid entry (s) | 0.374 | 0.575 | 0.506 |
| noise immunity deck CPU time (s), width axis judged in 1/width alone | 3426 | 2111 (seven cells, left out) | 4466 |
| p check CPU time (s) | 22128 (twelve cells at three supplies, 73 decks run, 2026-12-22) | 5977 (eight cells, left out) | 16021 (the cells not left out at three supplies, 67 decks run, 2026-12-22) |

Judging each width midpoint linearly in width as well took the noise immunity stage from 7550 to 9543 bisections at tt and from 6567 to 8483 at ff, in 1883 s and 1793 s of deck time on 91a2080 (tt on five workers beside ff on three, with empty caches), where the table above gives the earlier stage's CPU times on busier cores. The timing figures are those of reports/timing_CORNER.md, each from a characterise run whose delay decks were not in the cache; its capacitance, leakage and three-state decks came from the cache of an earlier run of the same text and count nothing. The ss and ff runs shared the eight cores with each other, and the ff p check and the ss and ff immunity runs shared them with other stages, so their CPU times, which add the wall time of each deck, are higher than on free cores. The benchmark of the issue, all three corners of the twelve cells with timing and noise under 45 minutes of wall time on eight cores from a cold cache, was not run as one run and is not met: the CPU times above add to about 60100 s without the DC noise stages, about 125 minutes on eight cores if every core were kept busy, of which the p check against transient noise takes 73%. It stands in signoff/pending (mazarc:benchmark:three_corners). The p check CPU times at tt and ff are those of the runs with the side models that carry the fall terms, at 0.3167 V, 0.537 V and 0.837 V; the decks that the cache held from an earlier run of the same text count nothing. The fall terms also slow the DC noise stage: each arc state's refinement of the supply table takes 11 s to 19 s where it took 0.7 s, about 15 minutes of CPU a corner for the twelve cells. The lever used was step control: each output edge gets its own time step, which took the points per grid entry at tt from 3.70 to 3.49 and the worst unseen point at tt from 3.1% of the delay (0.62 of the bound) to 2.76% (0.55), and at ss removed the misses that one step for both edges left (two unseen points of hd xnor2_1 B to Y, 9.2% over).

## Layout

| folder | holds |
|---|---|
| bin/mazarc | the command line: `characterise`, `sample`, `offgrid`, `paths`, `noise`, `immunity`, `playback`, `vm`, `pnoise`, `sensitise`, `twins`, `arcs`, `corners`, `pending` |
| src/ | the Tcl package, one file a stage |
| decks/ | ngspice deck templates with `{{name}}` placeholders |
| liberty/ | the committed Liberty samples, written by `make` |
| sidemodel/ | the committed side models of the noise CI sample, written by `make` |
| reports/ | short committed reports, each naming the command that made it |
| signoff/ | the sign-off configurations and the pending list |
| yosys/ | the two small designs, and the Yosys scripts of the mapping and its equivalence proof |
| sta/ | the OpenSTA script of the path check |
| tests/ | tcltest files, tests/cases (inputs written here), tests/fixtures (files taken from elsewhere), tests/faults (deliberate test bugs) and tests/review_probe.tcl, which runs a review probe deck of tests/cases/review with the kit's models filled in from $PDK_ROOT |
| doc/ | the reference manual and the design review |
