Voltage and temperature scaling
===============================

OxSyncSheet measures dfxtp_1 over a grid of supplies and temperatures per
process, so that you can read tau, Tw, clock-to-Q, setup and hold at an
operating point that the kit ships no library for. Between grid points the
figures are interpolated bilinearly over supply and temperature, in the
logarithm of tau, Tw, the release tau and the time step, and linearly in the
master's reference, the nominal clock-to-Q, clock-to-Q, setup and hold.
signoff replays the interpolation at two points off the grid against a direct
simulation.

Grid
----

The shipped operating points are read from the headers
(``operating_conditions``, ``nom_voltage`` and ``nom_temperature``) of every
tt, ss and ff Liberty file of sky130_fd_sc_hd. The kit ships sixteen distinct
points. Each process's grid is made of the architecture's supplies and
temperatures and those of its shipped points, which gives the grids below.
The tt grid also has 70 C and 110 C columns and 1.75 V and 1.85 V rows, which
the results explain.

=======  =======================================  ============================
process  supplies (V)                             temperatures (C)
=======  =======================================  ============================
tt       1.00, 1.20, 1.40, 1.60, 1.75, 1.80,      -40, 0, 25, 70, 85, 100,
         1.85, 1.95                               110, 125
ss       1.00, 1.20, 1.28, 1.35, 1.40, 1.44,      -40, 25, 100, 125
         1.60, 1.76
ff       1.20, 1.40, 1.56, 1.65, 1.76, 1.95       -40, 25, 100, 125
=======  =======================================  ============================

A point is marked extrapolated when its supply or its temperature lies
outside the range of the shipped points of its process, because the kit gives
no reference there. At tt only the 1.80 V points from 25 C to 100 C are not.

Measurement
-----------

``make scale PROCESS=tt JOBS=3`` (``oxsyncsheet scale``) measures every point
of a process's grid. The points are split over worker processes by supply.
Each worker has its own run folder and one libngspice session, which loads the
models once, moves the supply by ``alter`` and the temperature by
``option temp``, and reads back temperature, supply and load after every
analysis. At each point it measures:

- the release tau of the master and the slave latch,
- clock-to-Q rise and fall at 122.5 ps of clock slew and 3.43 fF,
- setup and hold of both data edges at 122.5 ps of clock and data slew,
- the metastability sweep of both data edges, timed on the master latch
  (boundary, late side, the master's reference, the master's and Q's time at
  every point, nominal clock-to-Q, noise floor and the halved-step
  convergence check).

The sweep's maximum time step is the point's release tau over 73, and 7.66 ps,
one sixteenth of the slew, around the input edges and the capture, with one
data-edge window from the bracket on; the clock-to-Q and constraint runs step
at 5 ps around the input edges and the capture, and at 5 ps times the pace
elsewhere. Every settling time of the stimuli stretches by the release tau
over 100 ps where that exceeds 1, and a run that would plan more than 30,000
steps is refused (see the method). One JSON record per point is written
atomically to ``results/grid/POINT/sky130_fd_sc_hd__dfxtp_1.json``. A point
that cannot be measured is a failed record with its reason and no figure.
It keeps what it measured before the failure under ``partial``, for a later
look, and both sweeps run even when the first one fails. The record stores
the sweeps, not their fits. The fit is made where the records are read, so a
change of the fit never makes a record stale. A measured point has no model
either, and is marked missed, when its sweep does not fit, when its master's
reference lies at another Tdc (below), or when its release tau and fitted tau
disagree by more than 20%. Every failed or missed point stands in
``signoff/pending`` by name (``scaling:sky130_fd_sc_hd__dfxtp_1/POINT``) with
its reason, and the interpolation refuses a query that needs it.

Master timing
~~~~~~~~~~~~~

Every run of the sweep is timed on the master latch, as the method describes.
A run's master time is the last crossing of half the supply by the difference
of the two master latch nodes, over the whole run and signed from the
sampling event. Q's last 50% crossing is recorded beside it for every run but
does not enter the model. Textra is a run's master time minus the master's
reference, which is the master time of the late side's run at Tdc 1e-10 s,
and the fitted Tw is defined against that reference.

The reference of each data edge is a figure of the grid (``reference_rise``
and ``reference_fall``). It is interpolated linearly, because it can be
negative where the master flipped before the clock edge. The nominal
clock-to-Q (``tco_rise`` and ``tco_fall``), which is Q's time with the data at
the setup arrival, stays a figure too. A record whose reference lies at another
Tdc than 1e-10 s has no model and is marked missed, because Textra and Tw
referred to different Tdc cannot be interpolated with those of the other
points.

Report
~~~~~~

``make scaling-model`` (``oxsyncsheet scale --report``) reads the records of
tt, ss and ff, and writes into ``build/scaling/``:

============================  ===============================================
file                          content
============================  ===============================================
``CELL.PROCESS.csv``          every point with its figures in ps and its status
``CELL.PROCESS.rst``          the same as a table
``CELL.PROCESS.model.json``   the interpolated model that the replay reads
``CELL.PROCESS.tau.png``      tau against supply and temperature
``CELL.PROCESS.tw.png``       Tw against supply and temperature
``CELL.summary.rst``          the matrices of the results below
``CELL.inversion.rst``        the temperature inversion statements
``CELL.pending``              the rows of ``signoff/pending`` for the grid
============================  ===============================================

Every grid record holds the hashes of the measurement code, decks, cell row
and netlist that made it. Before the report reads a process, it checks every
record of that process against the tree. A stale record is left out, so that
no model mixes two kinds of measurement: its point is missing from the table
and the model, and the interpolation refuses a query that needs it. The stale
records of a process stand in ``signoff/pending`` as one row
(``scaling:sky130_fd_sc_hd__dfxtp_1/PROCESS``) whose reason gives their
number, and the report prints the same row. A process whose records are all
stale is not read at all and gets no table, model or plot. The summary and
the inversion report cover only the processes that were read.

The ss and ff grid records off the shipped points were measured with the
output-timed sweep (Q's 50% crossing), before the sweep was timed on the
master latch, so they are stale and left out until they are measured again.

Results
-------

The figures below are those of the committed grid records, made with the step
rule of the method and the measurement code that ``check_fresh`` holds them
to (ngspice 45, one session per worker), and summarised by ``make
scaling-model``:

- the tt grid of 49 points by ``make scale PROCESS=tt JOBS=7``, and its 1.85 V
  row and 110 C column by ``make scale PROCESS=tt POINTS=...``;
- the 8 shipped ss points and the 6 shipped ff points by ``make scale
  PROCESS=ss POINTS=...`` and ``make scale PROCESS=ff POINTS=...``, and the
  other 24 ss and 18 ff points the same way afterwards.

=======  ======  ============  =====  ============
process  points  with a model  runs   core-seconds
=======  ======  ============  =====  ============
tt       64      48            17517  23472
ss       32      18            8051   10218
ff       24      19            6516   8650
=======  ======  ============  =====  ============

The core-seconds were taken on a machine running up to twelve sessions on
eight cores, so they are longer than on an idle one. Before the step rule,
tt had 36 of 49 points with a model, and ss and ff had 15 and 6 under the
output-timed sweep, whose records were stale since master timing.

Every grid point was measured again after the sweep took one data-edge window
from the bracket on, a hover step of tau/73 with no cap, an edge step of
slew/16 and the options ``reltol=1e-5 vntol=1e-9 abstol=1e-15`` (see the
method). Of the 120 points of the three tensors, 105 now have a model against
85 before (tt 58 of 64 against 48, ss 26 of 32 against 18, ff 21 of 24
against 19), and no point is refused by the step budget, which refused
seventeen before. Of the 59 points that the interval check had added, 16 (all
but one of tt's) were measured again before the check was run; the other 43
were not, and their earlier records were withdrawn, because the check starts
again from the tensor's intervals after a change of the measurement code.
Every point without a model stands in ``signoff/pending`` with its reason:

============================================  ====================================================
reason                                        points
============================================  ====================================================
tau or Textra at the deepest points moves at  tt_085C_1v00, tt_100C_1v00, tt_100C_1v10,
half the step                                 tt_n40C_1v20, tt_047C_1v40; ss_100C_1v40,
                                              ss_100C_1v60, ss_n40C_1v40, ss_n40C_1v60;
                                              ff_025C_1v20, ff_125C_1v56
under the data-edge window the narrowed       tt_000C_1v00, ss_025C_1v00
bracket no longer holds the boundary
ngspice stops with a timestep too small on    tt_025C_1v50, tt_n40C_1v75
the release switch's offset source
(``voffset_slave#branch``) in a half-step run
the master latch's release never leaves      ss_n40C_1v00
100 mV
============================================  ====================================================

At tt_000C_1v00 and ss_025C_1v00 the data arrives 2.7 ns and 6.5 ns before
the clock edge, and the bracket found on the edge's own window (the ramp and
one ramp width on each side, then hover steps of tens of nanoseconds up to
the clock's window) is lost at both ends once the wider data-edge window
steps the internal nodes finely for another 100 ps. The two timestep
failures appeared only under the tighter options, where the open release
switch (1e13 ohm) leaves a branch current near abstol.

The tt grid has a 70 C column beside the architecture's temperatures,
because under the output-timed sweep its 85 C point at 1.80 V had no model,
so the interval from 25 C to 85 C could not be interpolated there.

The tt grid also has a 1.75 V row. On the master-timed grid without it, the
row ``vt_middle_dfxtp_1`` (1.70 V, 60 C) missed at 1.186: the master time of
falling data at Tdc 2.37e-15 s was interpolated 56.7 ps late against an
allowance of 47.8 ps, because tau, interpolated in ln over 1.60 V to 1.80 V,
changes 2.4 times across that interval and runs high in its middle. With
1.75 V added, the row's worst figure is 0.723 (below). A 1.65 V row was
measured as well, so that 1.70 V would lie in the middle of an interval of
0.1 V, but its 70 C point failed the halved-step check (falling data) and
its 85 C point missed a held-out point, so that row is not part of the grid
and its records are not committed.

The tt grid also has a 1.85 V row and a 110 C column, for a replay in the
last interval of both axes. Without them that interval, 1.80 to 1.95 V and
100 to 125 C, has no model at tt_125C_1v80, whose rising-data tau moves at
half the step, so no point in it can be replayed. With the 1.85 V row alone,
the last interval became 1.85 to 1.95 V and 100 to 125 C, but tt_100C_1v85
has no model: its rising-data points are noisy below Tdc 1e-15 s, with
secants of 16, 161 and -40 ps at 3.2e-16, 1.8e-16 and 5.6e-17 s against a
release tau of 50 ps, and the fit's regime holds only 4 points. With the 110 C column as well, the last interval is
1.85 to 1.95 V and 110 to 125 C, and all four of its corners have a model.
The row sits below 1.875 V, so the point of ``vt_last_supply_dfxtp_1`` stays
in the last supply interval, and the column lies above the temperatures of
the other replayed points. The rows ``vt_last_both_dfxtp_1`` and
``vt_textra_last_both_dfxtp_1`` replay the model at 1.90 V and 117.5 C.
Before the refinement no such row could run; after it, the worst error over
its allowance is 0.122 on output time and 0.107 on Textra (``signoff sim``
at that point, below). No at-point was moved.

The matrices below give each figure per supply and temperature, rising data
first. A value marked ``*`` is extrapolated, and a point without figures
says ``failed``, ``missed`` or ``missing``.

.. include:: scaling_grid.rst

Temperature inversion
---------------------

For each figure and supply, the sense is the sign of the change between the
lowest and the highest temperature measured at that supply, and a flip supply
is interpolated linearly in that slope between neighbouring supplies. A
change within the agreement of two measurements of one point (1% or 0.5 ps)
counts as none. Where a figure rises and then falls, or falls and then rises,
between neighbouring measured temperatures at one supply, it has no
end-to-end sign there: the report says at which temperature it peaks or dips
(or how often it turns), and no flip is placed across that supply. Under the
output-timed sweep tw_rise at 1.80 V peaked at 25 C; on the master-timed grid
it rises monotonically there, from 12.4 ps at -40 C to 200 ps at 100 C. Where points at the ends of the temperature axis have no
figures, the span at a supply is shorter than -40 C to 125 C, and a supply
whose measured span is under half the grid's has no sign. The generated
report, ``doc/scaling_inversion.rst``, gives every figure, span and sign of
the processes that were read.

Interpolation and its replay
----------------------------

``oxsyncsheet replay-vt`` is a command bench of signoff. It reads the model
written from the committed grid records, and at signoff's ``$SIGNOFF_VDD`` and
``$SIGNOFF_TEMP`` it simulates on ``$SIGNOFF_NETLIST`` with the models of
``$SIGNOFF_HEADER``. It measures clock-to-Q rise and fall, setup and hold of
both data edges, and the master's time at four Tdc values midway between the
sweep's quarter-decade points, from a boundary and a late side found afresh
at that point and with the interpolated maximum step. The master is timed as
the sweep times it, and its predicted time is the interpolated reference plus
tau ln(Tw / Tdc) with the interpolated tau and Tw. Q's time is printed beside
every point. Each figure's error is divided by its allowance of 5% of the
simulated value or 2 ps, whichever is larger, and the worst is printed as
``vt_error_ratio``. A query outside the grid is refused, and so is a query in
an interval whose centre did not pass the interval check (below).

The command also prints ``vt_textra_error_ratio``, the worst error of the
master's time over the allowance of the simulated Textra. That Textra is
measured from the point's own reference, the master time of the late side's
run at Tdc 1e-10 s, which the side choice has already simulated. A point
whose reference run has no master crossing fails with that reason. Textra is
the figure that the MTBF depends on, so it is judged at every replayed point
as well. The interpolated reference is printed beside the measured one.

Two rows of ``signoff/oxsyncsheet.limits.toml`` judge ``vt_error_ratio`` and
four rows judge ``vt_textra_error_ratio`` at the three tt points, and rows of
``signoff/oxsyncsheet.toml`` judge both at one ss and two ff points, at most
1.0 each. Each point runs the command once, at one corner of its own process.
You can print their figures with ``signoff sim signoff/oxsyncsheet.toml
vt_dfxtp_1 --corner tt_025C_1v80 --at vdd=V --at temp=T``, and CI prints
them again on every landing. These rows are accuracy gates, and none stands
in ``signoff/pending``. Every point lies in an interval whose centre passed
the interval check (below), since a reader refuses any other.

=================  ========================  =====================================  ========================  =====================================  =====================================
point              interval                  rows (``vt_error_ratio``)              rows (``vt_textra_error_ratio``)
=================  ========================  =====================================  =====================================
tt 1.70 V, 60 C    1.67 to 1.75 V, 25 to     ``vt_middle_dfxtp_1``: 0.372           ``vt_textra_middle_dfxtp_1``: 0.387
                   70 C
tt 1.875 V,        1.85 to 1.95 V, 0 to      ``vt_last_supply_dfxtp_1``: 0.317      ``vt_textra_last_supply_dfxtp_1``:
12.5 C             25 C                                                             0.315
tt 1.90 V,         1.85 to 1.95 V, 110 to    ``vt_last_both_dfxtp_1``: 0.122        ``vt_textra_last_both_dfxtp_1``: 0.104
117.5 C            125 C
ss 1.30 V, 110 C   1.28 to 1.35 V, 100 to    ``vt_served_ss_dfxtp_1``: 0.375        ``vt_textra_served_ss_dfxtp_1``: 0.381
                   125 C
ff 1.85 V, 60 C    1.76 to 1.95 V, 25 to     ``vt_last_supply_ff_dfxtp_1``: 0.591   ``vt_textra_last_supply_ff_dfxtp_1``:
                   100 C                                                            0.575
ff 1.85 V,         1.76 to 1.95 V, 100 to    ``vt_last_both_ff_dfxtp_1``: 0.387     ``vt_textra_last_both_ff_dfxtp_1``:
112.5 C            125 C                                                            0.272
=================  ========================  =====================================  =====================================

Every figure above is that of ``signoff sim signoff/oxsyncsheet.toml
vt_dfxtp_1`` at the point, on the grid records measured under one data-edge
window and the interval check made from them. The ss rows stood at 1.55 V and
70 C before that re-measure. Measured again, ss_100C_1v60 misses the
convergence check for falling data, so the interval 1.44 to 1.60 V and 25 to
100 C lost a corner and is not served, and the rows moved to the one ss
interval whose centre passed, at a point off its centre. Their limit is
unchanged.

Interval check
--------------

The model is served only inside an interval whose centre has been replayed
and found within the bound. ``make intervals JOBS=N`` (``oxsyncsheet
intervals``) replays the model at the centre of every interval whose four
corners have a model, in every process, with the V/T replay's own code and
figures (``vt_error_ratio`` and ``vt_textra_error_ratio``). Each centre runs
in its own worker process and ngspice session, with the kit's models and the
extracted netlist, and is refused past 600 runs. An interval passes when both
figures are at most 1.0.

An interval that misses is split in two at the midpoint of the axis along
which ln(tau) changes more across it. The change along an axis is the
difference of ln(tau) between the interval's two ends, averaged over its two
edges along that axis, and the larger of the rising- and falling-data taus
counts. The supply wins a tie. The midpoint is rounded down to 10 mV or 1 C,
the step of the kit's corner names, so that every new point has a name of its
own, and an interval only one step wide is not split. A split adds the two
points on the edges of the interval that missed, and nothing else. You
measure them with ``make scale PROCESS=P REFINED=1``, which runs the same
session code as every grid point, and a second ``make intervals`` replays
the two halves. Halves that miss are split again, for three rounds after the
tensor's intervals. An interval that still misses is not served.

An interval that passed is never split. It is served from its own four
corners, even when a point added for the interval beside it lies on its edge
or fails (design review V5). Inside an interval the estimate is bilinear in
its four corners, in ln for tau, Tw, the release tau and the step. Where a
split's point lies on the edge of a passed interval, the two sides of that
edge are interpolated from different corners, so the model can step across
the edge by as much as the error that both centre checks bound.

The V/T replay takes the model through ``intervals.estimate``, and the grid
plots draw their lines only along the edges of served intervals. The MTBF
reader takes its figures from the Liberty of a corner, not from this model,
and the datasheet reader is not written yet. A point in an interval that is
not served is refused with an error that names its pending row. That row is
``scaling:sky130_fd_sc_hd__dfxtp_1/interval_PROCESS_V1_V2_T1_T2`` and gives
both ratios, or, for a tensor interval without a model at a corner, the row
of that corner.

The check is kept in ``results/grid/sky130_fd_sc_hd__dfxtp_1.intervals.json``,
written after every centre, and the report below is generated from it. The
model file itself marks no interval, because the check stores the hash of
the model it replayed. The check file holds the hashes of the grid records,
of every process's model (its figures to nine significant digits), of the
model builder (``vtmodel.py``, ``fit.py`` and ``store.py``), of the replay
code (``intervals.py``, ``replayvt.py`` and ``replay.py``), of the
measurement code, of the decks and of the extracted netlist. The kit's
device models and the ngspice library are not hashed. A reader compares all
of these before it serves a point, and ``tests/test_scaling_doc.py`` fails
CI when one differs (design review V6). Then you run ``make intervals``
again. A result stays valid for that run while the figures of its four
corners are unchanged. A change of the code drops every result and every
split, and the check starts again from the tensor's intervals, so the splits
are derived afresh by the same rule.

On the grid measured under one data-edge window the check ran once, with
8 workers: 54 centres of the tensor's intervals and 2 of the halves whose
points had been measured again, 7,662 runs in 5,741 core-seconds. It served
26 intervals of tt, 1 of ss and 4 of ff. Its 25 splits need 33 points that
have no record yet (13 of tt, 10 of ss and 10 of ff), because the refined
points of the earlier check were measured again only for tt; their halves
stand in ``signoff/pending`` until ``make scale PROCESS=P REFINED=1`` and a
second ``make intervals`` have run. The three rounds of the rule are
therefore not yet used on this grid.

.. include:: scaling_intervals.rst

CI sample
---------

CI measures a 2 by 2 patch of the tt grid afresh (1.60 and 1.80 V, 25 and
100 C) in one session, beside the full dfxtp_1 record, and compares every
figure with the committed grid record within 1% or 0.5 ps. The run count of
the patch is stated in ``ci/sample.toml``.
