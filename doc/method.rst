Method
======

OxSyncSheet measures a cell in one libngspice session per cell and process
corner. The session loads the kit's device models from
``libs.tech/combined/sky130.lib.spice`` once, and the testbench contains the
cell's layout as ``signoff extract`` writes it, with C-only parasitics. Every
later change of stimulus, supply or load is an ``alter``, and every change of
temperature is an ``option temp``. After each analysis the session reads back
the temperature probe (``Btemp ntemp 0 V=temper``), the supply and the load,
and a run whose read-back differs from its operating point fails with both
values in the message.

The testbench is ``src/oxsyncsheet/decks/testbench.sp.j2``. It contains a copy
of the extracted subcircuit whose latch nodes are added as ports, and a
voltage-controlled switch with an offset source across each latch. The
switches stay open (1e13 ohm) except in the latch release. The nodes come from
the cell table and are checked in code to exist and to drive each other
through a CMOS inverting stage.

Input edges are straight ramps whose 20% to 80% time is the slew. Delays are
taken between 50% crossings and output slews between 20% and 80%, the
thresholds of the kit's Liberty header.

Clock-to-Q tables
-----------------

The index is log-spaced over 10 ps to 1.5 ns of clock slew and 0.5 fF to
162 fF of load, seven points each. One transient stores a 1, a 0 and a 1, and
the last two clock edges give ``cell_fall``, ``fall_transition``,
``cell_rise`` and ``rise_transition``. The halfway point of every interval is
simulated along the first and last row and column of the table. Where straight
interpolation between the neighbours misses by more than 2.5% or 1 ps (half
the sign-off bound), the halfway point is added to that axis and the check
repeats, at most three rounds.

Pin capacitance is the charge drawn from the pin's source during an edge,
divided by the supply, for the rising and the falling edge.

Setup and hold
--------------

Both are found by bisection on the data arrival to 1 ps at the load of
3.43 fF. Each of the four tables (setup and hold of rising and falling data)
starts on a 3 by 3 grid of clock and data slews (10 ps, 122.5 ps and 1.5 ns).
The first point of the grid starts from a 1 ns bracket, and each later point
starts from its neighbour's value with a 20 ps bracket that is shifted outward
and doubled while it does not hold.

Each table is then refined on its own index. A round takes the halfway point
of every interval of the clock slew axis on every data slew of the table, and
then the halfway point of every interval of the data slew axis on every clock
slew. A halfway point is tested by two runs, at the ends of half the bound
(2.5% or 1 ps, whichever is larger) around the straight-line value of its two
neighbours, so the test does not depend on the 1 ps resolution of a
bisection. When one line misses, the point joins the axis and is bisected on
every line from the same bracket. The round then tests the centre of every
cell that no halfway point split, by the same two runs around the mean of the
cell's four corners, and where a centre misses, both of its halfway points
join their axes. A round that adds no point ends the refinement, and so does
the fifth round. The nominal clock-to-Q of a new clock slew is measured as on
the grid.

ngspice can stop a run with a timestep too small on the branch of the 0 V
source in series with a release switch, which is open in these runs. A run
of the refinement or of the check below that stops so is made again with the
data 1 fs further from the clock, at most three times. The shift is far below
the resolution and can only let the run pass sooner. The refinement lists
each such run under ``retried`` in its table of the record, and the check
prints it.

A setup run passes when the output switches to the new value no later than
1.1 times its nominal clock-to-Q (data settled 0.5 ns before the ramp) and
ends within 10% of the supply from it, with no crossing back. A hold run
starts with the output at the new value, stores the old value at the sampling
event, and passes by the same push-out and settling rule while the data moves
to the new value after the event.

The written tables are checked between their points by the
``constraints_dfxtp_1`` bench of signoff (``make replay-constraints``), at
both written corners. At the halfway point of every interval along every row
and every column and at the centre of every cell, two direct runs at the ends
of 5% or 2 ps around the table's bilinear value must pass at the late end and
fail at the early end. A point that does not is bisected, and its error is
printed. Where the refinement ended with a round that added nothing, the
check's points are points that it tested at half the bound. Where it ended
by the round count, the intervals and cells that the last round made were
never tested.

The records of the written corners, with their constraints section made
again by ``make batch``, hold these tables (clock by data slews). Every table
reached the round count with points added in its fifth round. The check, run
by ``signoff sim signoff/oxsyncsheet.toml constraints_dfxtp_1`` on the
libraries written from these records, found no point beyond the bound.

.. list-table::
   :header-rows: 1

   * - corner
     - setup, rising / falling data
     - hold, rising / falling data
     - constraint runs
     - check points, misses
   * - tt_025C_1v80
     - 17 by 9 / 17 by 9
     - 10 by 14 / 10 by 10
     - 5,617
     - 1,450, 0
   * - tt_100C_1v80
     - 15 by 9 / 17 by 9
     - 10 by 14 / 11 by 12
     - 5,775
     - 1,490, 0

On the libraries written before the refinement, on the 3 by 3 grid alone,
the same check found 38 of 64 points beyond the bound at tt_025C_1v80 and 35
of 64 at tt_100C_1v80, the worst at 16 and 15 times the bound (setup of
falling data at 811.25 ps of clock slew).

Metastability sweep
-------------------

The sweep variable Delta is the data's 50% time minus the sampling event's
50% time, at 122.5 ps of data and clock slew and 3.43 fF of load. The latch
release runs first, and the observation window is the nominal clock-to-Q plus
30 release taus.

Every run is timed on the master latch, as the paper Product Level MTBF
Calculation times node B of the master latch (section II). The master time of
a run is the last time, over the whole run, at which the difference of the two
master nodes of the cell table crosses half the supply, signed from the
sampling event. A master that flipped before the clock edge therefore has a
negative time, and one that never reaches half the supply has none. The
output's last 50% crossing after the event (Q's time) is stored beside it for
every run. Q's time is not used by the model, because the transparent slave
drifts while the master hovers: Q crosses 50% at a master difference that
shrinks as the hover grows, and Q's slope over the measurable range falls
below the latch's own time constant. The steps are:

1. The nominal clock-to-Q is Q's time with the data at the setup arrival of
   the same slews.
2. A coarse sweep in 20 ps steps from the setup arrival brackets the capture
   boundary, where the output stops taking the new value within the window.
   At a slow point the step stretches with the pace described below, and the
   bracket is then halved to 20 ps or less. The data edge's window is fixed
   on that bracket (see Time steps), and both of its ends are run again.
3. Bisection under that window narrows the bracket to 1e-19 s, or stops when
   a halving leaves both the master and the output time unchanged. The final
   bracket is the noise floor and its midpoint the boundary Delta0.
4. One run on each side of Delta0 at Tdc = 1e-10 s chooses the late side, the
   side whose master time is later. A run whose master never crosses counts
   as the earliest, and this is the only place where a missing master
   crossing is an outcome (the miss-side run of dfxtp_1 at tt_025C_1v80 never
   crosses). Both runs are stored in ``side_times``. The last bisection runs
   do not decide the side, because they lie too close to the boundary.
5. The deep sweep runs four points per decade of Tdc from 1e-10 s down to one
   hundred times the noise floor on the late side. Its first point is the side
   run, which has a master crossing because its side was chosen as the later.
   Any deeper run without a master crossing fails the record with its point
   and Tdc. A deep run that lands on the wrong
   side of Delta0 shows that the simulator's own noise reaches that Tdc. The
   sweep then stops, and the points below one hundred times that Tdc are kept
   in the record as ``below_floor`` but are not fitted.
6. The reference is the master time of the shallowest timed point, stored
   with its Tdc, and Textra is a run's master time minus the reference.
7. The convergence check bisects again at half the time step, from a bracket
   of 1e-15 s around Delta0 that widens tenfold up to the agreement bound,
   and repeats the three deepest points. The boundary, the master's tau over
   those points and their Textra must agree within 2% or 1 ps, or the record
   fails. A sweep with fewer than three timed points fails too. The
   reference point is timed at half the step as well and stored as the
   convergence's ``reference_time``, outside the check, so that a miss can
   be read as a moved reference or a moved tail.

Time steps
----------

The maximum time step of every transient is set by time, through
libngspice's synchronisation callback (``ngSpice_Init_Sync``): before each
step ngspice passes the proposed step to the callback, which shortens it to a
step rule's limit and counts the steps. A rule has a fine step inside
windows and a coarse step elsewhere, and a coarse step that would cross into
a window ends at its start. The windows are fixed by the stimulus: around
every input edge the ramp and one ramp width on each side, and the capture
after the sampling clock edge, up to the nominal clock-to-Q after its 50%
point. In the sweep the data edge's window is fixed once the boundary is
bracketed, as described below, so that the pattern of steps does not move
with Tdc.

* The clock-to-Q and constraint runs step at 5 ps in the windows and at
  5 ps times the pace elsewhere. Their capture span starts at 1 ns after each
  clock edge and doubles, up to eight times, until every output crossing
  that the run measures lies inside it. At the nominal point the two steps
  are equal, and the runs are stepped as before.
* The sweep steps at the master release tau over 73 outside the windows,
  with no cap, and at one sixteenth of the slew inside them, 7.66 ps at
  122.5 ps (``metastability_maxstep`` and ``metastability_edge_step`` in
  the Liberty). At tt_025C_1v80 the hover step is 1.0014 ps, below the edge
  step, so that point is stepped at 1.0014 ps throughout and has no windows.
* The data edge's window is fixed once the coarse bracket has been halved,
  on the edge's own window, to 20 ps or less. This width is absolute and
  never scaled by the pace, because a paced coarse step is 199 ns at
  tt_n40C_1v00. The window spans the bracket widened by 1e-10 s on each
  side, and both ends of the bracket are run again under it before the
  bisection starts from them. The bisection, the side choice, the deep sweep
  and the convergence runs then all step on that window, and it is stored
  per data edge, relative to the sampling event, as ``data_window`` in the
  record and as ``metastability_window_early_rise`` and
  ``metastability_window_late_rise`` (and the fall pair) on the data pin.
  The replay builds its boundary confirmation and its points on the stored
  window, and the V/T replay fixes its own window by the same steps.
* A run whose rule plans more than 30,000 steps is refused before it
  starts. The same check is made right after the nominal run for a
  convergence run at half the step, with the data edge's window at its full
  width, so that a sweep that could not finish is refused before its
  bracket. Because the hover step follows the release tau, a half-step run
  plans about 4,600 steps at every point whose hover step is above the edge
  step (30 taus at tau/146 are 4,380 steps, and the windows add the rest).

The simulator options are ``reltol=1e-5 vntol=1e-9 abstol=1e-15`` for every
run, not only the sweep. The options and the edge step were chosen by a rule
fixed before the study set was run: the candidate that gives the most edges
with a model (a sweep that passes the convergence check and a fit that gives
tau and Tw) on the set below wins, provided that it keeps tt_025C_1v80 within
0.1% in tau and 1% in Tw of the reference candidate (``reltol=1e-3`` with
slew/8, the earlier rule) and plans no run above the step budget. Among
candidates with as many edges, the one whose runs take fewer steps over the
whole set wins. Each point was measured as a grid point, one session a
point, by ``tools/rule_study.py run --jobs 7``, on the tree with the shared
window and the uncapped hover but before the fix of the step callback at PWL
corners described below. Each cell gives the fitted tau and Tw in ps, or why
the edge has no model. 1e-5* stands for ``reltol=1e-5 vntol=1e-9
abstol=1e-15``.

.. list-table:: Study set of the options and edge step (dfxtp_1, grid stimulus, both data edges)
   :header-rows: 1
   :widths: 22 8 17 17 17 17

   * - point
     - edge
     - 1e-3, slew/8
     - 1e-5*, slew/8
     - 1e-3, slew/16
     - 1e-5*, slew/16
   * - tt_025C_1v80
     - rise
     - 72.37 / 72.2
     - 72.4 / 71.7
     - 72.37 / 72.2
     - 72.4 / 71.7
   * - tt_025C_1v80
     - fall
     - 71.08 / 147
     - 71.11 / 146
     - 71.08 / 147
     - 71.11 / 146
   * - tt_025C_1v20
     - rise
     - 4585 / 4.36
     - 4577 / 4.75
     - 4585 / 4.4
     - 4584 / 4.39
   * - tt_025C_1v20
     - fall
     - 4556 / 5.95
     - 4555 / 5.97
     - 4556 / 6.24
     - 4554 / 5.98
   * - tt_070C_1v20
     - rise
     - 1338 / 7.69
     - 1338 / 7.71
     - 1330 / 8.26
     - 1339 / 7.59
   * - tt_070C_1v20
     - fall
     - Textra at 3.16e-17 s moves at half step
     - 1341 / 5.52
     - 1344 / 5.92
     - 1343 / 5.94
   * - tt_125C_1v80
     - rise
     - Textra at 3.16e-17 s moves at half step
     - 51.23 / 257
     - Textra at 3.16e-17 s moves at half step
     - 51.23 / 257
   * - tt_125C_1v80
     - fall
     - 50.93 / 478
     - 50.95 / 476
     - 50.93 / 478
     - 50.95 / 476
   * - tt_n40C_1v40
     - rise
     - Textra at 3.16e-17 s moves at half step
     - tau moves at half step
     - 5934 / 1.22
     - 5936 / 1.21
   * - tt_n40C_1v40
     - fall
     - 5685 / 0.982
     - 5690 / 0.97
     - 5689 / 0.984
     - 5688 / 0.986
   * - ss_125C_1v60
     - rise
     - 136.1 / 51.2
     - 136.1 / 51.1
     - 136.1 / 51.2
     - 136.1 / 51.1
   * - ss_125C_1v60
     - fall
     - tau moves at half step
     - 132.5 / 109
     - tau moves at half step
     - 132.5 / 109
   * - ff_125C_1v56
     - rise
     - tau moves at half step
     - tau moves at half step
     - tau moves at half step
     - tau moves at half step
   * - ff_125C_1v56
     - fall
     - Textra at 3.16e-17 s moves at half step
     - 59.31 / 251
     - Textra at 3.16e-17 s moves at half step
     - 59.31 / 251
   * - ss_n40C_1v28
     - rise
     - wrong side at 5.62e-12 s
     - Textra at 1.78e-17 s moves at half step
     - fit refused (regime)
     - 1.348e+05 / 1.05
   * - ss_n40C_1v28
     - fall
     - wrong side at 5.62e-12 s
     - 1.374e+05 / 1.11
     - wrong side at 1e-11 s
     - 1.374e+05 / 1.11
   * - ss_n40C_1v35
     - rise
     - 5.557e+04 / 1.02
     - 5.556e+04 / 1.03
     - 5.552e+04 / 1.04
     - 5.559e+04 / 1.04
   * - ss_n40C_1v35
     - fall
     - 5.677e+04 / 1.3
     - Textra at 3.16e-17 s moves at half step
     - 5.683e+04 / 1.29
     - 5.679e+04 / 1.28
   * - ss_n40C_1v40
     - rise
     - Textra at 3.16e-17 s moves at half step
     - Textra at 3.16e-17 s moves at half step
     - 3.06e+04 / 1.03
     - Textra at 3.16e-17 s moves at half step
   * - ss_n40C_1v40
     - fall
     - 3.102e+04 / 0.474
     - 3.095e+04 / 0.447
     - 3.101e+04 / 0.475
     - 3.098e+04 / 0.483
   * - ss_n40C_1v44
     - rise
     - 1.92e+04 / 0.87
     - 1.922e+04 / 0.818
     - 1.922e+04 / 0.92
     - 1.922e+04 / 0.93
   * - ss_n40C_1v44
     - fall
     - 1.839e+04 / 0.874
     - 1.85e+04 / 0.786
     - 1.839e+04 / 0.874
     - 1.854e+04 / 0.813

The candidates gave 13, 17, 16 and 20 edges with a model, in the order of
the table, and 11.09, 11.49, 11.41 and 11.56 million steps over the set. The
1e-5* set with slew/16 moves tt_025C_1v80 by +0.034% (rising data) and
+0.036% (falling data) in tau and by -0.64% and -0.30% in Tw, and was
chosen. At ss_n40C_1v40 with rising data the deepest Textra values of the
full and the half step fall into two groups 20 to 23 ns apart under every
candidate except 1e-3 with slew/16, and whether the full or the half step
lands in the later group changes with the candidate. The pass of 1e-3 with
slew/16 there shows only that two step sizes agree. The case is kept in
``tests/cases/sweep_dfxtp_1_ss_n40C_1v40_rise.json``, recorded under the
chosen rule. There the reference point, timed again at half the step, moved
by +0.14 ps, while the three deepest points came 20.85, 20.95 and 21.10 ns
later with the same slope, so the tail moved and the reference did not. The
check is unchanged, and the point stays listed with these figures.

ngspice reads a stop time written with 17 digits a few hundred units in the
last place away from its exact value, and once the callback is registered it
ends a step that would pass the stop time 1.1 minimum steps short of it, so
the next step is zero and the run fails as a timestep too small. The benches
therefore write the stop time with seven digits, rounded up, and the
callback ends a step that would pass it, or stop less than 1 fs before it, 16
units in the last place before the stop time.

A PWL corner inside a window of fine steps carries the same hazard. Fine
steps summed over hundreds of steps can end about 2e-20 s short of a ramp's
corner, and ngspice then tries to reach the corner in one step of that
length and fails with a timestep too small, as the clock-to-Q table of
ss_n40C_1v60 did at 1.5 ns of slew and 162 fF. At the end of a step the
callback therefore holds the next step to the limit plus 1 fs, so that
ngspice's breakpoint logic still aims at a corner just past the limit, and at
the start of the step it takes a step that exceeds the limit by less than
1 fs as ngspice proposes it. ``tests/test_pwl_corner_flow.py`` runs the
recorded case (``tools/record_pwl_corner.py``).

Where the release tau exceeds 100 ps, every settling time of the stimuli
(the gaps between clock edges, the observation window of the nominal runs,
the first bracket of the setup and hold bisection, the settling of the
clock-to-Q run) is stretched by the release tau over 100 ps, because the
cell's own delays grow with it. The replay takes this pace from the stored
master release tau, and its step rule from the stored step, edge step,
capture span and data-edge window. The nominal point and every faster point run with the
unstretched stimuli.

The session refuses a command line of more than 1023 bytes, because
libngspice garbles a longer one without a message, which would cut a PWL list
given by ``alter``.

Fit
---

The fit follows the paper Product Level MTBF Calculation, section II:
Textra = -tau ln(Tdc / Tw), on the master's Textra, so Tw is measured from the
master's reference. The reference is the master's time at the shallowest
timed point of the sweep, and a record whose stored reference holds another
time or Tdc, or no number, is refused with the name of the field, because
Tw moves with the reference. It is made with lmfit on the points of the exponential
regime. The regime is found by walking up from the deepest point while the
median of the four secants around a point, two on each side, lies within 5% of
the deepest decade's slope. At the two deepest points, which have fewer than
two secants below them, the four deepest secants are taken instead, so that
one noisy point at the deep end cannot end the regime before it starts. One
point off the line moves only its own two secants, one up and one down, and
the median of four stays on the line. A window cut short at the deepest point
held two secants, whose median is their mean, and a deepest master time moved
by 4.8 ps (0.4% of its Textra, inside the convergence check) left no regime at
all. At the shallow end the window is left short, where the walk stops. With
10% the regime of the falling-data sweeps at
tt_100C_1v80 and tt_085C_1v80 reached up to 5.6e-12 s, into a bend whose
slopes lie 5% to 11% below the deep slope, and Tw by hand then left the
fitted Tw by a factor of 1.29 and 1.34. With 5% both regimes start at
1.8e-13 s and fit 53.56 ps and 55.63 ps against release taus of 54.78 ps and
57.01 ps (``tests/test_fit.py`` on the sweeps recorded by
``tools/record_sweep.py``). Every fourth regime point, counted from the second, is held out
and must be predicted within 5% or 2 ps. Tw is also recomputed by hand from
two fitted points two decades apart and must lie within a factor of 1.2 of the
fitted Tw.

Q's own tau is the slope of Q's time against -ln(Tdc) over the regime's
points. It is printed and written beside the model's tau, and the model never
uses it.

The MTBF takes its own tau and Tw per data edge (see the MTBF document). Its
tau is the largest of the fitted tau and the master's and slave's release
taus. Its Tw is the envelope of Q's times: the least Tw for which
tco + tau ln(Tw / Tdc) lies on or above Q at every deep-sweep point whose Q
comes later than the nominal clock-to-Q tco. A point whose Q comes no later
than tco would fail only at a slack of zero or less, which the MTBF refuses,
so it bounds nothing. A sweep with fewer than three such points has no MTBF
Tw, and its cell is not written.

Latch release
-------------

With the master latch closed (CLK = 1 for dfxtp_1) and its switch closed, the
offset source is bisected in DC to 1 uV until the switch carries no current.
The switch then opens at 1 ns with the offset displaced by +1 mV and by -1 mV,
and tau is the inverse slope of ln ``|dV|`` while ``|dV|`` lies between 5 mV and
100 mV. A latch that has not left 100 mV by the end of the 4 ns span is
released again with the span and its maximum step doubled, up to twelve
times (16 us), and one that never leaves it fails. The larger of the two is
the release tau, and it must lie within 20% of the fitted tau of each data
edge. The slave latch of dfxtp_1 is released
the same way with CLK = 0.

Results
-------

The figures below are those of the committed record
``results/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.json``, made by
``make batch`` (jobs/dfxtp_1_shipped.toml) on this project's machine (ngspice 45), with the fits
made by ``oxsyncsheet liberty`` from it.

.. list-table:: dfxtp_1 at tt_025C_1v80
   :header-rows: 1

   * - figure
     - rising data
     - falling data
   * - tau by the fit on the master
     - 72.40 ps
     - 71.11 ps
   * - tau of Q over the same points
     - 70.03 ps
     - 64.66 ps
   * - tau used by the MTBF
     - 73.10 ps
     - 73.10 ps
   * - master reference at Tdc 1e-10 s
     - 3.829 ps
     - 55.248 ps
   * - Tw by the fit, from the reference
     - 71.69 ps
     - 146.17 ps
   * - Tw by hand, from the reference
     - 74.01 ps
     - 134.39 ps
   * - Tw used by the MTBF, from tco
     - 19.529 ps
     - 11.967 ps
   * - nominal clock-to-Q at setup (tco)
     - 369.7 ps
     - 376.9 ps
   * - setup arrival of the sweep
     - 71.9 ps
     - 126.7 ps
   * - boundary Delta0
     - -50.850 ps
     - -112.976 ps
   * - noise floor
     - 7.45e-20 s
     - 7.45e-20 s
   * - late side
     - capture
     - capture
   * - exponential regime
     - 1.78e-13 to 1e-17 s
     - 1e-13 to 1e-17 s
   * - Textra at Tdc = 1e-17 s
     - 1142.3 ps
     - 1174.2 ps
   * - maximum time step
     - 1.0014 ps
     - 1.0014 ps
   * - worst held-out error over its allowance
     - 0.017
     - 0.042

The master latch release gave 73.10 ps (+1 mV) and 70.40 ps (-1 mV) at an
offset of 11.12 mV, with the nodes at 0.790 V and 0.779 V. The slave latch
gave 68.08 ps and 66.36 ps. On both edges the side run at Tdc 1e-10 s on the
capture side had a master time of 3.8 ps and 55.2 ps (the master flipped
while the clock was still rising) with Q at 336.7 ps and 343.0 ps, and the
miss-side run had neither a master nor an output crossing, so the capture
side is the late side for this cell. Q lags the master by 333 ps and 288 ps
at the reference, and at Tdc 1e-17 s by 122 ps for rising data and by
nothing (-1 ps) for falling data. The record took 685 runs in 834 s on one
core.
