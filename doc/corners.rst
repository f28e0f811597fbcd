Shipped operating points
========================

The kit ships sky130_fd_sc_hd Liberty files at sixteen operating points of the
tt, ss and ff processes. An integrator asks for the synchronizer depth at one
of them, so dfxtp_1 is characterised at each point in full, as at
tt_025C_1v80: latch release of the master and the slave, the clock-to-Q tables,
pin capacitance, setup and hold, and both metastability sweeps. Each Liberty
file takes its units and thresholds from the kit's own header of that corner.

The records are made by one batch, each job on its own core::

    make batch LIST=jobs/dfxtp_1_shipped.toml JOBS=6

and copied into ``results/CORNER/``. ``make libraries`` writes the library of
every corner that signoff replays into ``build/lib/``, and ``make committed``
writes the corners of the library into ``lib/``.

Status of each point
--------------------

signoff replays the metastability model at every corner of
``signoff/oxsyncsheet.toml`` and runs the locked rows ``holdout_dfxtp_1`` and
``tau_agreement_dfxtp_1`` there. A corner whose ``[[corner]]`` gives a lib is
also read by the liberty, logic, arcs and reference checks, and is part of the
written library. A corner whose model misses a bound is left out of the
library, and it stands in ``signoff/pending`` with its measured error.

The figures below come from the records of the batch above (tau by the fit
and by the release of the master and the slave latch, and the MTBF window Tw,
per data edge) and from the signoff run of these records with the lib of every
replayed corner in place (median error of delays and slews against the kit).

.. list-table:: dfxtp_1 at the shipped points
   :header-rows: 1

   * - corner
     - status
     - tau fit, rising / falling data (ps)
     - release tau, master / slave (ps)
     - MTBF Tw, rising / falling data (ps)
     - median kit error (%)
   * - tt_025C_1v80
     - in the library
     - 72.37 / 71.08
     - 73.10 / 68.08
     - 19.53 / 11.97
     - 5.56
   * - tt_100C_1v80
     - in the library
     - 54.05 / 53.57
     - 54.78 / 51.68
     - 19.68 / 11.21
     - 4.34
   * - ss_100C_1v60
     - replayed, left out
     - 168.31 / 164.92
     - 171.41 / 183.96
     - 34.97 / 32.02
     - 10.45
   * - ff_n40C_1v56
     - replayed, left out
     - 228.79 / 222.31
     - 224.47 / 205.92
     - 19.03 / 18.53
     - 19.40
   * - ff_n40C_1v65
     - replayed, left out
     - 123.03 / 119.82
     - 121.89 / 111.18
     - 18.83 / 12.05
     - 18.22
   * - ff_100C_1v65
     - replayed, left out
     - 52.68 / 52.00
     - 53.15 / 49.05
     - 19.39 / 10.69
     - 16.66
   * - ff_n40C_1v76
     - replayed, left out
     - 70.66 / 68.59
     - 70.29 / 63.53
     - 18.05 / 10.73
     - 17.42
   * - ff_n40C_1v95
     - replayed, left out
     - 38.39 / 37.64
     - 38.36 / 34.72
     - 11.64 / 6.71
     - 16.81
   * - ff_100C_1v95
     - replayed, left out
     - 34.13 / 34.08
     - 34.43 / 31.96
     - 11.17 / 5.97
     - 15.49
   * - ss_n40C_1v76
     - measured, not in signoff
     - 580.56 / 576.77
     - 589.07 / 550.77
     - 31.90 / 18.51
     - 4.24
   * - ss_100C_1v40
     - measured, not in signoff
     - 538.09 / no model
     - 549.46 / 615.53
     - 57.44 / no model
     -
   * - ss_n40C_1v60
     - not measured
     -
     -
     -
     -
   * - ss_n40C_1v44, ss_n40C_1v40, ss_n40C_1v35, ss_n40C_1v28
     - not measured
     -
     -
     -
     -

The MTBF takes, per data edge, the largest of the fitted tau and the two
release taus, so at ff_n40C_1v56 it uses 228.79 ps for rising data and
224.47 ps for falling data.

Corners left out of the library
-------------------------------

At the seven replayed corners outside the library the metastability model
passes its replay, and every arc of the tables lies within 5% or 2 ps of
ngspice. What they miss is signoff's reference bound of 10% on the median
error against the kit's own tables: the six ff corners by 15.5% to 19.4%, with
the project's delays slower than the kit's, and ss_100C_1v60 by 10.45%, with
the project's delays faster.

The kit ships two sets of device models, ``libs.tech/combined`` (which signoff
requires and the project simulates) and the older ``libs.tech/ngspice``.
``tools/probe_model_set.py`` runs the same clock-to-Q points with either set.
At the smallest slew and load of the index (10 ps and 0.5 fF) it gave:

.. list-table:: Clock-to-Q of dfxtp_1 at the smallest slew and load, falling / rising (ps)
   :header-rows: 1

   * - corner
     - kit's Liberty
     - ngspice model set
     - combined model set
   * - tt_025C_1v80
     - 265.24 / 269.22
     - 266.56 / 252.71
     - 285.78 / 271.21
   * - ff_n40C_1v95
     - 168.85 / 165.66
     - 166.60 / 154.93
     - 198.58 / 187.16

The kit's ff tables lie within 1.3% and 6.5% of the older model set and 17.6%
and 13.0% from the combined set, so most of the ff error comes from the
models rather than from the method. The probe found no output crossing at
ss_100C_1v60 with the older set, so the ss corner was not traced this way.
signoff offers ``unlike_kit`` to skip the comparison at a shifted corner. It is
not used here, and the corners stay out of the library until their bound is
met.

Points not in signoff
---------------------

Seven points have no ``[[corner]]``, because a corner in the configuration runs
the locked replay rows, and each of these would fail them:

- ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40 and ss_n40C_1v44 are refused by the
  step budget of 30,000 steps at their first sweep run (375,485, 155,722,
  85,049 and 52,844 planned steps), because their release taus of 21 ns to
  147 ns stretch the run while the step stays at 15 ps.
- ss_n40C_1v60 stops in its clock-to-Q table at a slew of 1.5 ns and a load of
  162 fF. ngspice gives up with a timestep too small at the end of a clock
  ramp, where the fine steps of 5 ps land 2e-20 s short of the ramp's corner
  and ngspice tries to reach it in one step of that length.
- ss_100C_1v40 has a record, but no point of its falling-data regime has an
  output crossing, so it has no MTBF model for falling data.
- ss_n40C_1v76 has a record, but its replay misses the held-out bound at
  2.729: for rising data at Tdc 2.371e-13 s the master resolves at 1153.93 ps
  against 1000.92 ps from the model. At the three deeper held-out points the
  error is at most 0.072 of its allowance. The fit's regime for rising data
  starts at 3.16e-14 s at this corner, so the shallowest held-out point lies
  above it.

.. include:: corners_kit_error.rst
