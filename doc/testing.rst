Testing the measurement code
============================

The measurement modules are tested without ngspice. Each test drives the real
function through a stand-in for the testbench, which answers the same calls as
``Bench`` (``transient``, ``run``, ``output``, ``set_load``,
``latch_vectors``, ``latch_difference`` and the session's ``alter``) from a
recorded run or from a synthetic cell model. The flow tests and signoff then
run the same code on the real cell.

Stand-ins
---------

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - test file
     - stand-in
     - what it answers from
   * - ``tests/test_release.py``
     - ``RecordedBench``
     - ``tests/cases/release_dfxtp_1_master.json``, saved from an ngspice run
       of dfxtp_1 at tt_025C_1v80 by ``tools/record_release.py``: the closed
       switch's current at 46 offsets and both release transients of the
       master latch, one sample in two kept
   * - ``tests/test_constraints.py``
     - ``FlipFlop``
     - a synthetic flip-flop with a clock-to-Q per output edge, a setup and a
       hold boundary, and a push-out that grows near each boundary
   * - ``tests/test_constraint_tables.py``
     - ``Surface``, ``Stubborn``
     - boundaries given as functions of clock and data slew, planar, bent
       along one axis or kinked, with misses just past half the bound in both
       signs on an inner line and at a cell's centre; runs that ngspice stops
       with a timestep too small; and ``FlipFlop`` for one point against the
       table bisection
   * - ``tests/test_constraint_check.py``
     - the committed library
     - the check points of a 3 by 3 and a 2 by 4 table, the error ratio just
       past the bound in both signs and by hand, the worst of two misses in
       both orders, and libraries that are missing or garbled
   * - ``tests/test_sweep.py``, ``tests/test_replay.py``
     - ``StandIn``
     - a synthetic flip-flop whose output comes at
       tco + tau ln(1 + Tw/distance) on the capture side and whose master
       node difference (v(master_a) - v(master_b)) last crosses half the
       supply 150 ps earlier. The master nodes are returned only when a
       run asks for them, and any other vector is refused. Options give a
       bounce, a glitch on the miss side, a master that flips before the event
       or never crosses, a missed master that dips and returns near the
       boundary, plateaus of the master or output time, runs that land on the
       wrong side, and a shifted boundary or stretched times at half the time
       step.
   * - ``tests/test_fit.py``
     - none
     - synthetic master-timed sweeps with Q a fixed lag behind, including
       kinked ones whose shallow points lie outside the regime, synthetic Q
       times, the two recorded sweeps below and the committed tt_025C_1v80
       record of dfxtp_1
   * - ``tests/test_release.py``
     - ``GrowingBench``
     - a latch whose ``|dV|`` grows as 1 mV exp(t / tau), slow enough that the
       release span must double, or never reaching 100 mV
   * - ``tests/test_sweep_recorded.py``
     - four recorded sweeps
     - ``tests/cases/sweep_dfxtp_1_tt_100C_1v80_fall.json`` and
       ``tests/cases/sweep_dfxtp_1_tt_085C_1v80_fall.json``, saved by
       ``tools/record_sweep.py --point POINT --edge fall`` from the
       falling-data sweeps of dfxtp_1 at tt_100C_1v80 and tt_085C_1v80: every
       run's delta, stage, capture, master time and Q time, the sweep's
       result, and one miss-side run per decade from Tdc 1e-10 to 1e-16 s
       (design review T1); and
       ``tests/cases/sweep_dfxtp_1_tt_070C_1v20_fall.json``, saved the same
       way from the falling-data sweep at tt_070C_1v20, which missed the
       convergence check under the earlier step rule and passes now, and
       ``tests/cases/sweep_dfxtp_1_ss_n40C_1v40_rise.json`` from the
       rising-data sweep at ss_n40C_1v40, which misses it: the reference
       point repeats at half the step within 0.2 ps while the three deepest
       points come 20.9 to 21.1 ns later
   * - ``tests/test_step_rule.py``
     - a libngspice session on an RC deck, and ``Recorder``
     - the step rule's limit, windows and planned count by hand, a second
       simulation of the same deck with and without the step callback, runs
       that end at stop times that ngspice reads a few units in the last
       place away, and a bench whose session records instead of running, for
       the step budget
   * - ``tests/test_review_mutants.py``
     - ``PacedFlop`` and ``CoarseSweep``
     - the mutants that two review draws left alive: every use of the pace at
       pace 2.5, the bracket that moves down, the glitch that crosses back,
       the release's sample range, the fit's and the Liberty writer's
       garbled-input checks
   * - ``tests/test_scaling.py``, ``tests/test_rebuilt_grid.py``,
       ``tests/test_vt_replay.py``
     - synthetic grid records
     - records whose sweeps follow Textra = tau ln(Tw / Tdc) exactly below
       the shallowest point, which is the reference, on tables whose corners
       all differ, for the interpolation, the inversion
       report, the comparison of the CI patch and the arithmetic of the V/T
       replay
   * - ``tests/test_intervals.py``
     - synthetic tables of three supplies by three temperatures, whose
       corners all differ, and a stand-in for the centre replays
     - the split rule in both orders of its axes and just past each end of
       its step, the leaves and their lookup, the bilinear estimate of one
       interval by hand, the state of every kind of leaf, the refusal of a
       reader, each input of the check's hashes changed in turn, the check
       file read back and garbled, and the check's loop through its three
       rounds
   * - ``tests/test_jobs.py``
     - a stand-in ``Bench`` and ``measure_section``, and job commands that
       are small Python programs
     - the committed record of dfxtp_1 at tt_025C_1v80 with its section
       inputs, edited section by section: a changed setup, release tau,
       capture window, load or hash, and a missing section or input (design
       review T5); job lists that are missing, garbled or name an unknown
       cell, corner or section; jobs that exit with an error, are killed, or
       are killed while writing their record; a Dask future whose worker is
       lost
   * - ``tests/test_jobs_flow.py``
     - none (a flow test)
     - the release section of dfxtp_1 at tt_025C_1v80 and ss_100C_1v60,
       measured on a Dask ``LocalCluster`` of two workers and on the local
       pool, whose records must be equal
   * - ``tests/test_corners.py``
     - small reference tables and reports under ``tests/cases/corners/``
     - the median error by hand, the worst arc in both orders, and every
       missing or garbled input of the histogram and ``doc/corners.rst``
   * - ``tests/test_benchmark.py``
     - captured ngspice output under ``tests/cases/benchmark/``
     - the analysis-time lines of a batch run and of ``rusage``, the ratio
       and overhead arithmetic, and the cost table of the shipped-corner
       batch

The stand-ins sample their output only up to the run's stop time, so a window
that is too short shows up as a missing edge, as it would in ngspice. To
record the release case again after the deck or the cell row changes, run

::

    PYTHONPATH=src .venv/bin/python tools/record_release.py

``tests/test_sweep_recorded.py`` plays the recorded sweeps back run by run in
place of ``Sweep.outcome``. Each run must ask for the recorded delta and
stage, and the sweep must end with the recorded side, boundary, points,
reference and run counts. The tests also choose the side again on the master times at Tdc
1e-10 s, and require the capture side to cross later at every decade. On the
miss side Q never crosses. The master has no crossing at 1e-10 s and crosses
at every deeper decade, and its last three steps per decade lie within 5% of
the release tau times ln 10. A sweep forced to the miss side times every
decade below the first.

``tests/test_fit.py`` checks on both recorded sweeps that the regime rule
leaves out the shallow bend. The point just above the regime lies more than
the slope tolerance off the deep slope, the regime starts at or below
1.8e-13 s, the holdout error ratio is at most 1 and the release tau lies
within 5% of the fitted tau. The earlier 10% tolerance takes in the bend and fails the check
of Tw by hand.

The MTBF's Tw, the envelope of Q's times, is checked by hand, and its largest
term is found with the points in both orders. Points whose Q comes no later
than tco are left out, fewer than three later points are refused, and a
missing tco or a missing or garbled Q fails. On the committed tt_025C_1v80
record of dfxtp_1, with tau set to 73.1 ps, the line tco + tau ln(Tw / Tdc)
meets Q at one point and lies on or above it at every other. Q's own tau is
checked by hand against a slope of 60 ps per e-fold. Points of the regime
without a Q crossing are skipped, and fewer than three timed ones are refused.

Every ``pytest.approx`` in the tests states its absolute tolerance, and
``abs=0`` where the relative one is meant to decide. The default absolute
tolerance of approx is 1e-12, which is a whole picosecond in a figure kept in
seconds and a thousand times a pin capacitance in farads, so a comparison of
SI figures without it checks much less than its ``rel`` says.

Faults found by reading the fit, the Liberty reader and the grid model
----------------------------------------------------------------------

A reading of ``fit.py``, ``libread.py`` and ``scaling.py`` against the method,
MTBF and scaling documents found six faults, each with a failing input. Each
input is a unit test, and each test fails on commit c1f6333, before the fix.
None of the fixes changed the fit of a committed record.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - fault and failing input
     - test
   * - one noisy deepest point, moved by 4.8 ps, left no regime
     - ``tests/test_fit.py::test_one_noisy_point_keeps_the_regime``
   * - a stored reference 50 ps off the shallowest point's master time, or
       a Tdc that is no number, was taken
     - ``tests/test_fit.py::test_committed_reference_off_the_shallowest_point_is_refused``,
       ``tests/test_scaling.py::test_committed_grid_reference_off_the_shallowest_point_is_refused``
   * - a time unit read as a load, a load unit read as a time, and an
       unknown load unit ending in a bare ``KeyError``
     - ``tests/test_libread.py::test_unit_of_another_kind_raises``,
       ``tests/test_libread.py::test_kit_header_refuses_unit``
   * - a repeated attribute in one group, the last one taken
     - ``tests/test_libread.py::test_repeated_pin_attribute_raises`` and the
       other ``repeated`` tests of that file
   * - a stale point read back from the model file as "no record"
     - ``tests/test_scaling.py::test_stale_reason_is_read_back``
   * - the falling-data Tw by hand in the method document, 136.68 ps against
       the code's 134.39 ps
     - ``tests/test_method_doc.py``, which compares every figure of the
       document's results table with the fit of the committed record

Session line limit
------------------

The session refuses a command of 1024 bytes or more, because ngspice garbles
such a command without a message (design review U3).
``tests/test_session.py`` checks the limit on a real libngspice session loaded
with a resistor divider and a PWL source, and keeps every command passed to
``ngSpice_Command``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - call
     - 1023 bytes
     - 1024 bytes
   * - ``command``
     - an ``echo`` is sent whole and its text comes back
     - refused, nothing is sent
   * - ``alter``
     - a PWL list reaches the source, whose last level, held by no other
       corner, is read back within 1 nV after the last corner
     - refused, nothing is sent
   * - ``run``
     - an analysis padded with blanks is sent and counted as one run
     - refused with the circuit, point and stimulus named, nothing is sent
       and no run is counted

Every refusal states the command's length, and ``LINE_LIMIT`` is checked to
be 1023.

Grid and operating points
-------------------------

``tests/test_operating_points.py`` reads the sixteen shipped points from the
installed kit and refuses the header cases of ``tests/cases/header_*.lib``.
``tests/test_scaling_doc.py`` writes the scaling report of the committed grid
records afresh and compares it with ``doc/scaling_grid.rst``,
``doc/scaling_inversion.rst`` and the grid rows of ``signoff/pending``.

Listed mutants
--------------

``tests/cases/mutants.toml`` lists single-operator mutants of the measurement
code that once survived every unit test, with the test files that must now
fail on each. ``tests/test_mutants.py`` applies every entry to a copy of
``src/`` in CI and runs its named tests there. An entry without a named test,
or whose text is no longer on its line, fails.

Mutant draw
-----------

``make mutants SEED=N`` (``tools/mutants.py``) draws 30 mutants at random from
every single-operator change of ``fit.py``, ``replay.py``, ``write/liberty.py``
and ``measure/metastability.py``, ``release.py`` and ``constraints.py``. Each
is applied to its own copy of the tree and the unit tests are run on it,
without the record freshness test, which fails for any change to these files.
The draw is a score and not a test, so it is never part of ``make test``.

The copy is a git repository at the tree's commit, because some unit tests
name the commit with ``git rev-parse``. It takes the tree's ``.git`` folder
along and leaves out ``.venv``, ``build`` and the caches. A tree that is not a
git repository is refused before the clean run.

A mutant is killed when a test fails or cannot be collected, and it survives
when every test passes. A mutant that runs longer than 10 times the clean run
(at least 30 s) is stopped and shown as a timeout, which counts as killed. Any
other end of the run, such as a wrong test path, no test collected or a test
process killed by a signal (shown as ``killed by signal 9``), is an error. An
error is neither killed nor survived, but it stays in the total and so lowers
the score, which is the killed mutants and timeouts out of the total. The
report lists every error by name with its exit or signal.

The table gives the scores of draws on the unit tests of three commits:
109251e, before the stand-in tests, fc93011, which added them, and 59bfc90,
which added tests for survivors of seed 314. Each was made with
``tools/mutants.py --tree TREE --draw 30 --seed SEED --jobs 2`` on a copy of
the commit's tree. Tests of fc93011 were written against the survivors of
seeds 2026 and 7, so the one score of tests that had not seen their mutants
is seed 314 on fc93011.

A draw of seed 2612 on commit ef51a6d, with ``make mutants SEED=2612`` on a
fresh clone, killed 27 of 30 with no timeout and no error. Two of its three
survivors, a held-out error exactly at its allowance (``fit.py:269``) and tau
by hand of exactly zero (``fit.py:218``), are now killed by tests and stand
in ``tests/cases/mutants.toml``. The third is ``write/liberty.py:243``
``[0]`` to ``[-1]``, the one at line 227 in the table below.

A draw of seed 9103 on commit 51109a2 killed 26 of 30, with one error and
three survivors. The error is ``measure/constraints.py:87`` ``/`` to ``*``,
which the kernel killed for memory (``misses:mutant_constraints_87``). The
survivors were ``fit.py:181`` ``<`` to ``<=``, now killed by a deepest decade
of exactly three points, ``fit.py:206`` ``>`` to ``>=`` in the secant window,
which left the window unchanged and has since been written without the
comparison, and ``replay.py:71`` ``flush=True`` to ``False``, which changes
nothing that a test reads.

=====  ========  ========  ========
seed   109251e   fc93011   59bfc90
=====  ========  ========  ========
2026   9 of 30   23 of 30  23 of 30
7      15 of 30  26 of 30  26 of 30
314    8 of 30   22 of 30  25 of 30
=====  ========  ========  ========

Survivors
---------

The mutants that survive the draws with the new tests change nothing that a
test can see, or only a case of exact float equality, except those listed in
``signoff/pending``. Their line numbers are those of commit 59bfc90.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - mutant
     - why it survives
   * - ``measure/release.py:34`` ``[0]`` to ``[-1]``
     - an operating point analysis returns vectors of one point
   * - ``fit.py:28`` ``frozen=True`` to ``False``
     - no code assigns to a fit result
   * - ``fit.py:103`` ``len(tdc) - 1`` to ``len(tdc) + 1``
     - the two extra indexes take the four deepest secants, as the deepest
       point does, so the regime is unchanged
   * - ``fit.py:138`` and ``fit.py:141``, any operator
     - only the starting point of the least-squares fit moves. On the
       committed dfxtp_1 record the fitted tau is unchanged and Tw moves by
       less than 4e-6 of itself.
   * - ``write/liberty.py:227`` ``[0]`` to ``[-1]``
     - the two edges' values are checked equal to 1e-9 just above and written
       to seven digits
   * - ``measure/constraints.py:84`` ``==`` to ``!=``
     - the snake order starts from the other end of each row and still steps
       to a neighbour every time
   * - ``measure/release.py:46``, ``measure/release.py:73``,
       ``measure/metastability.py:45`` ``<`` and ``<=`` swapped
     - they differ only when two floats are exactly equal (a bracket exactly
       at the resolution, a slope of exactly 0.0, an output exactly at half
       the supply). A trace that stays inside the fit range without diverging
       was a real weakness of the release fit. Since the grid work, the fit
       refuses a trace that never rises above 100 mV
       (``tests/test_release.py::test_trace_that_stays_inside_the_fit_range_fails``).
   * - ``write/liberty.py:256`` ``cell.outputs[0]`` to ``cell.outputs[-1]``
     - every written cell has one output, and the writer refuses a cell with
       two. It is listed as ``misses:mutant_liberty_256`` until a cell with
       two outputs is written.

CI budget
---------

The table gives the steps of ``make test`` as the clean-clone CI run of commit
0cdab39 took them on this machine, restricted to two cores with
``taskset -c 2,3``, an empty ``HOME`` and a cleared environment. Nothing else
ran on those two cores. The steps are timed from the times printed in the log
and from the times at which each step wrote its files. The sample's record and
its V/T patch run side by side, one per core. signoff judges nine corners: it
replays the metastability model of dfxtp_1 at each, reads the libraries of
the two tt corners, and checks their setup and hold tables between their
points.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - step
     - measured
     - budget
   * - install, pending list and unit tests (the tests took 67 s)
     - about 98 s
     - 3 min
   * - CI sample: the dfxtp_1 record (5,914 runs in about 1,110 s, of which
       the constraints section took 5,617 runs in 954 s) and the 2 by 2 V/T
       patch (1,097 runs in about 520 s)
     - 1,113 s
     - 12 min
   * - Liberty of the nine corners and the scaling model
     - about 18 s
     -
   * - signoff run at nine corners, of which the spec rows took 754 s (the
       constraint check 504 s at tt_025C_1v80 and 522 s at tt_100C_1v80, side
       by side) and the faults 106 s
     - about 860 s
     - 10 min a corner
   * - flow tests, with the Dask test
     - 45 s
     - 5 min
   * - total
     - 2,136 s
     -

The CI sample misses its budget by about 390 s, because the record's refined
constraint tables take 954 s of it. Its patch took 0.47 s a run, against
0.80 s in the run of commit b0c101c, so the time per run moves between runs by
more than the budget's margin. The miss is listed in ``signoff/pending`` as
``misses:ci_sample_budget``. The whole run stays inside the limit of 60
minutes.

signoff's share grows with the corners and with the tables of each written
corner, because the constraint check runs two simulations at every halfway
point and centre of the four tables. Six cells at the nine corners would not
fit in 60 minutes, so the next cell that is added must come with the fixed
split of CI and release corners of the architecture, written in this table.
