Mazarc reference manual
=======================

Mazarc turns a kit netlist into a characterised Liberty cell in seven stages.
Each stage writes under build/ and the next reads it, so a stage can be rerun
alone. The stages built so far are the netlist reader, function derivation,
arc enumeration, the deck runner, NLDM timing with capacitance, leakage and
internal power, the Liberty writer, the DC noise stage with thermal and
supply p and its side models on all twelve cells, the check of p against
transient noise, and the noise immunity of every combinational arc state with
its playback.

Netlist reader
--------------

``::mazarc::netlist::read_cell`` reads one subcircuit from the hd SPICE file
(X instances, sizes such as ``w=650000u`` that the kit's model files scale by
1e-6) or from the hdll CDL file (M lines, bare model names, sizes in microns,
``m`` and ``mult``, ``+`` continuation lines and ``*.PININFO``). The result is a
channel graph with the ports, their direction and role, the raw instances and
the devices after parallel fingers are merged.

Roles come from the netlist alone.

========================================  ==============
port                                      role
========================================  ==============
on PMOS channels only                     primary_power
on NMOS channels only                     primary_ground
PMOS bulk only                            nwell
NMOS bulk only                            pwell
gates only                                input
channels of both types                    output
========================================  ==============

The normalised netlist in build/netlists/LIB/CELL.spice is the kit's
subcircuit unchanged for hd. For hdll each M line becomes an X instance of the
``sky130_fd_pr__`` model with every instance parameter except topography, area
and perim. The stress parameters sa, sb and sd must be kept, because dropping
them raises the rise delay of hdll inv_8 by 10.1% and lowers its fall delay by
8.8% at a 100 ps input slew and 20 fF (tests/cases/review/stress_hdll_inv_8.sp).
A ``mult`` other than 1 is refused, because the kit's ngspice models use it
only in the mismatch terms.

A bad netlist is refused with the file, the line and the cause: an unknown
device model, a missing ``.ends``, a wrong node count, a dangling continuation
line, a net that is both power and ground, a PININFO direction that disagrees,
and a cell that is not in the file.

Function and arcs
-----------------

Each output is traced back through its channel-connected stages. The pull-up
and pull-down networks of a stage are reduced by series-parallel reduction,
with a PMOS conducting on the complement of its gate, and a network that is
not series-parallel falls back to path enumeration. Stages are solved in order
from the inputs, so the function of an internal net is known before the next
stage is tested. A stage where neither network conducts for some inputs is a
three-state driver (einvp_1 gives ``!A`` and three_state ``!TE``), and a stage
where both can conduct is refused.

For every input and output the Boolean difference is evaluated over the states
of the other inputs where the output is driven. Each state where it is true is
a sensitising state, positive when the output follows the input. A default
arc without ``when`` carries the sense over all states. The enable pin of a
three-state output gets three_state_enable and three_state_disable arcs.

The arc states of the working set are listed below. They are the same in both
libraries.

==========  =============  ===========
cell        combinational  three-state
==========  =============  ===========
inv_8       1              0
xnor2_1     4              0
nand3b_4    3              0
o2bb2ai_1   12             0
mux2i_1     6              0
einvp_1     1              4
==========  =============  ===========

``bin/mazarc arcs`` compares the discovered arcs with the shipped tt Liberty of
each library and writes reports/arcs_hd.md and reports/arcs_hdll.md. Each
discovered arc is compared as a group per state with its ``when`` and a
default group without ``when``. A shipped ``when`` matches the state with the
same truth table, and a timing_type matches once a ``_rise`` or ``_fall``
suffix is dropped, while the suffix is still listed. Every difference in
related_pin, timing_sense, timing_type and ``when`` is listed, together with
the differences between the hd and hdll twins. The timing groups of the
written Liberty in build/liberty/ are compared in the same way, once with the
derived arcs, where a missing or extra group is a difference of its own, and
once with the shipped file. Arcs that signoff/pending leaves out are named and
not compared, cells the written file lacks are named in one line, and a
written file that cannot be parsed fails the command.

``bin/mazarc sensitise`` checks every arc state against the transistors. Each
state is solved at DC with its side inputs at the levels of its ``when`` and
the related pin low and then high, on one copy of the cell with its output
open and one with its output held at vdd/2. An output within 10% of a rail is
at that level, it is driven when more than 1 uA flows into vdd/2, and off
below 10 nA. A combinational state must move its output between the rails in
its sense, and an enable or disable state must switch the output between
driven and off at the levels its sense names. Any disagreement fails CI.
The deliberate test bug tests/faults/controlling_side_input.patch records the
states of the first input's arcs with their first side input at the other
level. It is the fault controlling_side_input_dc of signoff/hd.toml, which
runs the check on hd, and there 10 of the 62 points disagree (xnor2_1 A to Y
changes its sense, and nand3b_4, o2bb2ai_1 and einvp_1 no longer follow the
related pin). The same patch is the fault controlling_side_input, whose build
characterises hd xnor2_1 from the patched arcs, and signoff's liberty check
must then fail on its item senses, because the written senses of A to Y go
against the function. On nand3b_4, o2bb2ai_1 and einvp_1 the patched states
do not switch the output, so a characterisation stops with an error, which a
fault may not count as a catch.

Decks and runner
----------------

Templates in decks/ load the kit's models once and loop over their points in
a ``.control`` block. The delay and three-state decks set every source, switch
level and load of a point with ``alter`` (a PWL source by ``@name[pwl]``, whose
netlist line holds as many placeholder corners as each point writes), because
``alterparam`` needs a ``reset`` that rebuilds the circuit. On a 300-point hd
mux2i_1 deck the points cost 2.5 times less with ``alter``, and every measure
stayed within 33 ppm of the ``reset`` deck. The other decks still set
parameters with ``alterparam`` and ``reset``.

The models are the corner sections of the kit's
``libs.tech/combined/sky130.lib.spice``, rewritten with every include made
absolute and ``models_fet.spice`` cut to the ``.subckt`` blocks of the five
FETs that the netlist reader accepts, each as the kit has it. Every other file
a section includes is the kit's own. Parsing the kit's other FET subcircuits
took 5.6 s of the 6 s that a deck spent loading models, and the cut library
loads in 0.6 s. It is written once per process, by a rename, to
build/models/DIGEST, where DIGEST comes from the text of the kit's combined
library and models_fet.spice, so a process on another kit writes another
folder. tests/kit.test runs one inv_8 delay deck at tt on the kit's library
and on the cut one and requires the same measures, and tests/grid_review.test
does the same at ss and ff.

Each point writes a ``point = K name = value ...`` line to measure.txt. The
parser fails on a missing or repeated point, an empty value (a failed
``.measure``), a line it cannot read, and any log line that starts with
Error.

A deck is keyed by the SHA-256 of its text, the digest of every file reached
through ``.lib`` and ``.include``, and the ngspice version. Results go to a
temporary folder and are renamed into build/cache/KEY/ after a clean exit and
a full parse, and every hit is parsed again. At most ``nproc`` ngspice
processes run at once (``MAZARC_JOBS`` overrides it), each on one thread in a
folder of its own.

Timing
------

Thresholds, slew derate and units are read from the shipped hd Liberty header
of the same corner and written unchanged into every library, hdll included:
50% delay thresholds, 20% and 80% slew thresholds, slew_derate_from_library 1,
ns, pF, V, mA, nW and kohm. The input edge is a straight ramp from rail to rail
over slew/0.6, which the written normalized_driver_waveform states.

Each transient point applies a rising and then a falling input edge to the
related pin, with the side inputs held at their sensitising levels. The
window of each edge is the ramp, the latency, four times the expected output
transition and 0.1 ns. The expected transition comes from two probe points at
50 fF and 500 fF, which also set the end of the load axis where the output
transition reaches 1.5 ns. The latency is the larger delay of the two output
edges at no load, on a straight line through the same two probes, and never
below 0: an output behind an inner stage starts to move long after its input,
and hd nand3b_4 A_N to Y at ss_n40C_1v44 fell 285 ps after its input with a
50 ps transition at 0.5 fF, past the window of 280 ps that the transition
alone gave. Each output edge has its own expected transition, on a straight line through
the two probes, and below 50 fF on a straight line from a third probe at
0.5 fF. The window takes the larger of the two edges, and the time step and
the largest step are both max(1 ps, min(ramp, the smaller expected
transition)/10). A step from one guess for both edges (the larger) left
the fall transition of hd xnor2_1 B to Y with A low at ss_n40C_1v44 scattered
by up to 2 ps from one slew to the next at 1.607 fF, where it falls in about
40 ps and rises far slower, and an unseen point there missed by 9%; with the
step of each point's faster edge it rises smoothly from 34.5 ps at 0.12 ns to
44.7 ps at 0.25 ns. ``bin/mazarc offgrid`` gives each point the two
transitions of its tables in the same way. Against a 0.05 ps step this
step moved delay and slew of hd inv_8 by at most 6.3 ps or 1.8% at five points
from 5 ps to 1.5 ns and 0.5 fF to 1 pF, while a step set by the slower of the
two edges moved them by up to 191 ps (tests/cases/review/step_inv_8.sp). A
study of the first slice, whose deck was not kept, gave 0.2 ps and 33 ps at 16
points.

The base grid has eight slews from 5 ps to 1.5 ns and eight loads from 0.5 fF
to the end of the load axis, both geometric and rounded to four significant
digits. Every interval midpoint along each axis and every cell centre is then
simulated. Where linear or bilinear interpolation misses the simulated value
by more than 2.5% or 1 ps, whichever is larger, the interval is split at its
midpoint. A miss at a cell centre that neither axis check explains splits both
axes. Rounds repeat until nothing misses or an axis holds 24 points, and the
timing report gives the worst remaining miss and where it lies. The cap was
16 points until eight arcs of hd at ss_n40C_1v44, whose load axes end near
21 fF, filled it with midpoints still missing by up to 2.9 times the bound,
and hd xnor2_1 B to Y missed at two unseen points (its default group's
fall_transition 52.44 ps in the table against 57.29 ps simulated at 0.1967 ns
and 2.427 fF, in the first characterise of that corner). Both came from the
time step, which one guess for both output edges set from the slower edge;
with the step of the faster edge (above) no arc at ss reaches 16 points. At
ff_100C_1v95 hdll xnor2_1 B to Y fills 24 points with a midpoint missing by
15.5 times the bound at the first slew and load: with A high and B falling in
8.3 ps, Y first dips from 1.95 V to 1.5596 V by coupling, 0.4 mV below the 80%
level, rises again to 1.82 V and then falls, so the first crossing of 80%
gives a fall transition of 53.2 ps at 5 ps of slew against 22.2 ps at
5.05 ps. The tables hold the first crossing, as ngspice measures it with
fall=1; a measure of the last crossing before the fall would not step there,
and is not built. A rule that
simulated a centre only where its four edge midpoints predicted a miss was
tried and withdrawn (design review rows 31 to 35): it saved 12.6% of the
points of the twelve cells at tt, but a crease along a cell's diagonal, as
where an output transition stops following a slow input, leaves every edge
midpoint exact, and at ss its predictions missed by up to 3.2 times the bound.

The points of every state of a cell go into the same decks, up to 300 points
a deck, and every input is driven by a source whose corners each point sets.
A deck loads the models once for a whole refinement round of the cell.

The states of one arc share a grid, whose load axis ends at the smallest end
of its states. Each quantity is judged for every state and for the slowest
state at every point, which the default timing group holds, and an interval is
split where any of them misses.

Pin capacitance is the charge delivered by the input source over the swing,
rise and fall apart, with a 50 ps input slew and 5 fF on every output.
Leakage is the power drawn from VPWR and VPB at DC for every input state.
It is solved at a gmin of 1e-17 S and again at 1e-18 S, and a state whose
figure moves by 1% or more between the two is refused. At ngspice's default
gmin of 1e-12 S the conductance placed across every junction sets the figure
(hd inv_8 with A low gives 27.69 pW there and 1.774 pW at 1e-17 S, from the
signoff report and the timing report of the CI sample).
Internal power is the supply energy of each output edge less leakage over the
window, and less the load's CV² on a rising output.

Each three-state arc has a grid of its own, refined by the same midpoint rule
from the same base axes, with the load axis ending where the combinational
arcs to the same output end, so that max_capacitance stays theirs. A disable
arc's grid has the slew axis alone (see below). The rule
judges the slowest state of each output edge, which the arc's one timing
group holds, because a disable delay falls as the enable slew grows and bends
between points that suit the data arc (on the grid of the A to Z arc, hd
einvp_1 missed the unseen-point bound on cell_rise by +2.58 ps at 0.946 ns
and 1.383 fF). The points of every three-state state of all cells go into one
batch a round, with the other inputs at the levels of each state. The
timing report lists each three-state grid beside the combinational ones. The
time step of a three-state point is a tenth of the ramp or of the expected
output transition, at least 1 ps and at most 5 ps. Without the 5 ps bound the
step followed the pull's time constant, the disable delays of hd einvp_1 at
slews from 0.39 to 0.66 ns below 1 fF lay up to 5.8 ps from those with a 1 ps
step and jumped from point to point, and every three-state axis ran to 16
points with midpoints still missing; with it, steps of 5 ps and 1 ps agree
within 0.1 ps at 20 probe points (tests/cases/review/step_three_state.tcl,
reports/review_probes.md). The combinational decks keep their
own rule, a tenth of the ramp or of the expected transition with no upper
bound. The capacitance of a three-state output
is measured by the pin-capacitance bench on the output itself, with the inputs
at the first vector that turns the driver off (TE low on einvp_1).

An enable deck (three_state_enable) holds the output at the rail opposite to
the one it will be driven to, through a 1 ohm switch that opens 150 ps before
the enable input starts to move, so the operating point and every inner node
are settled with the output at that rail. cell_rise and rise_transition come
from the state whose output is driven high, cell_fall and fall_transition from
the one driven low, at 50% and 20% to 80% of Vdd. Note that the inner node of
the stack depends on how long the output was held, so the delay depends on
the history: on hd einvp_1 with A high, 479 ps of slew and 1.016 fF, the
settled state gives 43.96 ps, while holding the output for 1.5 ns from a
floating start gives 41.4 ps and for 20 ns 42.4 ps. At 664.1 ps of slew and
the same load the settled state gives 36.33 ps, and a deck of its own that
sets the output high by ``.ic`` (tests/cases/tristate/enable_fall_ic.sp) gives
36.30 ps. tests/tristate.test runs both decks at both points.

A disable arc (three_state_disable) is timed on the driver alone. The output
is held at the output delay threshold of the header (50% of Vdd) by an ideal
source behind a 0 V probe, the enable input is ramped with the library's
driver waveform, and the delay runs from the enable input at its input
threshold to the probe current having fallen to a tenth of its value before
the edge. Because the output cannot move, no load enters, and the delay
depends on the enable slew alone. It is written over that axis only, as a
one-variable template on input_net_transition, which OpenSTA, Yosys and
signoff's liberty check read with no warning, and the slew axis is refined by
the midpoint rule as above. cell_rise belongs to the output that was low and
cell_fall to the one that was high, as in the kit's own Liberty, where the
released low output is the faster one because TE drives the pull-down
directly. A current that never falls to a tenth, or that has risen above it
again at the end of the run, fails with the state and slew, and is never given
a delay. The held level is part of the definition. Holding the output 10% of
Vdd from its driven rail instead of at 50% moves the released low delay of hd
einvp_1 at 1.5 ns of slew from 37.8 to 103.3 ps (reports/review_probes.md), so
the level is the one at which every other delay in the library ends. The
fraction sets
where the driver counts as off, and the released low output is sensitive to
it, because with the output held at 50% its current has fallen to about a
tenth when the enable input crosses its own threshold.
tests/cases/review/disable_fraction.tcl times both states of einvp_1 in both
libraries at a twentieth, a tenth and a fifth of the current
(reports/review_probes.md). At 1.5 ns of slew the released low output of hd
einvp_1 gives 136.5, 37.8 and -98.1 ps, and that of hdll einvp_1 92.9, -4.8
and -137.9 ps. The released high outputs move less (hd einvp_1 at 10 ps of
slew gives 86.8, 69.5 and 56.6 ps, and at 1.5 ns 422.1, 389.9 and 365.0 ps).
The fraction is a tenth. The released low delay of hdll
einvp_1 is then negative above about 0.9 ns of slew (-4.8 ps at 1.5 ns), the
driver's current having fallen to a tenth before the enable input reached its
threshold, and Liberty and OpenSTA take a negative delay as it is. The time
step of the turn-off deck is a tenth of the ramp, at least 1 ps and at most
5 ps, and the same probe finds steps of 5 ps and 1 ps within 0.1 ps of each
other at every point. The kit's disable tables are printed beside the
written ones in the timing report and are not matched.

The released node's slew is set by whatever drives the net next, so the
disable groups write rise_transition and fall_transition as scalar 0, as the
kit does. OpenSTA merges every arc's transition into the slew at the driver
pin, and the earlier bench, which moved the released node with a 100 kohm
resistor, wrote that resistor's RC as the transition (up to 10.05 ns at
71.4 fF on hd einvp_1), which OpenSTA then carried down every path through the
output. Leaving the transition tables out makes OpenSTA warn (1210), so they
stay. The internal power of the disable edges still comes from that resistor
bench, because the held output of the turn-off deck draws the driver's current
through the probe and not through the supply alone. It runs on the base slew
and load axes without refinement, since no delay or transition of it is
written.

Internal power of a three-state output is written per state of the other
inputs, with related_pin TE: with A low the enable gives rise_power and the
disable fall_power, and with A high the other way round, each table on the
grid of the arc that gives it, as the kit's own Liberty groups them. The
energy is the supply's over the window less leakage, less the load's CV² on an
enable rise, where the cell charges the load, and less what the bench draws
through the cell. The switch and the pull hang on one node behind a 0 V
source, which measures the charge they draw from the output. The enable
switch opens before the window starts, so its share is its off-state current.
Where the cell holds the output high (an enable rise or a disable fall), the
charge drawn through the pull-up is the bench's charge less what the output
node's capacitance, the load's and the pin's own fall capacitance as measured
with the driver off, gave up as the output fell, and vdd times that charge is
removed. A low
output's bench current flows to ground through the pull-down and never
through the supply, so nothing is removed there. tests/tristate.test compares
an enable rise and a disable fall of hd einvp_1 with A low with the same
quantities integrated by hand from the run's own supply current and output
voltage, the pull's current taken as the output voltage over the resistor and
switch: 7.128 fJ against 7.129 fJ at 0.5 ns and 5 fF, and 4.107 fJ against
4.107 fJ at 1.5 ns and 5 fF, where the supply energy with the pull's charge
left in is 51.594 fJ.

Liberty
-------

``bin/mazarc characterise`` writes build/liberty/mazarc_LIB__CORNER.lib with
cells under their kit names. Each cell carries its area from the kit's LEF
SIZE, four pg_pin groups, pins with direction, capacitance, function and
related supply pins, timing groups with cell_rise, cell_fall, rise_transition
and fall_transition, internal_power, and leakage_power per input state. Every
grid in use gets its own lu_table_template and power_lut_template, and a grid
over the slew alone (the disable delays) a one-variable lu_table_template. Where an arc
has several sensitising states, each gets a timing group with its ``when``, and
the default group holds the slowest state at every table entry. Each output
edge takes the delay and internal energy of the slowest state there and the
largest transition of any allowed state, because the transition of the slowest
state jumps where two states' delays cross and no table could interpolate it
(hd xnor2_1 missed the unseen-point bound by 4.3 ps that way). The states'
tables can cross, so a default built from one whole state would be faster
than an allowed state at some entries. max_capacitance of an output is the
smallest load end over its timing groups that have a load axis.

An arc that signoff/pending names as mazarc:arc:LIB:CELL:RELATED-PIN:TIMING_TYPE
is characterised and reported but left out of the written Liberty, with its
measured error in the row. Only its timing groups go: the internal power of a
three-state state holds an edge of the enable arc and an edge of the disable
arc in one group, and the energy is not what missed. ``bin/mazarc sample`` writes the Liberty of the CI
sample cells to build/sample/ from the cell models a full run saved under
build/models/, and ``make`` copies those files to liberty/. The full libraries
stay under build/liberty/.

The noise immunity tables of each arc state (Noise immunity) also go into its
timing group as noise_immunity_low and noise_immunity_high, under a
noise_lut_template on input_noise_width and total_output_net_capacitance,
because OpenSTA 3.1 reads such groups with no warning (tests/immunity.test,
which fails if it starts to warn while the writer keeps them). OpenSTA reads a
group whose template is not defined with no warning either, so its silence
shows only that the groups do no harm, not that it uses them. Yosys reads the
same files. ``bin/mazarc immunity`` writes build/liberty/ again from the saved
cell models with the tables of the cells it characterised, and
``bin/mazarc sample -immunity FILE`` adds the tables of the cells that FILE
names, so that the committed CI sample carries those of the noise CI sample.
A table with a no-flip entry stays in the side model alone, because a Liberty
table holds numbers only.

Noise
-----

``bin/mazarc noise`` characterises every combinational arc state for noise by
the probabilistic-inverter analysis of the reference work (Characterizing the
Behavior of a Probabilistic CMOS Switch Through Analytical Models and Its
Verification Through Simulations, Sections 5 and 6). Three-state arcs get no
noise figure, because a disabled output has no transfer curve.

For each arc state the related pin is swept from 0 to Vdd in 1 mV steps, with
the side inputs at the levels of its ``when``, at every supply from 0.3 V to
1.95 V in 50 mV steps. Every input of a cell is driven by a source of its own,
so the sweeps of all states of a cell run in one deck with one model load. VIL and VIH are the first and last input at which the
gain crosses -1 on a negative arc or +1 on a positive one, and VOL and VOH are
the outputs there. Vm is the crossing of Vout and Vin between VIL and VIH.
Note that a positive arc meets Vout = Vin three times (hd xnor2_1 A to Y with B
high, near 0 V, at 798 mV and at 1.8 V, in tests/noise.test), and only the
middle crossing lies between its unity-gain points. NML is VIL - VOL and NMH is
VOH - VIH. A supply at which the gain never reaches unity is listed as such and
carries no figure, and so is one where Vout meets Vin other than once between
VIL and VIH. Not at all, and Vm lies outside the pair: hd inv_8 at
ss_n40C_1v44 gives VIL 0.273 V and VIH 0.341 V at 0.35 V with VOH 0.144 V,
and its output meets its input below VIL at 0.3 V to 0.4 V. More than once,
and the transfer climbs in steps with no one switching point: hd xnor2_1 B to
Y with A high at ss_n40C_1v44 and 0.5 V meets Vin five times between VIL
22 mV and VIH 388 mV, and its first crossing, 36 mV, had stood as Vm and
missed the playback at 0.512 V by 192 mV (tests/noise.test). The count is
taken on the sweep's 1 mV points.

The probability of a correct output under thermal noise of RMS sigma at the
input or output is

    p = 1/2 + 1/4 erf(Vm/(sqrt(2) sigma)) - 1/4 erf((Vm - Vdd)/(sqrt(2) sigma))

with Vm of that supply, and the energy per switch is
E = 4 C sigma^2 [erfinv(2p - 1)]^2. E is tabulated over the supplies with a
unity-gain pair and sigma from 0.05 V to 0.8 V in 50 mV steps, and p starts
from the same axes, which are then refined (Side model). 1 - p is
formed from erfc of both terms, so that p close to 1 keeps its distance from 1
in E, and erfc above 3 comes from its continued fraction because tcllib's
erfc returns 0 from 8 on.

C is the fanout-of-four load: four times the pin capacitance of the related
pin, measured by the timing stage's own capacitance bench (charge over swing),
plus the output capacitance. The output capacitance is the imaginary part of the output
admittance at 10 MHz over 2 pi f, with the output held at the rail it drives,
averaged over both levels of the related pin. Note that the kit's transistor
models change their charge partition where drain and source swap, which is
exactly at the rail, so a transient charge measurement depends on the
direction of the step. On hd inv_8 with A low, 10 mV ramps of Y give 10.17 fF
below VPWR and 5.84 fF above it, and their mean lies within 1% of the AC
figure (tests/cases/noise/output_ramp_inv_8.sp, run by tests/noise.test).

Supply noise of RMS sigma_p on VPWR, together with output noise of RMS sigma,
follows Eq. (26) of the reference work (Section 5.2.2), with
sigma_a = sqrt(sigma_p^2 + sigma^2), and with the terms of an output that the
supply noise has flipped, and of an output under a supply that has fallen
below the nominal Vdd, taken from the transistors. V_mp is the rise of VPWR
above the nominal Vdd at which the output leaves its state. It is found in a DC
run that sweeps VPWR, with the n-well tied to it, from the nominal Vdd to 3 V
above it in 10 mV steps, with the side inputs held at their levels of the
nominal Vdd and the related pin once at 0 and once at Vdd. The output leaves
its state where it crosses Vm of that supply, the level against which p reads
it. The same run records the rises at which the output crosses Vm again, up to
three crossings in all, and fails on a fourth. A run whose output never crosses
Vm up to the end of the search records no flip, and one whose output starts on
the wrong side of Vm fails.

An output can come back. In both libraries the high output flips only on the
positive arcs whose related pin drives an inner stage (xnor2_1 A to Y with B
high and B to Y with A high, and the six o2bb2ai_1 states of A1_N and A2_N),
because that stage's input stays at the nominal Vdd while its supply rises,
and at the lower supplies it comes back higher up (hd xnor2_1 B to Y with A
high at 0.4 V leaves its state at VPWR 0.81 V and is back at 0.92 V,
tests/noise.test against a sweep in 1 mV steps). The low output of einvp_1 A
to Z and of mux2i_1 A1 to Y with A0 and S high flips, returns and flips again
at some supplies. The side model keeps the crossings of each output
state, V_mp first, and the flipped share of the supply samples of a state is

    w = sum over its crossings V_k of (-1)^(k+1) 1/2 erfc(V_k/(sqrt(2) sigma_p))

or 0 where no flip was found or sigma_p is 0. With w_low and w_high the shares
of the low and of the high output,

    e_low  = (1 - w_low) 1/2 erfc(Vm/(sqrt(2) sigma))
             + w_low [1 - 1/2 erfc((Vdd + V_mp,low - Vm)/(sqrt(2) sigma))]
    e_high = (1 - w_high) 1/2 erfc((Vdd - Vm)/(sqrt(2) sigma_a))
             + w_high [1 - 1/2 erfc(Vm/(sqrt(2) sigma))]
    p = 1 - (e_low + e_high + f_low + f_high)/2

where f_low and f_high are the fall terms below. With sigma_p = 0 it is the
thermal p. A low output sits on VGND, so it sees
sigma until the supply noise turns on its pull-up. Past its V_mp it has been
pulled up to VPWR, at least Vdd + V_mp, and it reads right only where the
output noise takes it back below Vm. A high output follows VPWR and sees
sigma_a until the supply noise passes its own V_mp, and past it sits on VGND.
Eq. (26) as printed keeps a flipped low output on VGND with noise sigma_a and
counts a flipped high output as a coin. Both put p above the transistors once
sigma_p is a large share of Vdd (tests/noise.test gives 0.7291 against 0.6649
at 0.537 V, sigma 0.315 V and sigma_p 0.4 V by hand). With the printed terms,
the p check at ff on the side models of 91a2080 missed 106 of its 126 supply
points with sigma_p at 0.76 to 0.92 of Vdd, by up to +0.094 (Testing).

Below the nominal Vdd the terms above hold a high output on VPWR and a low one
on VGND. That fails at low supplies, because the inputs stay at their nominal
levels and the cell runs near threshold: hd xnor2_1 B to Y with A low at 0.3 V
holds its high output at 0.171 V with VPWR at 0.24 V, and its low output at
0.067 V with VPWR at 0.2 V, against Vm of 0.107 V (tests/noise.test against a
sweep in 1 mV steps). The fall terms take these outputs from the transistors. A second DC run of each output state and
supply, with the same levels and the n-well tied to VPWR, sweeps VPWR from the
nominal Vdd down by up to 3 V in 20 mV steps and writes the output V_out(d) at
every fall d. Each fall term is the chance, over the falls of the supply
noise, that this output reads on the wrong side of Vm under the output noise,
less the chance that Eq. (26) gives there:

    f_high = sum over the falls d_k of w_k [1/2 erfc((V_out(d_k) - Vm)/(sqrt(2) sigma))
                                           - 1/2 erfc((Vdd - d_k - Vm)/(sqrt(2) sigma))]
    f_low  = sum over the falls d_k of w_k [1/2 erfc((Vm - V_out(d_k))/(sqrt(2) sigma))
                                           - 1/2 erfc(Vm/(sqrt(2) sigma))]

w_k is the integral of the Gaussian of RMS sigma_p against the hat function of
fall d_k, so the sum integrates the bracket, taken linear between falls, over
the falls from 0 to 3 V, the lower half of the supply noise. An output that
stays on its rail gives 0, and so does sigma_p = 0. Where the cell follows its
rails, as at the upper supplies, the terms of Eq. (26) stand, sigma_a with
them. Between two supplies of the DC grid each fall term is that of the two
supplies, each with its own Vdd, Vm and outputs, shared linearly.

Against a DC integration of both output states over the supply and the output
noise, on every judged grid point of the tables of the twelve cells
(tests/cases/review/supply_dc.tcl, reports/review_probes.md), the supply p
holds 0.03 at both corners on the side models of 2026-12-22. At tt 0 of
293225 judged points miss, worst +0.0165 (hdll xnor2_1 B to Y when A at 0.3 V,
sigma 0.25 V and sigma_p 0.3 V), and at ff 0 of 275293, worst +0.0276 (hdll
xnor2_1 A to Y when B at 0.3 V, sigma 0.2 V and sigma_p 0.25 V). The check
against transient noise tests 0.3167 V, 0.537 V and 0.837 V.

The low output of 20 hd and 12 hdll states does not flip within the search at
the upper supplies (hd xnor2_1 A to Y with B high from 1.55 V). Because the
search ends 3 V above Vdd, a crossing beyond it would move p by no more than
1/4 erfc(3/(sqrt(2) 0.8)) = 4.4e-5 at the largest sigma_p. A positive arc
holds its low output with the related pin low. hd nand3b_4 A_N to Y with B and
C at 1.0 V flips at VPWR 1.99 V with A_N at 0 and never with A_N at 1.0 V, and
hd inv_8 flips at VPWR 2.22 V with A at 1.0 V (tests/noise.test, read against
Vm of 458.7 mV). Read against VPWR/2 instead, the same nand3b_4 run flips at
2.032 V (reports/review_probes.md).

The supply p starts from the supplies with a unity-gain pair, sigma from
0.05 V to 0.8 V in 50 mV steps and sigma_p from 0 to 0.8 V in 0.1 V steps,
and its axes are then refined (Side model).

Side model
----------

The side model holds the noise figures, which neither OpenSTA nor Yosys reads.
It is one file per cell and corner, build/sidemodel/CELL__CORNER.lib, in
Liberty syntax, so the project's own Liberty reader reads it back. Each
combinational arc state is a ``noise_arc`` group under its output pin with
related_pin, timing_type, timing_sense, ``when``, the input, output and
fanout-of-four capacitances, the supplies without a unity-gain pair, 1-D
tables of Vm, VIL, VIH, VOL, VOH, NML and NMH over Vdd, 2-D tables of
p_thermal and switching_energy over Vdd and sigma, and a 3-D table p_supply
over Vdd, sigma and sigma_p, written as Liberty writes 3-D tables (one row per
pair of Vdd and sigma). V_mp of each output state is a table vmp_low or
vmp_high over the supplies where the output flipped, beside no_flip_low_vdd or
no_flip_high_vdd for the others and supply_flip_limit for the end of the
search. The later crossings are the tables vmp_return_low and vmp_return_high
over the supplies where the output came back, and vmp_again_low and
vmp_again_high over those where it flipped once more. The reader refuses a
crossing at a supply that lacks the one before it or that does not lie above
it. The outputs under a fallen supply are the 2-D tables supply_fall_low and
supply_fall_high over the Vdd axis of the Vm tables and the fall of VPWR below
the nominal Vdd (supply_fall, from 0), and the reader refuses one whose fall
axis does not start at 0 or differs between the two. After ``bin/mazarc immunity`` each arc state also holds its
noise_immunity_low and noise_immunity_high tables (Noise immunity). Lookups interpolate
linearly on each axis and refuse a point outside the grid. ``make`` copies the
side models to sidemodel/, and signoff's rebuilt check compares the committed
files with those just built.

switching_energy lies on the Vdd axis of the Vm tables and the base sigma
axis. Each p table has axes of its own, refined from those axes and the base
sigma_p axis, without further simulation, until linear interpolation at every
cell centre lies within 0.005 of the formula with Vm and the crossings
interpolated linearly on the Vdd axis of the Vm tables, and the fall terms
shared between its supplies. Each round splits intervals at their
midpoints, rounded to four significant digits. A missed centre splits every axis
whose own error, that of linear interpolation between the centres of the two
cell faces across it, reaches 0.005 divided by the number of axes, or else the
axis of the largest own error. Between two supplies whose output crosses Vm
unequally often, the crossings have a range. One end holds every crossing, with
the search limit standing in at the supply that lacks one, and the other holds
only the crossings both supplies have. A centre there is judged against both
ends, and its Vdd interval is never split. A table that still misses after six rounds, whose
axis would pass 128 points, or whose miss only such a Vdd interval could take
fails the noise stage with the arc state, the centre and its error. p_thermal_centre_error, p_thermal_worst_centre,
p_supply_centre_error and p_supply_worst_centre hold the worst centre of each
table, and p_supply_range_centres counts the centres judged on a crossing range.
The reader refuses a p table whose Vdd axis does not run through every point
of the Vm axis and end where it ends, or has a point across a supply without a
unity-gain pair.

A cell whose side model cannot be built at a corner is left out at that
corner by a row mazarc:noise:LIB:CELL:CORNER of signoff/pending whose reason
gives the measured miss, from the noise stage, the Vm playback or the p check
against transient noise.
``bin/mazarc noise`` still builds it, prints its error or that it builds, and
writes no side model; a cell that fails without a row stops the stage as
before. Because a listed cell that builds is skipped as well, a row stays until
it is removed by hand after the cell passes; the stage's printed line says
when it builds. The immunity, playback, vm and pnoise stages leave the listed cells
out of their selection, and ``bin/mazarc corners`` prints "left out" for their Vm.
At ff hd and hdll xnor2_1 and hdll o2bb2ai_1 are left out because their supply p
misses at 0.3167 V. The misses lie on the positive arcs whose related pin drives
an inner stage, whose high output flips on a rise of VPWR, and there the table
lies 0.015 to 0.027 above the DC integration at 0.3 V and 0.35 V, so the terms
of a rising VPWR before and past V_mp are what is not yet taken from the
transistors (signoff/pending gives the errors).

Noise immunity
--------------

``bin/mazarc immunity`` gives every combinational arc state, for each level of
its related pin, the height of the smallest glitch on that pin that carries the
output across half the supply, against the width of the glitch and the load on
the output. A glitch on a low pin rises from 0 V, and one on a high pin falls
from Vdd. It is a trapezoid with edges of 10 ps, and its width is measured at
half height, from the middle of one edge to the middle of the other, so a
glitch of 0.2 ns has a top of 0.19 ns. The output has flipped when its extreme
over the transient crosses Vdd/2. The transient runs for 0.3 ns after the
glitch, with its step limited to a hundredth of the width and held between
1 ps and 10 ps. Where the output's extreme sits near half the supply it moves
by about 0.1 mV for each mV of height, so a coarser step moves the height by
far more than the bisection resolves (hd mux2i_1 S to Y with A0 high, at
0.33 ns and 18.6 fF: 1.742 V at a tenth of the width, 1.607 V at 1 ps). A
transient whose output moved by more than 10% of the supply and had not turned
back from its extreme by 10% of the supply when the window ended runs again
until 10 ns after the glitch, because its extreme may lie beyond the short
window, and one that still has not turned back fails the stage. The long
window was 2 ns until hdll nand3b_4 B to Y (A_N low, C high) at ss_n40C_1v44
had not turned back 2 ns after a glitch of 0.3188 ns at 15.33 fF near its flip
height.

Each height is found by bisection to 1 mV in at most 12 steps, and both ends of
the bracket are simulated first. A bracket taken from neighbouring points that
does not flip at its high end, or flips at its low end already, is widened once
to 0 V and the full supply. A glitch of the full supply that leaves the output
in its state is recorded as no flip and never given a height, and a glitch of
zero height that flips the output fails the stage. The bisections of a cell
share decks of up to 40 points, so a deck loads the models once for many
heights.

The loads start at fanout 1, 2 and 4 of the related pin, whose capacitance
comes from the side model (Noise). The width axis starts at the narrowest width
at which a glitch of the full supply flips the output at each of those loads,
found by bisection on the logarithm of the width to 1% and rounded up at four
significant digits, and ends at 5 ns, with at most six points in geometric
steps. The side model interpolates heights in 1/width along the width axis
and linearly along the load axis, and a Liberty reader interpolates the same
table linearly along both. Every interval of both axes is then judged at its
midpoint (in 1/width on the width axis) on every line of the other axis, a
width midpoint in both reads, and a midpoint where an interpolation misses a
fresh bisection by more than 2.5% joins its axis. Near the start of the width
axis the height falls steeply with width, so the linear read needs the denser
axis there (hd inv_8 A to Y at tt_025C_1v80, A low: 9.45% above a fresh
bisection at 63.26 ps and 55.67 fF in the tables of 95304ba, whose axis was
refined in 1/width alone). Each round bisects the new grid points first and then the new
midpoints, whose brackets come from the grid. Rounds go on until no midpoint misses, and an axis that would
pass 24 points, or a ninth round, fails the stage. A new point is bracketed by
its neighbours on both axes with 2 mV to spare, because a narrower glitch or a
larger load needs a higher glitch. Note that the plan fixed three loads. With
three, linear interpolation in load missed a fresh bisection by up to 13% near
the start of the width axis (hd xnor2_1 A to Y with B high and A low, at
0.140 ns and 12.9 fF), where the height at the largest load approaches the
supply, so the load axis is refined like the width axis.

The tables go into the side model as noise_immunity_low (a glitch on a low
related pin) and noise_immunity_high (on a high related pin), with the widths
in ns as index_1, the loads in pF as index_2 and the heights in V, and none
for a no-flip entry. A lookup narrower than the start of the width axis,
outside either axis, or next to a no-flip entry is refused. The stage also
writes its cost to build/immunity/CORNER.tcl and the Liberty again (Liberty).

Corners
-------

Mazarc characterises the three corners that both libraries ship:
tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, each a section of the kit's
combined model library, a supply and a temperature (src/kit.tcl). Every deck
of a corner loads its section, sets ``.temp`` and drives VPWR and VPB at its
supply. Before a Liberty of a corner is written, the shipped hd Liberty of the
same corner is read: its default operating conditions must name the corner and
its operating_conditions group of that name must hold the corner's supply and
temperature, or the write fails; its thresholds, derate and units are then
copied (Timing). tests/liberty.test reads all three headers and fails on the
corner name nokit. The noise side models span 0.3 V to 1.95 V at every
corner, so Vm, the margins, V_mp and p compare between corners at one supply
as well as at each corner's own.

``make`` runs the timing stages at each corner in turn (characterise,
offgrid, sample, paths and sensitise, each writing its reports under the
corner's name) and the noise stages (noise, immunity, playback, vm and pnoise)
at the corners of NOISE_CORNERS in the Makefile, tt and ff; then signoff on
both full libraries with a [[corner]] entry for each corner, and
``bin/mazarc corners``, which reads the side models of inv_8 and xnor2_1 at
tt and ff and the median error against the kit's tables of each corner from
signoff's report of each full library (build/signoff/LIB_full/report.json),
and writes reports/corners.md. A corner left out of sign-off keeps its
[[corner]] entry without a lib, and its row LIB_full:liberty:CORNER/present
in signoff/pending gives the reason: ss in both libraries and ff in hdll (see
below). CI characterises tt afresh; signoff/hd.toml judges the hd ff sample
that ``make`` commits (liberty/mazarc_hd__ff_100C_1v95.lib, written by
``bin/mazarc sample``) as it is, beside the fresh tt one, and the rebuilt
comparison covers the tt files alone.

At ss_n40C_1v44 the cells reach their low supplies in a state that tt and ff
never show, and the first runs of the corner found five faults, each mended
with a test (tests/noise.test, tests/timing.test, tests/check_vm.test,
tests/immunity.test, tests/flow.test) and described where it belongs: an
output behind an inner stage that moves after the deck window (Timing, the
latency), a time step from the slower output edge (Timing), a supply where
Vout meets Vin other than once between the unity-gain points (Noise), a
playback supply below an arc state's lowest supply with a pair (Checks), and
an output near its flip height that had not turned back 2 ns after a glitch
(Noise immunity). After those, the noise of ss still missed, in a run on
2026-12-21 with the supply terms of Eq. (26) as printed: p against transient
noise at 19 of 109 judged points, mostly at 0.537 V and for supply coupling, the p_supply table of four cells in a Vdd interval between a supply
at which V_mp was found and one at which the output never flipped within 3 V,
which the refinement does not split, and the Vm playback of one arc state. So
``make`` runs the noise stages only at tt and ff (NOISE_CORNERS in the
Makefile), writes the ss sample without noise immunity tables, and the ss
noise stands in signoff/pending with these errors.

hd at ss is left out of sign-off for its median error against the kit's ss
tables, 26.80% against the bound of 25%, while signoff's own runs agree with
its tables. hdll at ss and ff is left out because signoff runs ngspice in the
compatibility mode hsa that the kit's spinit sets, and Mazarc's decks run in
ngspice's default mode, in which the hvt PMOS of hdll gives other delays (one
hdll inv_8 point at ss: 71.98 ps in the default mode, 80.07 ps in hsa). Both
stand in signoff/pending with their measured errors.

Every figure of the corners, the noise figures included, comes from decks run
in ngspice's default mode, and the mode moves more than the hdll timing. With
its decks in hsa (the kit's spinit lines), the playback of the committed noise
immunity tables misses the 5% bound: at ff the hd xnor2_1 tables of A to Y
when B and B to Y when A with the input low, where the narrowest widths meet
the largest loads, and hd o2bb2ai_1 A1_N to Y and hdll mux2i_1 S to Y when
A0&!A1; at tt that hdll mux2i_1 state alone. Leakage and internal energy at ff
differ as well. The Vm, V_mp and p figures were not run in hsa. The row
mazarc:decks:ngbehavior_hsa of signoff/pending gives the measured figures,
and the README's Corners table the count of reads over the bound.

Checks
------

``bin/mazarc offgrid`` reads the written Liberty back and simulates each timing
group at eight fixed positions (tests/cases/offgrid_points.tcl) and one point
at 0.3 of the last interval of both axes. A position names an interval of each
axis by its share of the intervals and a fraction inside it. In both axes of
the written grid every point must lie between 0.2 and 0.8 of its interval and
outside 0.45 to 0.55, where the fit simulated the midpoint, and a point that
breaks this is refused. The table must agree with the slowest state its
``when`` allows within 5% or 2 ps, whichever is larger, at every point, where
each transition is the largest of the allowed states. A three-state group is
compared edge by edge with the state that gives that output edge, simulated by
the same enable and turn-off decks as the tables. A disable group is judged at
the slews of the positions alone, and its scalar transitions are not judged.
signoff notes that it does not simulate three_state_disable entries, so for
the disable tables this check is the only comparison with ngspice at points
the fit never saw. All states of a group share
one deck. This is an accuracy gate, so a miss fails CI. The check also fails
when it judges no point, when an arc derived from the netlist has no timing
group in the written Liberty, and on a timing type it cannot judge.

``bin/mazarc vm`` plays the side model back against the transistors. At the
supplies 0.512 V, 1.137 V, 1.537 V and 1.923 V, which lie off the 50 mV grid and
include one in its last interval, a fresh sweep of the related pin finds VIL
and VIH, and Vm is solved again by a 30-step bisection between them. A supply
below an arc state's lowest supply with a unity-gain pair around Vm (0.45 V to
0.55 V at ss_n40C_1v44) is not played back and is named in the report, and at
least three supplies must remain, one of them in the last interval. Each must
agree with the side model's interpolated Vm within 15 mV. A supply without a
unity-gain pair, or a bracket without a sign change of Vout - Vin, fails the
check. The bracket comes from the transistors and not from the side model, so
a cell whose Vm has moved far is still judged on its distance. At the same
supplies the check reads p from both written p tables at sigma and sigma_p of
(0.125, 0.55), (0.325, 0.15), (0.575, 0.35) and (0.775, 0.75) V, which lie off
both base grids, differ in each pair, and include a pair in both last
intervals. Note that the refined axes of some supply p tables hold 0.125 V of
sigma and 0.15 V of sigma_p as grid points, so there the read-back reads a
grid value, and only the transient-noise check below keeps its points off
every refined axis.
Each must agree within 0.03 with p computed afresh from the side model's own
interpolated Vm and crossings, so a writer that swaps the sigma and sigma_p axes
fails even where the table keeps its shape (tests/check_vm.test). The check reads
the normalised netlist in build/ as the stages left it, and does not write it
again. This is an accuracy gate, so a miss fails CI. The check writes
reports/noise_CELL_CORNER.md with Vm, VIL, VIH and the margins of both libraries
against Vdd and the playback errors, and reports/noise_CORNER.md with every arc
state of the twins side by side at 1.8 V and 0.6 V, where differences in Vm
above 50 mV are listed. In CI it runs on inv_8 and xnor2_1 of both libraries
(tests/cases/ci_noise_sample.tcl), and under ``make`` on all twelve cells.

The deliberate test bug tests/faults/xnor2_pmos_length.tcl doubles the length
of the PMOS on A in the input NAND of hd xnor2_1 after the side model has been
written. It is the fault xnor2_pmos_length of signoff/hd.toml, whose command is
the Vm playback of hd xnor2_1. With it, Vm of A to Y with B high moves by 78 to
94 mV at the four supplies (83.98 mV at 1.923 V), and 4 of the 16 points miss.

``bin/mazarc playback`` plays the noise immunity tables back. Each table is
read at three points, at 0.3 of the first interval of the width axis (in
1/width) and 0.7 of the last load interval, at 0.7 of the last width interval
and 0.3 of the first load interval, and at 0.7 and 0.3 of the middle
intervals, and each height must agree within 5% of a fresh bisection from 0 V
to the full supply. These points lie off both axes and off the midpoints that
the refinement simulated, and a fraction outside 0.2 to 0.8 or inside 0.45 to
0.55 is refused. Every no-flip entry is simulated again with a glitch of the
full supply and must not flip. The noise_immunity groups of the written
Liberty in build/liberty/ are read as a Liberty reader reads them, linearly in
width and in load, at the same three points, at the middle in width of the
first width interval and 0.7 of the last load interval, at the middle in width
of the second width interval and 0.3 of the first load interval, and at the
fixed points of tests/cases/immunity_liberty_points.tcl that fall on the
tables judged, each within 5% of a fresh bisection. This is an accuracy gate,
so a miss fails CI. signoff notes that it does not simulate noise_immunity
entries, so this check is the only comparison of the tables with ngspice.
The check also fails on a missing or garbled side model, on a side model
without the tables, and when it judges no point. It fails on a missing
written Liberty, on units other than ns and pF, on a noise_lut_template over
other variables or one the library does not define, on a group that no arc
state owns, on a group missing where the side model's table holds no no-flip
entry, and on a fixed point that matches no table or lies outside its axes. It writes
reports/immunity_CORNER.md with the heights of every arc state at 50 ps,
200 ps and 1 ns at fanout 2, the twins side by side at 0.5 ns, every playback
point and the cost of the stage. In CI it runs on inv_8 and xnor2_1 of both
libraries, and under ``make`` on all twelve cells. tests/immunity.test checks
one height of the committed hd inv_8 side model in a deck of its own with a
PULSE source: a glitch 2% higher flips the output and one 2% lower does not.
It checks the linear read of the committed hd CI sample Liberty at the first
fixed point in the same way, and that a fresh bisection there finds the table
of 95304ba more than 5% high when read linearly
(tests/cases/check_immunity/inv_8_inverse_only.lib).

``bin/mazarc pnoise`` checks p against transient noise in ngspice. One deck
holds every arc state of a cell that has a point at one Vdd, so one model load
serves all its copies. Each arc state has a noiseless reference copy whose
related pin toggles at every instant, with its own supply source and an
external load of four times the related pin's capacitance, so that with the
output capacitance it carries the fanout-of-four load of the side model. The
copies of a point are placed as the coupling requires. An arc state whose side
model starts above the Vdd of a set (at ss_n40C_1v44 the lowest supply with a
unity-gain pair around Vm is 0.45 V to 0.55 V, above 0.537 V) has no Vm there
and is not run at it; the report lists each such state.

==================  ==========================================================  ===================
coupling            noise source                                                p read from
==================  ==========================================================  ===================
input               in series with the related pin's driver, on a cell copy    p_thermal (sigma)
                    of its own
output              in series between the reference's output and the          p_thermal (sigma)
                    sampled node, which carries no load
supply and output   on VPWR and the n-well of a cell copy of its own, and in    p_supply (sigma,
                    series at its output                                        sigma_p)
==================  ==========================================================  ===================

Every noise source is a trrandom source of type 2 (Gaussian, mean 0) that holds
each value for the hold time NT, the latched noise of the reference work.
ngspice 45 seeds trrandom only from ``.options seed=N`` in the deck, because
``set rndseed`` inside ``.control`` comes after the sources are built, and a
trnoise source follows no seed at all. N is the CRC-32 of the deck's name, so
a deck repeats its samples on every run (tests/check_p.test runs one deck
twice) and two decks differ. Each copy runs 2000 instants, and a point has
two copies (4000 samples, a standard error of 0.0077 at p = 0.6). The related
pins toggle half a step delay before the sources change, because trrandom sets
no breakpoint.

NT is the larger of 1 ns and five times the longest time, over the arc states
of the deck and both input edges, that the output takes to cross Vm after its
related pin steps from a rail to Vm and 10 mV beyond it, with the same load.
Note that the full-swing delay is far shorter, because an input that rests
near Vm moves the output slowly. The step run looks 10 ms ahead. Where an
output does not cross Vm within that horizon, input coupling is not validated
at that Vdd, its points are not run, and the other couplings, whose inputs
swing from rail to rail, hold for five times the horizon. Every hold is
sampled at its end, just before the next change of the sources. An instant is
correct when the copy's sample read against Vm of the side model lies on the
same side as the reference's output. The reference must read the level that
the logic gives for its input, or the deck fails as not settled within the
hold.

The output and supply copies share the long hold, although their inputs swing
from rail to rail. A probe of the CI sample at 0.837 V on 2026-12-21, with
scripts that were not committed, ran them on a hold of max(1 ns, 5 times the
full-swing crossing), 17.8 ns to 115.7 ns against NT of 31.7 us to 115.9 us.
The output points kept their p within 2.3 standard errors. The supply points
fell by 0.07 to 0.12, 8 to 20 standard errors, in the high output state,
because a rise with VPWR pulled low does not finish within a few full-swing
delays. A deck of the output copies alone on the short hold saved no CPU,
because in the shared deck they are only sources on the references, so every
copy keeps NT.

The time step is bounded by NT/5, and ngspice's truncation-error factor trtol
is 100 instead of its default of 7, which makes a deck more than twice as
fast. On hd xnor2_1 at 0.837 V over 100 instants of its 24 copies and 4
references, against a run bounded by NT/100 at the default trtol, 1 of 2800
readings fell on the other side of Vm, and 6 with the bound of NT/5 at the
default trtol (tests/cases/review/p_step.tcl). A reading on the other side
is one whose input noise left the output near Vm at the end of the hold, so
such a difference moves p by a few in ten thousand.

The tested points are a fixed list in tests/cases/pnoise_points.tcl. Each set
gives one point of input and one of output coupling and several supply points
to every arc state at its Vdd. Beside a supply point with sigma_p near sigma,
each set holds supply points with sigma_p at 0.76 to 0.92 of Vdd (0.6333 V and
0.7667 V at 0.837 V, 0.4333 V at 0.537 V), where a share of the supply samples
flips the output and the flipped terms decide p. The set at 0.3167 V holds
supply points of sigma 0.0667 V to 0.1167 V and sigma_p 0.1667 V to 0.2667 V,
where the cell under a fallen supply runs near threshold and the fall terms
decide p. Every point must lie between a tenth and nine tenths of its interval on each axis of
the table it reads, with sigma and sigma_p at least 5 mV apart, so a writer that
swaps two axes fails. p is read from the written tables by the side model's
own lookups. Every point with 0.6 < p < 0.95, by the table or by the
simulation, must agree within 0.03 absolute. Points outside that window are
reported and not judged. This is an accuracy gate, so a miss fails CI, and the
check fails when it judges no point. In CI it runs on inv_8 and xnor2_1 of both
libraries at 0.3167 V and 0.837 V, and under ``make`` on all twelve cells at
0.3167 V, 0.537 V and 0.837 V. A set at 1.237 V was tried under ``make`` and dropped, because the
decks of o2bb2ai_1 alone took 50 to 59 minutes each with eight runs sharing
the machine.

The report, reports/pnoise_CORNER.md with a PNG of the error histograms under
build/reports/, also gives for every point the simulated and table p of each
output state (the two halves of the formula), for supply points the p that
sigma_a in both terms of the thermal formula would give, and one ungated run
with trnoise sources in place of trrandom on each coupling of hdll inv_8. The
energy gap compares the supply energy of the reference copies per switching
step, from the integral of their supply current, with E = 4 C sigma^2
[erfinv(2p - 1)]^2 at the simulated p of each output point, both with the
leakage over the hold and without it. The leakage is read from the supply
charge over the last tenth of each hold. The energy comes from a deck of the
references alone, 20 instants at ngspice's default trtol with the step bounded
by NT/10, because the loose tolerance of the p decks put the supply energy of
hd inv_8 at 28.95 fJ a step, where half of C_fo4 Vdd^2 gives 25.38 fJ
(tests/check_p.test holds the energy deck within 10% of that). The gap is
printed beside the 7% of the reference work (Probabilistic CMOS Switch
Realization by Exploiting Noise, Section 4.3.1) and never gated.

The deliberate test bug tests/faults/linear_sigma_sum.patch adds sigma and
sigma_p linearly inside Eq. (26), where sigma_a enters the term of a high
output that the supply noise has not flipped. It is the fault linear_sigma_sum of
signoff/hdll.toml, which rebuilds the side model of hdll inv_8 and runs the p
check on it. Its point, linear_sum_fault, lies near sigma = sigma_p and
Vdd = 3 sigma, where the linear sum moves p the most (about 0.04), and carries
eight copies (16000 samples, a standard error of 0.0024 at p = 0.9).

``bin/mazarc pending`` prints signoff/pending and fails when a row stands
under one of the project's own accuracy gates, all of which are built (unseen
points, timed paths, Vm playback, p read-back, p against transient noise and
noise-immunity playback). A gate marked unbuilt would allow a row only as not
built yet. A row
is under a gate when its key is the gate's name, or that name followed by a
colon and an item. The kit median and the delay and slew of signoff's arcs
check are refused as pending rows by signoff itself.

Sign-off of each Liberty is ``signoff run`` on signoff/hd.toml and
signoff/hdll.toml. It reads the files with OpenSTA and Yosys, compares the
logic, delay and slew against its own ngspice runs, compares the median error
against the kit's tables, and compares capacitance, leakage and energy within
a factor of 1.35. The project's tests compare capacitance, leakage and energy
at one point with a hand calculation or a second simulation, because a factor
of 1.35 cannot see two swapped states whose values differ by less.

Mapping and timed paths
-----------------------

``bin/mazarc paths`` maps a small design on each written library with Yosys,
times its paths in OpenSTA and simulates the same paths on the transistors in
ngspice. The designs are in yosys/, and each instantiates einvp_1 by name as a
bus driver whose output drives a primary output alone.

=====================  ==================================================  ======================
design                 logic                                               mapped on
=====================  ==================================================  ======================
compare_select.v       4-bit equality chain, inverting selector bank on    full libraries (``make``)
                       a shared select, two and-or-invert terms with
                       inverted inputs, bus driver
parity_gray.v          parity tree, Gray-to-binary converter, one NAND     CI sample
                       term with an inverted input, bus driver
=====================  ==================================================  ======================

Yosys 0.69 maps with ``abc -liberty`` on the written Liberty. ABC refuses a
library without a buffer and a two-input NAND, and the working set has neither
(design review, row 23). The mapping therefore gives ABC a second Liberty of
tie views, xnor2_1 with A high as the buffer and nand3b_4 with A_N low as the
NAND, each with the timing group of its tied state and with no when. A techmap
puts the written cell back with the tied pin on a constant, and the check fails
on any cell of the mapped netlist that the written Liberty does not hold. For
the same reason the CI sample holds nand3b_4, because inv_8 and xnor2_1 give no
NAND. Yosys then proves the mapped netlist equal to the RTL. Both are flattened
onto the functions that ``read_liberty`` takes from the written file, the bus
driver becomes logic by ``tribuf -formal``, and ``sat -verify`` must prove the
assertion of their miter.

The check writes the wires of the mapped design as a SPEF file. Every net with
a driver and a load gets 1 fF and 0.5 fF a load, split evenly over its load
pins, and 10 ohm from the driver to each load pin. OpenSTA reads the Liberty,
the netlist and the SPEF, sets an input transition of 0.1 ns on every input and
a load of 5 fF on every output, and reports up to 1000 paths to each endpoint,
one for each sequence of pins (``-unique_paths_to_endpoint``). Paths are taken
in order of arrival: the longest that can be sensitised, then the longest
through each cell kind not yet on a chosen path, then the longest left until
eight are chosen. A path can be sensitised when a vector of the other inputs
makes every net on it switch as its launching input switches, holds every other
input of its cells steady, and leaves no net on it floating. The vector of
smallest index is found by evaluating the mapped netlist bit-parallel with the
functions derived from the transistor netlists. Paths through the enable pin of
the bus driver are not timed, because a disabled output has no path delay, and
the three-state arcs are judged by the unseen-point check.

Each chosen path is timed in OpenSTA from a rise and from a fall of its
launching input, with every other input held at its vector by
``set_case_analysis``, so that the when group of each cell's state is the one
timed. The edges OpenSTA reports along the path must be those the vector gives.
OpenSTA 3.1 marks the timing edges that the case values turn off as disabled by
constant (the arcs of a held side input, and the when groups of the other
states), yet its delay calculator still merges their slews into the driven pin.
The script therefore disables every edge that OpenSTA reports as disabled by
constant with ``set_disable_timing`` while it times that path. Without that
step, the hdll CI sample's path from g2 through four xnor2_1 and the bus
driver, launched by a rise, came to 1.3681 ns against 1.2398 ns in ngspice
(+10.3%), with 0.460 ns of slew at the first xnor2_1 output, and with it 1.2291
ns (-0.9%) and 0.208 ns. OpenSTA then writes an SDF of the design under the
same case values, and a fresh OpenSTA run reads the netlist and that SDF with
no SPEF and times the path again. ngspice runs the normalised netlists of the
same cells with the same wires and loads, the case values on the other inputs
and a straight ramp of 0.1/0.6 ns from rail to rail at the launching input, at
a step of at most 2 ps, and measures from 50% of the input to 50% of the
endpoint.

============================================  ==========================
figure                                        bound
============================================  ==========================
OpenSTA arrival against ngspice's delay       10% of ngspice's delay
arrival after the SDF is read back            0.5 ps
OpenSTA output on the SPEF, SDF and reports   no warning, no line that
                                              the check cannot read
============================================  ==========================

The path delay is an accuracy gate, so a miss fails CI. A path that ngspice
does not switch fails on its failed measure and is never given a delay. The
check writes reports/paths_DESIGN_CORNER.md with each path, its case values,
both arrivals, ngspice's delay and the error. The designs keep the bus on a
port alone.

tests/check_paths.test recomputes the longest path of parity_gray on the
committed hd sample by hand. Each stage's delay and transition are looked up
in the timing group whose when holds for the vector, at the slew and load
OpenSTA reports. The sum must agree with OpenSTA's arrival within 1 ps, every
delay within 1 ps, and every transition within 10%, because OpenSTA takes a
driver's slew from its own driver model on the reduced RC load, which lay up to
2.3% from the table at the total capacitance there. Another state's transition
differs by a factor of about two, so a slew taken from the wrong group fails.

