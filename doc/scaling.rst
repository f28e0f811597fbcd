Voltage and temperature scaling
===============================

OxSyncSheet measures dfxtp_1 over a grid of supplies and temperatures per
process, so that you can read tau, Tw, clock-to-Q, setup and hold at an
operating point that the kit ships no library for. Between grid points the
figures are interpolated bilinearly over supply and temperature, in the
logarithm of tau, Tw, the release tau and the time step, and linearly in
clock-to-Q, setup and hold. signoff replays the interpolation at
two points off the grid against a direct simulation.

Grid
----

The shipped operating points are read from the headers
(``operating_conditions``, ``nom_voltage`` and ``nom_temperature``) of every
tt, ss and ff Liberty file of sky130_fd_sc_hd. The kit ships sixteen distinct
points. Each process's grid is made of the architecture's supplies and
temperatures and those of its shipped points, which gives the grids below.
The tt grid also has a 70 C column, which the results explain.

=======  =======================================  ============================
process  supplies (V)                             temperatures (C)
=======  =======================================  ============================
tt       1.00, 1.20, 1.40, 1.60, 1.80, 1.95       -40, 0, 25, 70, 85, 100, 125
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
- the metastability sweep of both data edges with its fit (tau, Tw, boundary,
  nominal clock-to-Q, noise floor and the halved-step convergence check).

The sweep's maximum time step is the point's release tau over 73, and every
settling time of the stimuli stretches by the release tau over 100 ps where
that exceeds 1 (see the method). One JSON record per point is written
atomically to ``results/grid/POINT/sky130_fd_sc_hd__dfxtp_1.json``. A point
that cannot be measured is a failed record with its reason and no figure.
It keeps what it measured before the failure under ``partial``, for a later
look, and both sweeps run even when the first one fails. The record stores
the sweeps, not their fits: the fit is made where the records are read, so a
change of the fit never makes a record stale. A measured point whose sweep
does not fit, or whose release tau and fitted tau disagree by more than 20%,
is marked missed and has no model either. Every failed or missed point stands
in ``signoff/pending`` by name (``scaling:sky130_fd_sc_hd__dfxtp_1/POINT``)
with its reason, and the interpolation refuses a query that needs it.

``make scaling-model`` (``oxsyncsheet scale --report``) refuses a stale grid
record, and writes into ``build/scaling/``:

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

Results
-------

The tt grid gained a 70 C column beside the architecture's temperatures,
because its 85 C point at 1.80 V has no model (its falling-data fit misses,
below), so the interval from 25 C to 85 C could not be interpolated there.

The figures below are those of the committed grid records, made by
``oxsyncsheet scale`` (ngspice 45) with the measurement code of the commit
that added them, which ``check_fresh`` holds them to, and summarised by
``oxsyncsheet scale --report``. The sessions ran eight at a time on one
machine, so their seconds are those of a loaded machine.

=======  ======  ========  ======  ======  =========  ===========
process  points  measured  missed  failed  runs       seconds
=======  ======  ========  ======  ======  =========  ===========
tt       42      24        6       12      12370      6731
ss       32      15        3       14      9693       4453
ff       24      6         11      7       6679       4369
=======  ======  ========  ======  ======  =========  ===========

Over the points with a model the fitted tau ranges from 40.45 ps
(tt_025C_1v95, falling data) to 7.475 ns (ss_125C_1v00, rising data). The
slowest point, ss_125C_1v00, has a release tau of 7.59 ns, a maximum step of
104 ps, a stretch of 75.9 and a window of 231 ns, and it took 354 runs in
151 s, about as many as a point at the nominal supply (267 runs at
tt_025C_1v80). The step rule therefore keeps the cost of a point flat over a
range of 100 in tau.

A point fails, or has no model, for one of these reasons, each stated in its
record and in its row of ``signoff/pending``:

- The halved-step check misses (27 points): the boundary moves by more than
  2% at half the step, or the deep Textra values move by more than 2%. Most of
  these points lie at or below 1.44 V and 25 C. At tt_025C_1v20 the release
  tau is 4.77 ns (kept in the failed record), so the step is 65 ps, a third of
  an input ramp, and a probe there found the boundary moving by 2.9 ps at half
  the step (bound 2.75 ps) and by 5.0 ps at a quarter of it. The step rule of
  the method is too coarse where tau grows much faster than the cell's
  delays. A finer step around the input edges is the likely remedy and is not
  built. Ten of the 27 are hot points (85 C to 125 C), where deep Textra
  values move by a few percent.
- The deep sweep keeps fewer than three points (4 points: ss_025C_1v35,
  ss_n40C_1v20, ss_n40C_1v28 and ss_n40C_1v40), because a deep run lands on
  the wrong side of the boundary at a Tdc between 3.2e-11 s and 5.6e-13 s,
  so the simulator's own noise there is far above the bisection's bracket.
  At tt_n40C_1v20 a point of the halved-step repeat lands on the wrong side.
- The fit misses (15 points, marked missed): Tw by hand beyond a factor 1.2,
  fewer than six regime points, or a held-out point. They are twelve hot
  points (100 C to 125 C), tt_085C_1v80, ff_025C_1v65 and ff_025C_1v95. At
  tt_085C_1v80 it is falling data, whose output time there has no
  exponential regime: its local slope rises to 48.0 ps near Tdc 1e-15 s and
  falls to 43.2 ps at 1e-17 s, while the master latch releases with 57.0 ps.
  Probe runs at that point gave the same slopes at half the step and at
  reltol 1e-4, and their master and slave node waveforms show why: while the
  master hovers, the slave, which is transparent, drifts towards the new
  value on its own, so Q reaches 50% before the master has resolved. A model
  of that edge needs more than one time constant, and none is built. The fit
  misses its hand check there by a small margin (0.209 in ln(Tw) against
  0.182).
- The release tau and the fitted tau disagree by more than 20% (5 points,
  marked missed): ff_025C_1v76, ff_100C_1v40, ff_n40C_1v95, tt_070C_1v95 and
  tt_100C_1v80 (falling data, 54.78 ps against 42.58 ps).
- At ss_n40C_1v00 the master latch does not leave 100 mV within 16 us.

The matrices below give each figure per supply and temperature, rising data
first. A value marked ``*`` is extrapolated, and a point without figures
says ``failed`` or ``missed``.

.. include:: scaling_grid.rst

Temperature inversion
---------------------

For each figure and supply, the sense is the sign of the change between the
lowest and the highest temperature measured at that supply, and a flip supply
is interpolated linearly in that slope between neighbouring supplies. A
change within the agreement of two measurements of one point (1% or 0.5 ps)
counts as none. Because many points at -40 C, at 125 C and at low supply have
no figures, the span is shorter than -40 C to 125 C at several supplies, and
a supply whose measured span is under half the grid's has no sign. The
generated report, ``doc/scaling_inversion.rst``, gives every figure, span and
sign.

At tt, where the signs reach from 1.40 to 1.80 V:

- tau falls with temperature at every supply, for both data edges, and so
  does the release tau. At 1.80 V it falls from 127.1 ps at -40 C to 69.9 ps
  at 25 C and 57.0 ps at 70 C (rising data), which is the inverted sense of
  a delay, already at the nominal supply.
- Clock-to-Q (``cell_rise``, ``cell_fall`` and the nominal of both edges)
  falls with temperature at every supply from 1.40 to 1.80 V, so its flip
  lies above 1.80 V. At 1.95 V too few points have a model to say where.
- Setup of rising data flips at 1.75 V (falling below, rising above), and
  hold of rising data at 1.54 V (rising below, falling above). Setup of
  falling data falls and hold of falling data rises at every supply.
- Tw of both data edges rises with temperature at every supply.

At 1.00 and 1.20 V no sign is given, because only 100 C to 125 C and 70 C to
125 C are measured there, and at 1.95 V too few points have a model. At ss
only 1.44 and 1.76 V have a sign, and at ff no supply has one, so the report
states no flip for those processes.

Interpolation and its replay
----------------------------

``oxsyncsheet replay-vt`` is a command bench of signoff. It reads the model
written from the committed grid records, and at signoff's ``$SIGNOFF_VDD`` and
``$SIGNOFF_TEMP`` it simulates on ``$SIGNOFF_NETLIST`` with the models of
``$SIGNOFF_HEADER``: clock-to-Q rise and fall, setup and hold of both data
edges, and the output time at four Tdc values midway between the sweep's
quarter-decade points, from a boundary found afresh at that point and with
the interpolated maximum step. Each figure's error is divided by its allowance
of 5% of the simulated value or 2 ps, whichever is larger, and the worst is
printed as ``vt_error_ratio``. A query outside the grid is refused.

Two rows of ``signoff/oxsyncsheet.toml`` run it, each once, at the corner
tt_025C_1v80, because each point lies inside the tt grid. The figures below
were printed by ``signoff sim signoff/oxsyncsheet.toml vt_dfxtp_1 --corner
tt_025C_1v80 --at vdd=V --at temp=T`` on the committed grid; CI prints them
again on every landing.

============================  ================  =======================  ==================  ====
row                           point             place in the grid        ``vt_error_ratio``  runs
============================  ================  =======================  ==================  ====
``vt_middle_dfxtp_1``         1.70 V, 60 C      middle of both axes      0.808               124
``vt_last_supply_dfxtp_1``    1.875 V, 12.5 C   last supply interval     0.393               123
============================  ================  =======================  ==================  ====

At both points the worst figure is the output time at the deepest Tdc
(2.37e-16 s), which the model places 47 ps and 18 ps late. The interpolated
tau runs high between 25 C and 70 C, so the error grows with depth. The
allowance is 5% of the simulated output time, as the row is defined. Taken
over the simulated Textra instead, as the metastability replay of
``meta_dfxtp_1`` takes it, the same errors give 1.52 at 1.70 V and 60 C and
0.77 at 1.875 V and 12.5 C; the command prints that figure as
``vt_textra_error_ratio``, and no row judges it. Every point that the two
rows interpolate from is extrapolated except tt_025C_1v80 and tt_070C_1v80,
and the command names them.

No row lies in the last temperature interval (100 C to 125 C). At 1.80 and
1.95 V every point there except tt_100C_1v80 has no model (see the failures
above), and at 1.40 V tt_100C_1v40 has none. The only interval with four
measured points is 1.00 to 1.20 V, and there straight-line interpolation in
supply is too coarse: a probe at 1.10 V and 112.5 C gave a
``vt_error_ratio`` of 2.77 (setup of falling data 597 ps simulated, 680 ps
interpolated, and clock-to-Q 11% high). Such a row would need grid supplies
every 0.05 V or so at low supply, which are not measured.

CI sample
---------

CI measures a 2 by 2 patch of the tt grid afresh (1.60 and 1.80 V, 25 and
100 C) in one session, beside the full dfxtp_1 record, and compares every
figure with the committed grid record within 1% or 0.5 ps. The run count of
the patch is stated in ``ci/sample.toml``.
