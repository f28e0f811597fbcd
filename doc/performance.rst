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

Both sides run the same deck with the same stimulus and the same step. The
deck is the one the project's ``Bench`` renders for the cell. Each of the 49
points of the base index (``log_index`` of the slew and load ranges) gets the
clock and data corners that ``tables.arc_run`` applies at that slew and load,
and a plain ``.tran`` whose maximum step is the tables' ``MAXSTEP`` of 5 ps
throughout. At tt_025C_1v80 the release tau (73 ps) is below the pace limit of
100 ps, so the pace is 1 and ``arc_run`` steps uniformly at 5 ps as well. The
benchmark therefore repeats the runs that the tables section makes at this
corner.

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

Both sides measure the same way. The output crossings are found in the
waveforms (read from the session, or from the binary raw file) by the function
the tables use, and the benchmark fails when any of the 196 values of one side
differs from the other's by more than 0.1 ps.

The times are taken as follows.

=============  ===============================================================
figure         source
=============  ===============================================================
CPU s          session: CPU time of the benchmark's process, from the deck
               load to the last point. batch: CPU time of the ngspice child
               processes.
wall s         ``time.monotonic`` over the same span, including the deck load
               of the session and writing every deck of the batch
analysis s     sum of ngspice's ``Total analysis time (seconds)``. The batch
               prints it with ``.option acct``. The session reports it to
               ``rusage time``, summed over the session's runs, so each run's
               share is the difference before and after it.
wall/analysis  wall s over analysis s, the overhead of each side
=============  ===============================================================

Note that ngspice's analysis time grows with other work on the core as wall
time does. It doubled when a second busy process shared the core. A missing or
unreadable analysis time fails the benchmark.

Results
-------

The figures come from one run on this machine (ngspice-45, commit 563f8fc with
uncommitted changes), pinned to core 1 while cores 2 to 7 were busy with the
ngspice jobs of the shipped-corner batch. Core 1 was busy for 488.3 s during
the 488.2 s run, of which 483.1 s were the benchmark and its ngspice
processes.

=============  ======  ======  ======  ==========  =============
side           points  CPU s   wall s  analysis s  wall/analysis
=============  ======  ======  ======  ==========  =============
session        49      41.48   41.65   32.37       1.29
batch          49      441.41  446.58  29.66       15.05
batch/session          10.64   10.72
=============  ======  ======  ======  ==========  =============

The session's deck load took 9.16 s of its 41.65 s. The batch side spent
412.6 s of its 446.6 s loading decks, 8.4 s per point on average, because every
process parses the model library afresh. Its driver process used a further
0.21 s of CPU writing decks and reading waveforms, which is not counted above.
The largest difference between the sides was 1.65e-11 ps, and the session's
values equal those of the committed record at tt_025C_1v80.

The figures move between runs while the other cores are busy. An earlier run
of the same benchmark, which printed the largest difference with fewer digits,
gave 31.38 s and 393.89 s of wall time and a ratio of 12.55.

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
