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
per data edge), measured again after the sweep took one data-edge window, the
uncapped hover and the tighter simulator options. The median error of delays
and slews against the kit is that of the signoff run of the earlier records
with the lib of every replayed corner in place, and was not run again on
these records; the tt figures are checked by every CI run, whose signoff
liberty check reads both tt libraries.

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
     - 72.40 / 71.11
     - 73.10 / 68.08
     - 19.53 / 11.97
     - 5.56
   * - tt_100C_1v80
     - in the library
     - 54.06 / 53.56
     - 54.78 / 51.67
     - 19.68 / 11.21
     - 4.34
   * - ss_100C_1v60
     - replayed, left out
     - 168.32 / 162.41
     - 171.40 / 183.95
     - 34.97 / 32.02
     - 10.45
   * - ff_n40C_1v56
     - replayed, left out
     - 228.81 / 222.31
     - 224.47 / 205.92
     - 19.03 / 18.51
     - 19.40
   * - ff_n40C_1v65
     - replayed, left out
     - 123.10 / 119.97
     - 121.89 / 111.17
     - 18.83 / 12.05
     - 18.22
   * - ff_100C_1v65
     - replayed, left out
     - 52.67 / 51.99
     - 53.15 / 49.05
     - 19.39 / 10.69
     - 16.66
   * - ff_n40C_1v76
     - replayed, left out
     - 70.63 / 68.58
     - 70.29 / 63.53
     - 18.05 / 10.73
     - 17.42
   * - ff_n40C_1v95
     - replayed, left out
     - 38.39 / 37.45
     - 38.36 / 34.72
     - 11.64 / 6.70
     - 16.81
   * - ff_100C_1v95
     - replayed, left out
     - 34.12 / 34.08
     - 34.43 / 31.96
     - 11.17 / 5.97
     - 15.49
   * - ss_n40C_1v76
     - withdrawn
     -
     -
     -
     -
   * - ss_n40C_1v35
     - measured, not in signoff
     - 55577 / 56815
     - 61108 / 59117
     - 100.21 / 101.94
     -
   * - ss_n40C_1v28
     - measured, not in signoff
     - 134792 / 137465
     - 147414 / 148690
     - 100.24 / 104.37
     -
   * - ss_100C_1v40
     - failed
     -
     -
     -
     -
   * - ss_n40C_1v60
     - failed
     -
     -
     -
     -
   * - ss_n40C_1v44, ss_n40C_1v40
     - failed
     -
     -
     -
     -

The MTBF takes, per data edge, the largest of the fitted tau and the two
release taus, so at ff_n40C_1v56 it uses 228.81 ps for rising data and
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
the locked replay rows, and each of these would fail them. No shipped point is
refused by the step budget any more.

- ss_n40C_1v28 and ss_n40C_1v35 have records, but their replays miss the
  held-out bound at the shallowest held-out point, Tdc 2.371e-13 s: 3.904
  and 3.151 of the allowance (falling and rising data), while every deeper
  held-out point lies within 0.20 of its allowance. These ratios come from
  ``replay.run`` on each corner's Liberty with the kit's own models in this
  project's session, not from a signoff run. At ss_n40C_1v28, falling data,
  the master resolves at 271.3 ns against 219.8 ns from the model.
- ss_n40C_1v76 had a record whose replay missed the held-out bound by 2.767
  of the allowance (rising data). Its constraint tables could not be refined:
  the nominal clock-to-Q run of falling data at a clock slew of 1.242 ns
  stops with a timestep too small on ``voffset_slave#branch``, so its record
  is no longer committed.
- ss_n40C_1v44 and ss_n40C_1v40 miss the convergence check for rising data:
  Textra at Tdc 3.16e-17 s is 124.4 ns at the full step against 198.8 ns at
  half the step at ss_n40C_1v44, and 296.1 ns against 317.0 ns at
  ss_n40C_1v40, the case with two groups of deep points described in the
  method.
- ss_n40C_1v60 now passes its clock-to-Q table, after the fix of the step
  callback at PWL corners, and misses the convergence check for falling data
  (Textra at Tdc 3.16e-17 s 33.94 ns against 32.10 ns).
- ss_100C_1v40 had a record under the earlier step rule. Measured again, its
  rising-data sweep misses the convergence check (Textra at Tdc 1.78e-17 s
  7.250 ns against 7.430 ns), so its record is no longer committed.

.. include:: corners_kit_error.rst
