Design review
=============

The plan was reviewed before design work, and a second review of the plan and
the specification added four cases (S1 to S4). A third review of the changed
plan added T1 to T6, and a fourth, after a study of the method off the nominal
point, added U1 to U10. A fifth, of the interval model, added V1 to V7. Each row below states the fault
in the project's words, its severity, the fix, and the test or run that covers
it. A row whose part is not built yet says so, and its part stands in
``signoff/pending``.

Tests are named as ``file::test``. "CI" means the run of ``make test`` by
``.ci/run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - R1
     - A fault patch planted in signoff's copy of the project would run the
       original tree when the tool is installed in the virtual environment, so
       every planted fault would pass unnoticed.
     - high
     - The virtual environment holds the dependencies only. Every command,
       the replay bench and every fault build run ``python -m oxsyncsheet``
       with ``PYTHONPATH=src`` from the tree they stand in, and the replay
       prints the folder of the module it loaded.
     - signoff's faults check catching ``fit_log10`` in CI;
       ``tests/test_project.py::test_replay_runs_the_tree_it_stands_in``
   * - R2
     - Re-characterising six cells in CI and starting every setup and hold
       bisection from a 1 ns bracket would take most of the 60 minute limit.
     - high
     - CI re-characterises the fixed sample of ``ci/sample.toml``
       (dfxtp_1 at tt_025C_1v80). Each setup and hold point after the first
       starts from its neighbour's value with a 20 ps bracket, widened only
       where it does not hold. The sample states its run counts, and the
       sample command fails when a fresh run takes another count.
     - ``tests/test_project.py::test_sample_fits_the_budget``,
       ``tests/test_measure.py::test_seeded_bracket_widens_when_it_does_not_hold``,
       the run counts and wall time in the CI log
   * - R3
     - dlclkp_1 gives no GCLK edge when it captures GATE = 0, so the table
       run, the falling-GATE sweep and its setup have nothing to time.
     - high
     - The cell table gives each arc its own events. Not built yet: dlclkp_1
       is not characterised, and its bench is refused until the module of
       the clock gate kind exists.
     - not built yet (pending row for dlclkp_1)
   * - R4
     - A bisection whose runs raise on a missing output crossing stops at its
       first step, because half of its runs have no crossing by design.
     - high
     - A measurement declares the crossings it may lack, and their absence is
       an outcome. Any other missing crossing raises.
     - ``tests/test_measure.py::test_declared_missing_crossing_is_an_outcome``,
       ``tests/test_measure.py::test_undeclared_missing_crossing_raises``
   * - R5
     - The V/T replay has no grid in a fresh clone.
     - high
     - The grid records are committed under ``results/grid/``, and CI
       measures a 2 by 2 patch of them afresh (1.60 and 1.80 V, 25 and
       100 C) in one session, which must equal the committed records within
       1% or 0.5 ps. signoff replays the interpolated model at two points off
       the grid.
     - the ``[[patch]]`` of ``ci/sample.toml`` in ``make sample``;
       ``tests/test_rebuilt_grid.py``; signoff's rows
       ``vt_middle_dfxtp_1`` and ``vt_last_supply_dfxtp_1``
   * - R6
     - ``alterparam`` works only after ``reset``, which reloads the deck and
       drops every alter and the temperature.
     - medium
     - The session refuses ``reset`` and ``alterparam``, changes stimuli,
       supply and load only by ``alter`` and temperature by ``option temp``,
       and reads back temperature, supply and load after every analysis.
     - ``tests/test_session.py::test_refuses_reset_and_alterparam``,
       ``tests/test_session.py::test_temperature_check_names_both_values``,
       ``tests/test_session.py::test_supply_check``; the ``readback`` of
       every record
   * - R7
     - MTBF overflows for ordinary slow clocks.
     - medium
     - Every MTBF is kept as its natural logarithm, edges, chains, domains
       and chips are summed with logsumexp, and MTBF is printed as a power
       of ten. A clock or data rate not above zero, a stage or chain count
       below one and a slack not above zero are refused with the domain's
       name.
     - ``tests/test_mtbf.py::test_large_exponents_stay_finite`` (exponents
       700, 750 and 1500), ``tests/test_mtbf.py::test_combining_keeps_huge_figures``,
       ``tests/test_mtbf.py::test_refused_chain_names_the_domain``,
       ``tests/test_mtbf.py::test_slack_just_either_side_of_zero``,
       ``tests/test_mtbf.py::test_chain_count_below_one_is_refused``,
       ``tests/test_mtbf_table.py::test_refused_domain_is_named``
   * - R8
     - dlxtp_1 timed from its data edge would fold the data lead into Textra
       and overstate Tw.
     - medium
     - Every output time is taken from the sampling event, one nominal
       clock-to-Q at the setup arrival serves Textra and is stored, and the
       replay compares absolute output times.
     - the replay's absolute-time comparison for dfxtp_1 (spec row
       ``holdout_dfxtp_1``); dlxtp_1 is not built yet
   * - R9
     - The replay would re-bisect every boundary and take most of signoff's
       budget.
     - medium
     - The Liberty stores the boundary per data edge to 1e-22 s, and the
       replay confirms it with one run 1e-17 s to each side.
     - the spec check's time in the CI log;
       ``tests/test_replay.py::test_replay_confirms_the_boundary_then_matches_the_model``,
       ``tests/test_replay.py::test_replay_refuses_a_moved_boundary``
   * - R10
     - The paper's product and fleet figures agree only for a product MTBF
       between 300.4 and 300.5 years.
     - medium
     - The tables are parsed from a copy of the paper's text in
       ``tests/fixtures/`` and every figure is recomputed from the
       single-chain and single-chip columns, then compared with the printed
       figure by half-up rounding to its own number of significant figures.
       The rounded columns are compared, never used.
     - ``tests/test_mtbf_paper.py::test_product_mtbf_range`` (300.42 years),
       ``tests/test_mtbf_paper.py::test_product_from_rounded_column``,
       the rest of ``tests/test_mtbf_paper.py``. Domains A and C of Table 5
       miss at a half-way tie and are listed in ``signoff/pending``.
   * - R11
     - A window fixed in clock-to-Q delays cuts off the deep sweep at low
       supply.
     - high
     - The latch release runs first, and the sweep's window is the nominal
       clock-to-Q plus 30 release taus. The record stores the window.
     - the ``window`` and deepest point of each sweep in the record; the
       grid records at 1.00 and 1.20 V (``results/grid/``), whose windows
       reach microseconds where the latch still resolves

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - S1
     - The slave latch resolves the part of the slack after the clock falls,
       at its own tau, while the MTBF would apply the master's tau to the
       whole slack.
     - high
     - The cell table lists the slave nodes of dfxtp_1, and the record holds
       a second latch release of the slave with CLK = 0
       (``release_slave``). The committed record gives 68.1 ps and 66.4 ps
       for the slave against 73.1 ps and 70.4 ps for the master, so at
       tt_025C_1v80 the master's tau over the whole slack errs on the safe
       side. The split of the slack at the falling clock edge was replaced
       by T2 below, one conservative tau over the whole slack.
     - the record's ``release_slave``; the MTBF part is covered by T2
   * - S2
     - For one data edge the late output may lie on the side of the boundary
       that a capture-side sweep never times.
     - medium
     - Every bisection run keeps the last 50% crossing of the output on both
       sides. The side whose last crossing comes later is swept, stored as
       ``side`` and replayed.
     - ``tests/test_measure.py::test_late_side_in_both_orders``; the record's
       ``capture_time`` and ``miss_time`` per edge. For dfxtp_1 at
       tt_025C_1v80 the miss side gave no output crossing on either edge, so
       the capture side is the late side there.
   * - S3
     - One hash over all measurement code makes every record stale on any
       edit, and the cell table was not in it.
     - high
     - A record holds one hash per section, over that section's measurement
       module, the session and bench core, the module of the cell's kind, the
       deck as rendered for the cell, the cell's table row and the extracted
       netlist.
     - ``tests/test_records.py::test_changed_section_hash_is_stale``,
       ``tests/test_records.py::test_section_hash_follows_the_cell_row``
   * - S4
     - Five cells would ship tau and Tw that no gate replays, and the scan
       flop has two sampled inputs for one set of cell attributes.
     - high
     - Every cell that ships a metastability model is to have a replay bench
       in CI, and the scan flop's attributes are to name the sampled pin. Not
       built yet: only dfxtp_1 is characterised and replayed.
     - not built yet (pending rows of the five cells)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - T1
     - At tt_100C_1v80 the last miss-side bisection run of a falling-data
       sweep dips through 50% and returns late, so the miss side would be
       chosen and every deep point on it has no crossing.
     - high
     - The late side is chosen from one run on each side at the shallowest
       deep-sweep Tdc (``choose_side``), and that run is the first deep
       point. A deep sweep left with fewer timed points than the
       convergence check needs fails with the cell, point and edge.
     - the grid point ``results/grid/tt_100C_1v80/``, which chose the
       capture side on both edges; ``tests/test_sweep_recorded.py`` on the
       outcomes recorded there; ``tests/test_sweep.py``
   * - T2
     - Splitting the slack at the falling clock edge and using the slave's
       tau after it moves a 200 MHz dfxtp_1 chain's MTBF 12.8 times on a 7%
       tau ratio that no replay resolves.
     - high
     - One tau over the whole slack. The rule of this row (the larger of the
       fitted tau and the fitted tau times the slave-to-master release ratio)
       is replaced by U9 below, and the ratio attribute is gone.
     - see U9
   * - T3
     - dlclkp_1 gives no GCLK pulse at the setup arrival for a falling GATE,
       so its nominal clock-to-Q does not exist there.
     - high
     - The nominal is to be taken at the hold time where the late side
       switches only on a kept value. Not built yet.
     - not built yet (pending row for dlclkp_1)
   * - T4
     - A fixed 1 ps step makes the sweep at low supply take about 38 minutes
       per cell.
     - medium
     - The step is the release tau over 73 (1.0014 ps at tt_025C_1v80),
       stored per sweep in the record and as ``metastability_maxstep`` in
       the Liberty, and the replay uses the stored step. The halved-step
       check stays. At slow points the stimulus settling times stretch by
       the release tau over 100 ps, and the release span doubles until the
       latch leaves 100 mV.
     - the step, run count and seconds of every grid record: the slowest
       measured point, ss_125C_1v00 (release tau 7.59 ns, step 104 ps), took
       354 runs, against 267 at tt_025C_1v80; the replay reads the step from
       the Liberty (``tests/test_replay.py``). The halved-step check misses
       at many points at or below 1.40 V and -40 C to 25 C, which stand in
       ``signoff/pending`` with their reasons (``doc/scaling.rst``).
   * - T5
     - Remaking only the constraint sections after a setup change leaves a
       nominal clock-to-Q taken at the old setup arrival.
     - medium
     - Every section of a full record stores the inputs it read from the
       sections before it (the pace of the release tau, the capture window,
       the load, and for each sweep its setup and release tau).
       ``characterize`` decides in order whether each section is stale, by
       its hash or by inputs that differ from what the record now gives, so a
       section that is made again passes its new results on, and
       ``liberty`` refuses a record with a stale section.
     - ``tests/test_jobs.py``, the tests of a changed setup, release tau and
       hash, and of a remade section whose results change or stay;
       the records of dfxtp_1 at the shipped points, made by
       ``make batch`` (``doc/corners.rst``)
   * - T6
     - A replay row at a tt point above the ss grid extrapolates at every ss
       corner, and every row repeats at every corner of its process.
     - high
     - Each ``at`` row names exactly one corner of its process with
       ``corners`` and a reason, so it runs once and inside its own grid.
     - the rows ``vt_middle_dfxtp_1`` and ``vt_last_supply_dfxtp_1`` of the
       locked limits ``signoff/oxsyncsheet.limits.toml``, run in CI at
       tt_025C_1v80 only; their companions in ``signoff/oxsyncsheet.toml``,
       ``vt_last_supply_ff_dfxtp_1`` at 1.85 V and 60 C and
       ``vt_last_both_ff_dfxtp_1`` at 1.85 V and 112.5 C (run at
       ff_100C_1v95), each with its Textra row; the CI budget in
       ``doc/testing.rst``. The ss companion ``vt_middle_ss_dfxtp_1`` at
       1.50 V and 60 C (run at ss_100C_1v60) misses at 5.198 and is a
       stretch row, listed as ``misses:vt_middle_ss_dfxtp_1``. The ss grid
       has no interval in its last supply interval, nor in the last interval
       of both axes, whose four corners have a model, so it has no row there
       (pending rows ``scaling:sky130_fd_sc_hd__dfxtp_1/ss_last_supply`` and
       ``ss_last_both``, written by ``scaling.last_interval_rows`` and
       tested in ``tests/test_scaling.py``).

Review of the method off the nominal point
------------------------------------------

A review of the V/T grid found most points off the nominal one without a
model. A study on the project's own bench measured the causes, and the plan
changed: every sweep run is timed on the master latch, and the MTBF takes its
tau from the latch and its Tw from Q. A second change limits the step by
time (U2 and U8). The rows below are those that these changes answer. U7 and
the wrapper part of U6 belong to the datasheet formats, which are not built
yet, and their parts stand in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - U1
     - Timed on Q, the falling-data sweep of dfxtp_1 at tt_100C_1v80 fitted
       42.58 ps against a release tau of 54.78 ps, because the transparent
       slave drifts while the master hovers and Q crosses 50% at a master
       difference that shrinks with the hover.
     - high
     - Every run is timed on the master: the last crossing over the whole run
       of the master nodes' difference through half the supply, signed from
       the sampling event. Q's time is stored beside it and fitted on its own
       over the same points, and the model never uses it. The fit's regime
       admits a point while its local slope lies within 5% of the deepest
       decade's, which keeps the bend at the shallow end out.
     - ``tests/test_sweep_recorded.py`` on the recorded falling-data sweeps
       of tt_100C_1v80 and tt_085C_1v80;
       ``tests/test_fit.py::test_regime_keeps_the_recorded_bend_out`` (53.57
       and 55.63 ps against release taus of 54.78 and 57.01 ps) and
       ``tests/test_fit.py::test_ten_percent_rule_took_in_the_recorded_bend``;
       the tt grid of ``make scale PROCESS=tt``, where every measured point
       has a model (``doc/scaling.rst``)
   * - U2
     - At tt_025C_1v20 a sweep step of tau/73 (65 ps) under-resolves the
       204 ps ramps, and the boundary moved 2.9 ps and 5.0 ps at half and a
       quarter of the step (bound 2.6 ps). At ss_n40C_1v28 a 2 ns step gave a
       nominal clock-to-Q off by a factor of 2 and capture outcomes that were
       not monotonic in the data arrival.
     - high
     - libngspice's step callback, registered with ``ngSpice_Init_Sync``,
       limits each step by time. The clock-to-Q and constraint runs step at
       5 ps around every input edge and over the capture after each clock
       edge, and at 5 ps times the pace elsewhere. The sweep's step is
       tau/73, but never above one eighth of the slew (15.3 ps at 122.5 ps):
       with the fine step only around the edges and the capture, the hover
       at 65 ps gave deep points at tt_025C_1v20 whose tau moved 4.2% and
       whose Textra at Tdc 1e-17 s moved 2.1% at half the step, so the cap
       holds over the whole run there (see ``doc/method.rst``). ngspice ends
       a step short of the stop time once the callback is registered, which
       would fail the run as a timestep too small; the callback ends such a
       step at the stop time.
     - ``tests/test_step_rule.py`` (the windows, the limit before, inside
       and after them, the planned count, a second simulation with and
       without the callback, runs ending at their stop time, the cap at the
       edge step in both orders); tt_025C_1v20 through the whole check in
       ``make scale PROCESS=tt`` (``doc/scaling.rst``). ss_n40C_1v28 is not
       covered: its clock-to-Q, setup and hold are now resolved, but its
       sweep is refused by the step budget and stands in
       ``signoff/pending``
   * - U3
     - ngspice garbles a command of 1024 bytes or more without a message, so
       an ``alter`` of a long PWL list would run a truncated stimulus.
     - medium
     - The session refuses any command, ``alter`` or analysis longer than
       1023 bytes before anything is sent.
     - ``tests/test_session.py::test_command_of_1023_bytes_is_sent_whole``,
       ``tests/test_session.py::test_command_of_1024_bytes_is_refused_unsent``,
       ``tests/test_session.py::test_alter_of_1024_bytes_is_refused_unsent``,
       ``tests/test_session.py::test_run_of_1024_bytes_is_refused_unsent``
   * - U4
     - A replay that timed Q against the stored clock-to-Q plus a
       master-timed Textra would carry the slope gap between Q and the
       master into every unseen point and fail the held-out row.
     - high
     - The master's reference time and its Tdc are pin attributes
       (``metastability_reference_rise`` and ``_tdc_rise``, and the same for
       fall). ``replay`` and ``replay-vt`` time the master through the same
       nodes against the reference plus Textra and print Q beside it.
     - signoff's rows ``holdout_dfxtp_1``, ``vt_middle_dfxtp_1`` and
       ``vt_last_supply_dfxtp_1`` in CI;
       ``tests/test_replay.py::test_replay_confirms_the_boundary_then_matches_the_model``,
       ``tests/test_replay.py::test_log10_model_fails_the_holdout``,
       ``tests/test_vt_replay.py::test_replay_times_the_master_against_the_interpolated_reference``
   * - U5
     - The master has no crossing after the event where the latch is not
       disturbed, so a time taken only after the event is missing at Tdc
       1e-10 s, where dfxtp_1's master flipped before the clock edge.
     - high
     - The master's time is its last crossing over the whole run, signed, so
       an early flip gives a negative time. A missing master crossing is an
       outcome only in the side choice at Tdc 1e-10 s, where it counts as
       the earliest. Any deep-sweep run without one fails the record with its
       point and Tdc. The reference is the master time of the shallowest
       timed point, stored with its Tdc.
     - ``tests/test_sweep.py::test_master_flipped_before_the_event_gives_a_negative_time``,
       ``tests/test_sweep.py::test_master_that_never_reaches_half_the_supply_gives_none``,
       ``tests/test_sweep.py::test_deep_run_without_a_master_crossing_fails_with_the_cell_point_and_tdc``,
       ``tests/test_sweep.py::test_master_flipped_before_the_event_still_chooses_the_capture_side``,
       ``tests/test_sweep_recorded.py::test_side_is_chosen_on_the_master_at_1e_10``;
       dlclkp_1's falling-GATE record is not built yet (its pending row)
   * - U6
     - The V/T rule "one point in the last interval of both axes" had no
       interval with four modelled corners in any grid: at tt, 1.80 to
       1.95 V and 100 to 125 C lacked tt_125C_1v80. A reset synchronizer
       written from the cell list at a corner whose library lacks dfrtp_2
       would fail the flow.
     - high
     - The last-interval point is taken among intervals whose four corners
       have a model. The tt grid gained a 1.85 V row and a 110 C column, so
       that 1.85 to 1.95 V and 110 to 125 C has four, and the rows
       ``vt_last_both_dfxtp_1`` and ``vt_textra_last_both_dfxtp_1`` replay
       it at 1.90 V and 117.5 C (``doc/scaling.rst``). The wrapper part is
       not built yet and stands in ``signoff/pending``.
     - signoff's rows ``vt_last_both_dfxtp_1`` and
       ``vt_textra_last_both_dfxtp_1`` in CI; the wrapper part has no test
       yet
   * - U8
     - A 15 ps cap over the whole window costs 132 times the steps at
       ss_n40C_1v28 and 892 times at tt_n40C_1v00, and the replay rebuilt its
       pace from the stored step times 73, which gives pace 11.2 at every
       capped point instead of 32.5 at ss_n40C_1v60.
     - medium
     - The replay takes its pace from the stored master release tau, and
       the stored step, edge step and capture span set its step rule. A run
       whose rule plans more steps than the budget (30,000) is refused
       before it starts, and so is a sweep whose convergence runs at half the
       step would be, right after its nominal run. The point then stands in
       ``signoff/pending`` with that reason. The cap of U2 makes the slowest
       points cost more than the tau/73 rule's steps, so they are refused.
     - ``tests/test_replay.py::test_replay_paces_by_the_stored_master_release_tau``,
       ``tests/test_replay.py::test_replay_simulates_at_the_stored_step``,
       ``tests/test_step_rule.py::test_run_above_the_budget_is_refused_before_it_starts``,
       ``tests/test_sweep.py::test_sweep_whose_half_step_runs_pass_the_budget_is_refused_after_the_nominal_run``;
       the grid's slowest points with their steps and seconds in the records
   * - U9
     - The MTBF used the fitted taus (69.86 and 64.47 ps for dfxtp_1 at
       tt_025C_1v80) over a 200 MHz slack that reaches about 65 e-folds,
       where the closed latch's release tau (73.10 ps) governs, so it was
       optimistic 18 times for rising and about 3700 times for falling data.
     - high
     - Per data edge the MTBF's tau is the largest of the fitted tau and the
       master's and slave's release taus. All four are pin attributes, and
       ``oxsyncsheet mtbf`` refuses a library that lacks one or whose
       ``metastability_mtbf_tau`` is not that largest tau. This replaces T2's
       rule.
     - ``tests/test_mtbf.py::test_resolution_tau_is_the_largest`` (each tau
       largest in turn, in every order),
       ``tests/test_mtbf.py::test_tau_mtbf_of_a_smaller_tau_is_refused``,
       ``tests/test_mtbf.py::test_library_without_an_attribute_is_refused``,
       ``tests/test_mtbf.py::test_200mhz_dfxtp_1_chain_by_hand``
   * - U10
     - Pairing the master-referenced Tw with Q's clock-to-Q would understate
       the MTBF about 150 times at tt_025C_1v80, because Q lags the master by
       about 333 ps at the reference point and by almost nothing deep in the
       tail.
     - medium
     - The MTBF's Tw is the envelope of Q's times: the least Tw for which
       tco + tau_MTBF ln(Tw / Tdc) lies on or above Q at every deep-sweep point
       whose Q comes later than tco. The replay prints the least margin of
       that line over Q's simulated times at its unseen points, and a spec
       row holds it at or above zero.
     - ``tests/test_fit.py::test_mtbf_line_lies_on_or_above_the_recorded_sweep``,
       ``tests/test_fit.py::test_point_no_later_than_tco_bounds_nothing``,
       ``tests/test_fit.py::test_mtbf_tw_by_hand``,
       ``tests/test_replay.py::test_mtbf_margin_by_hand``; signoff's row
       ``mtbf_margin_dfxtp_1``

Review of the interval model
----------------------------

Review replays at points off the five gating at-points found the V/T
interpolation high by up to 2.96 times the Textra bound, and a reviewer then
read the changed plan. The rows below are those that the interval check
answers (V1, V5 and V6). V2, V3, V4 and V7 changed the shared measurement
code and the bench, and every record was measured again once after them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - V1
     - tt, in the interval 1.40 to 1.60 V and 0 to 25 C: vt_textra_error_ratio
       2.96 and setup_fall 1.55, interpolated high; ff, 1.56 to 1.65 V and 25
       to 100 C: 1.08. The five gating at-points passed (worst 0.784), and the
       ss companion missed at 5.66 but was kept as a stretch row.
     - high
     - Every interval with four modelled corners is replayed at its centre
       by ``make intervals``. A miss adds the midpoint of the axis along which
       ln(tau) changes more, for at most three rounds, and an interval that
       still misses is refused by every reader and listed with both ratios.
       No accuracy row is a stretch row, and the ss stretch rows and their
       pending row are gone.
     - the committed check (``results/grid/sky130_fd_sc_hd__dfxtp_1.intervals.json``,
       ``doc/scaling_intervals.rst``)
       and ``tests/test_scaling_doc.py::test_every_interval_with_four_modelled_corners_has_its_centre_ratios``;
       ``tests/test_intervals.py::test_a_point_in_a_refused_interval_is_refused_and_one_in_a_passed_interval_is_served``,
       ``tests/test_vt_replay.py::test_point_of_an_interval_that_missed_never_reaches_the_bench``,
       ``tests/test_intervals.py::test_the_check_splits_a_miss_replays_its_halves_and_stops_after_the_last_round``,
       ``tests/test_scaling_doc.py::test_every_committed_split_follows_the_rule_from_a_miss``,
       ``tests/test_project.py::test_no_accuracy_figure_is_judged_by_a_stretch_row``
   * - V2
     - tt_025C_1v20 with a tau/73 hover (65.4 ps): tau over the three
       deepest points moved 26% at half step, because the bisection and the
       deep sweep placed the data edge's window differently and their step
       grids saw boundaries up to 3.9e-14 s apart. ss_n40C_1v28 to 1v44 were
       refused by the budget under the 15.3 ps cap.
     - high
     - One data-edge window, fixed once the boundary is bracketed, serves the
       bisection, the deep sweep and the convergence runs, and the hover
       steps at tau/73 with no cap. The options (``reltol=1e-5 vntol=1e-9
       abstol=1e-15``) and the edge step (slew/16) were chosen by a rule
       stated before the study set was run, which gave 20 of 22 edges a
       model against 13 under the earlier options and edge step.
     - the study set's outcome per candidate in ``doc/method.rst``
       (``tools/rule_study.py``), the grid records measured again,
       ``tests/test_sweep.py::test_every_run_after_the_bracket_steps_on_one_window``,
       ``tests/test_step_rule.py::test_hover_step_is_the_release_tau_over_73_with_no_cap``,
       ``tests/test_sweep_recorded.py`` on the recorded sweeps
   * - V3
     - After V2 the held-out replay knew only the boundary and timed its
       points with a window around it, so at the slow corners that V2 admits
       it would step on another grid than the sweep that made the stored
       figures.
     - high
     - The window is stored per data edge, relative to the sampling event,
       as ``data_window`` in the record and as
       ``metastability_window_early_*`` and ``metastability_window_late_*``
       on the data pin. The replay builds its boundary confirmation and its
       points on it, and the V/T replay fixes its own window by the sweep's
       own steps.
     - ``tests/test_replay.py::test_replay_steps_on_the_sweeps_data_window_at_a_slow_point``,
       ``tests/test_vt_replay.py::test_boundary_is_found_on_one_data_window``,
       ``tests/test_liberty.py::test_data_window_reads_back_as_written``,
       ``tests/test_libread.py::test_garbled_data_window_raises``; signoff's
       held-out rows of ``meta_dfxtp_1`` at the nine ``[[corner]]`` entries of
       ``signoff/oxsyncsheet.toml``
   * - V4
     - A coarse bracket is 20 ps times the pace, 199 ns at tt_n40C_1v00, so a
       window fixed on it would cost about 32,000 steps at half step, found
       only after about 75 runs because the up-front budget check left the
       window out.
     - medium
     - The bracket is halved to 20 ps (absolute) on the edge's own window
       before the window is fixed, with both ends run again under it, at
       most 40 halvings. One function checks the budget, for every run and
       once after the nominal run for a half-step run with the window at its
       full width.
     - ``tests/test_sweep.py::test_window_at_a_high_pace_is_fixed_on_a_20_ps_bracket``,
       ``tests/test_sweep.py::test_narrowing_is_bounded_by_count``,
       ``tests/test_sweep.py::test_bracket_that_no_longer_holds_under_the_window_fails``,
       ``tests/test_sweep.py::test_sweep_whose_half_step_runs_pass_the_budget_is_refused_after_the_nominal_run``;
       the grid record of tt_n40C_1v00
   * - V5
     - Refinement of the tt interval 1.40 to 1.60 V adds 1.50 V. If a point
       added there fails, as tt_070C_1v20 and tt_070C_1v85 did, an interval
       beside it that passed its centre would split into two that each lack
       a corner, and readers would refuse it with a message that names no
       pending row.
     - medium
     - A split adds only the two points on the edges of the interval that
       missed, and an interval that passed is never split: it is served from
       its own four corners whatever points its neighbours add on its edges.
       Every refusal names a pending row, which is the interval's own or
       the row of a tensor point that it lacks.
     - ``tests/test_intervals.py::test_a_passed_interval_keeps_its_corners_when_a_point_added_for_its_neighbour_fails``,
       ``tests/test_intervals.py::test_states_of_a_stale_result_a_failed_corner_and_a_failed_replay``
   * - V6
     - Were the interval check judged stale only against the records, a new
       interpolant or set of logarithmic figures would leave every record
       untouched and the old ratios would stay "fresh" for a new model.
     - medium
     - The check stores the hashes of the grid records, each process's model
       (figures to nine significant digits), the model builder
       (``vtmodel.py``, ``fit.py``, ``store.py``), the replay code (``intervals.py``,
       ``replayvt.py``, ``replay.py``), the measurement code, the decks and
       the netlist. Every reader compares them before it serves a point, and
       a CI test fails when one differs.
     - ``tests/test_intervals.py::test_a_change_of_any_input_makes_the_check_stale``
       (each input changed in turn),
       ``tests/test_intervals.py::test_the_model_hash_sees_a_figure_at_nine_digits``,
       ``tests/test_intervals.py::test_a_model_that_the_check_was_not_made_for_is_refused``,
       ``tests/test_intervals.py::test_a_reader_refuses_every_point_once_a_source_changes``,
       ``tests/test_intervals.py::test_a_code_change_during_the_run_is_refused``,
       ``tests/test_scaling_doc.py::test_committed_interval_check_holds_for_the_records_models_and_code``
   * - V7
     - Every section hash covered ``ngspice.py``, ``measure/bench.py`` and
       every deck template, and the timeline raised for the latch and the
       clock gate, so adding those cells would have staled every record of
       dfxtp_1 and the interval check again.
     - medium
     - The bench is a shared core (session, step rule, budget, windows,
       crossings, capture doubling, latch check) and one module per cell
       kind, of which the D flip-flop's (``measure/dff.py``) is built. A
       section's hash covers the core, its own kind's module and the deck as
       rendered for its cell. The latch check evaluates the loop with the
       held side pins at their levels, so dfrtp_2's master passes with
       RESET_B = 1.
     - ``tests/test_bench_kinds.py::test_another_kind_leaves_the_hashes_and_the_core_changes_them``,
       ``tests/test_bench_kinds.py::test_deck_hash_follows_the_template_and_the_row_not_the_corner``,
       ``tests/test_bench_kinds.py::test_reset_flop_master_passes_with_reset_high``,
       ``tests/test_bench_kinds.py::test_nodes_that_form_no_latch_are_still_refused``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - fault
     - severity
     - fix
     - covered by
   * - L1
     - Setup and hold tables on three slews missed direct runs between their
       points by up to 16 times the bound.
     - high
     - Each table is refined at halfway points to half the bound.
     - signoff row ``constraint_between_dfxtp_1``;
       ``tests/test_constraint_tables.py``
   * - L2
     - The MTBF document never named the load on Q at which tco and Tw hold,
       so a heavily loaded stage would trust an optimistic MTBF.
     - medium
     - The model section states the sweep's load of 3.43 fF.
     - ``doc/mtbf.rst``, The model
