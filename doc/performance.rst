Performance
===========

OxSyncSheet characterises a cell in one libngspice session. The testbench deck,
with the kit's model library, is loaded once, and every later run changes only
the stimulus and the load by ``alter``, and the temperature by ``option temp``.
A characteriser that works point by point instead writes one deck per point
and starts one batch ngspice process for it, which reads and parses the model
library again for every point. ``make bench`` measures what the session saves
on the 7 by 7 clock-to-Q table of dfxtp_1 at tt_025C_1v80.

Running the benchmark
---------------------

Pin the benchmark to one idle core, because it times both sides on the same
core::

    taskset -c 1 make bench

The target runs ``python -m oxsyncsheet.benchmark``, which takes about eight
minutes. It keeps the decks, raw waveforms and ngspice logs of the batch side
under ``build/benchmark``, and writes the four measured values and both
analysis times of every point to ``build/benchmark/points.json``. It exits
non-zero when a run fails, when an analysis time cannot be read, or when the
two sides disagree.

What is compared
----------------

Both sides run the same deck with the same stimulus and the same step, and
both are measured by the tables' own ``tables.arc_run``. The deck is the one
the project's ``Bench`` renders for the cell. On the session side, ``arc_run``
runs each of the 49 points of the base index (``log_index`` of the slew and
load ranges) in the session, and the benchmark keeps the clock and data
corners and the stop time that it applied. At tt_025C_1v80 the pace is 1, so
``arc_run`` steps uniformly at the tables' ``MAXSTEP`` of 5 ps, and a point
that it steps by a rule with windows, or runs twice, fails the benchmark,
because a plain ``.tran`` could not repeat it. The batch side writes the kept
stimulus into its deck with the same step, and ``arc_run`` measures the
waveforms of the raw file through a stand-in for the bench that returns them.

=======  ================================================================
side     how a point is run
=======  ================================================================
session  ``Bench`` loads the deck once. Each point alters the clock and
         data PWL and the load, and runs ``tran 1e-12 STOP 0 5e-12``.
batch    The same deck text with the point's PWL and load written in, and
         ``.option acct``, ``.save`` and the same ``.tran`` added, is run
         as ``ngspice -b point.sp -r point.raw`` in its own process. A
         ``.spiceinit`` beside the decks sets ``ngbehavior=hsa``,
         ``ng_nomodcheck`` and ``num_threads=1``, as the session does.
=======  ================================================================

The session always registers its step callback. With no step limit set, the
callback never shortens a step except the last one, which it ends on the stop
time. Both sides use the SPARSE 1.3 solver.

The benchmark fails when any of the 196 values of one side differs from the
other's by more than 0.1 ps.

Results
-------

The figures come from one run on this machine (ngspice-45, commit 862e97e with
the change that measures both sides by ``tables.arc_run``, which was
committed after the run), pinned to core 3 with nothing else running on it.
Core 3 was busy for 489.4 s during the 489.6 s run, of which 488.1 s were the
benchmark and its ngspice processes.

=============  ======  ======  ======  ==========  =============
side           points  CPU s   wall s  analysis s  wall/analysis
=============  ======  ======  ======  ==========  =============
session        49      42.58   43.17   32.48       1.33
batch          49      445.22  446.43  26.94       16.57
batch/session          10.46   10.34
=============  ======  ======  ======  ==========  =============

The session's deck load took 10.56 s of its 43.17 s. The batch side spends
most of its time loading decks, because every process parses the model library
afresh, so its wall time is 16.57 times its analysis time. Its driver process
used a further 0.24 s of CPU writing decks and reading waveforms, which is not
counted above. The largest difference between the sides was 1.65e-11 ps, and
the session's values equal those of the committed record at tt_025C_1v80.

The figures move between runs. Two earlier runs of the benchmark at commit
563f8fc, with its own copy of the stimulus and measurement of ``arc_run``,
pinned to core 1 while cores 2 to 7 ran the shipped-corner batch, gave wall
ratios of 10.72 (41.65 s against 446.58 s, with the same largest difference)
and 12.55 (31.38 s against 393.89 s).

Cost of the shipped-corner batch
--------------------------------

The benchmark also prints what the records of the shipped-corner batch cost.
It reads the records under ``build/batch/results`` (or ``results`` when that
folder is missing) and the batch outcome file ``build/batch/runs/batch.json``
where it exists. A job that failed is printed with its reason and left out of
the totals. The seconds are the sum of the record's section times. To print
only this part, run::

    PYTHONPATH=src .venv/bin/python -m oxsyncsheet.benchmark --costs

The table below was printed by that command after the batch of
``jobs/dfxtp_1_shipped.toml`` had ended (``make batch JOBS=6`` on cores 2 to
7, six jobs at a time, each on one core). The seconds are the records' own
section times, and the job seconds the wall time of the job's process,
including the load of the deck.

=============  ====  =======  =====  ======
corner         runs  seconds  s/run  job s
=============  ====  =======  =====  ======
ff_100C_1v65   679   454.9    0.67   466.3
ff_100C_1v95   645   497.7    0.77   508.0
ff_n40C_1v56   730   415.8    0.57   424.3
ff_n40C_1v65   705   368.7    0.52   380.2
ff_n40C_1v76   679   409.5    0.60   422.3
ff_n40C_1v95   655   471.8    0.72   484.0
ss_100C_1v60   733   407.9    0.56   416.9
ss_n40C_1v76   771   516.0    0.67   525.9
tt_025C_1v80   685   386.4    0.56   399.2
tt_100C_1v80   674   420.5    0.62   432.3
total          6956  4349.2   0.63
=============  ====  =======  =====  ======

The ten measured corners took 434.9 s each on average. Six jobs failed and
are not counted. ss_100C_1v40 wrote its record (788 runs in 518.1 s), but its
falling-data sweep has no output crossing in the exponential regime, so the
job failed at the fit. ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40 and
ss_n40C_1v44 were refused by the step budget at their first sweep run, after
689, 671, 656 and 646 runs, and ss_n40C_1v60 stopped after 87 runs when
ngspice gave up with a timestep too small in its clock-to-Q table.
