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
The tt grid also has a 70 C column and the supplies 1.65 V and 1.75 V, which
the results explain.

=======  =======================================  ============================
process  supplies (V)                             temperatures (C)
=======  =======================================  ============================
tt       1.00, 1.20, 1.40, 1.60, 1.65, 1.75,      -40, 0, 25, 70, 85, 100, 125
         1.80, 1.95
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

The sweep's maximum time step is the point's release tau over 73, but never
above 15.3 ps, one eighth of the slew; the clock-to-Q and constraint runs step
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

The figures below are those of the committed grid records. The tt grid was
made by ``make scale PROCESS=tt JOBS=7``, and the shipped ss and ff points by
``make scale PROCESS=ss JOBS=2 POINTS=...`` and ``make scale PROCESS=ff JOBS=2
POINTS=...`` with the eight and six shipped points (ngspice 45, one session
per worker, twelve sessions on eight cores), with the step rule of the method
and the measurement code that ``check_fresh`` holds them to, and summarised
by ``make scaling-model``. The 49 tt records took 13357 runs, 54.4 million
time steps and 17353 core-seconds on the loaded machine.

36 of the 49 tt points are measured, and every one of them has a model. The
release tau over the fitted tau lies between 0.986 (tt_n40C_1v60, rising
data) and 1.048 (tt_025C_1v20, falling data). Against the grid measured
before the step rule, four points gained a model: tt_025C_1v20 (fitted tau
4586 and 4556 ps against a release tau of 4775 ps), tt_085C_1v00,
tt_000C_1v40 and tt_n40C_1v75. Four points lost theirs, because their
deepest points now move at half the step: tt_070C_1v20, tt_085C_1v40,
tt_100C_1v60 and tt_125C_1v75. Nine failed both times. The 13 failed points
stand in ``signoff/pending`` with their reasons:

============================================  ====================================================
reason                                        points
============================================  ====================================================
a run above the step budget                   tt_n40C_1v00, tt_000C_1v00, tt_025C_1v00,
                                              tt_070C_1v00, tt_n40C_1v20, tt_000C_1v20
Textra at the deepest points moves at half    tt_070C_1v20, tt_n40C_1v40, tt_085C_1v40,
the step                                      tt_125C_1v80
tau over the deepest points moves at half     tt_100C_1v60, tt_125C_1v75, tt_085C_1v95
the step
============================================  ====================================================

No boundary moves more than its bound at half the step any more. The six
points over the budget are those whose release tau exceeds about 6 ns; a
sweep run there would plan 38,000 to 2.5 million steps at 15.3 ps. The
seven others miss at their deepest points (Tdc 1e-17 to 3e-17 s). At
tt_070C_1v20 the three deepest master times at half the step keep the
slope of the full step within 0.1% (tau 1341 ps) but come 697 ps later,
4.5% of their Textra; the case is recorded in
``tests/cases/sweep_dfxtp_1_tt_070C_1v20_fall.json`` for the noise floor rule
that the method does not have yet.

Of the shipped ss and ff points, all six ff points and four ss points have a
model: ss_100C_1v40, ss_100C_1v60, ss_n40C_1v60 and ss_n40C_1v76, with the
release tau over the fitted tau between 0.981 (ff_n40C_1v56, rising data) and
1.059 (ss_n40C_1v60, falling data). ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40
and ss_n40C_1v44 (release taus of 147, 61, 33 and 21 ns) are refused by the
step budget after their clock-to-Q, setup and hold. The other 24 ss and 18 ff
grid points keep their records of the output-timed sweep, which are stale and
left out of the models.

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
counts as none. Where points at the ends of the temperature axis have no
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
``vt_error_ratio``. A query outside the grid is refused.

The command also prints ``vt_textra_error_ratio``, the worst error of the
master's time over the allowance of the simulated Textra. That Textra is
measured from the point's own reference, the master time of the late side's
run at Tdc 1e-10 s, which the side choice has already simulated. A point
whose reference run has no master crossing fails with that reason. No row
judges this figure. The interpolated reference is printed beside the
measured one.

Two rows of ``signoff/oxsyncsheet.limits.toml`` run the command, each once,
at the corner tt_025C_1v80, because each point lies inside the tt grid.
You can print their figures with ``signoff sim signoff/oxsyncsheet.toml
vt_dfxtp_1 --corner tt_025C_1v80 --at vdd=V --at temp=T``, and CI prints them
again on every landing.

============================  ================  =======================  ==============  ======================
row                           point             place in the grid        vt_error_ratio  vt_textra_error_ratio
============================  ================  =======================  ==============  ======================
``vt_middle_dfxtp_1``         1.70 V, 60 C      middle of both axes      0.723           0.784
``vt_last_supply_dfxtp_1``    1.875 V, 12.5 C   last supply interval     0.590           0.597
============================  ================  =======================  ==============  ======================

The figures are those printed by ``signoff run signoff/oxsyncsheet.toml
--only spec`` on the committed grid records. At both points the worst figure
is a master time, interpolated 34.6 ps late at Tdc 2.37e-15 s (falling data)
and 10.8 ps late at Tdc 2.37e-13 s (rising data).

CI sample
---------

CI measures a 2 by 2 patch of the tt grid afresh (1.60 and 1.80 V, 25 and
100 C) in one session, beside the full dfxtp_1 record, and compares every
figure with the committed grid record within 1% or 0.5 ps. The run count of
the patch is stated in ``ci/sample.toml``.
