Measurement records
===================

Each characterisation of one cell at one operating point is stored as one JSON
file, ``results/CORNER/CELL.json`` when committed and ``build/results/CORNER/CELL.json``
when made afresh. Every figure in a record is in SI units (seconds, farads, volts,
degrees Celsius). The writers convert to the library's units.

Top level
---------

=====================  ==========================================================
key                    content
=====================  ==========================================================
``cell``               full cell name, such as ``sky130_fd_sc_hd__dfxtp_1``
``corner``             operating point name, such as ``tt_025C_1v80``
``process``            ``tt``, ``ss`` or ``ff``
``vdd``                supply in volts
``temp``               temperature in degrees Celsius
``netlist``            SHA-256 of the extracted netlist that was simulated
``hashes``             one hash per measured section (see below)
``runs``               simulation count per section, for example ``{"tables": 73}``
``seconds``            sum of the section times, kept or made
``steps``              time steps per section, counted by the step callback
``section_seconds``    wall time per section
``readback``           temperature, supply and load read back after the last run
``kit``                the shipped Liberty whose header gave units and thresholds
``tables``             clock-to-Q delay and slew tables
``capacitance``        input pin capacitance per pin, ``{"rise": F, "fall": F}``
``constraints``        setup and hold tables
``release``            latch release of the master latch (second tau)
``release_slave``      latch release of the slave latch, where the cell table
                       lists its nodes
``metastability``      the sweep per data edge, ``{"rise": {...}, "fall": {...}}``
``inputs``             per section, what it read from the sections before it
``capture_after``      the capture window that the tables left, which the
                       constraints start from
=====================  ==========================================================

A section hash covers only what determines that section: its measurement
module, the session and bench core (``ngspice.py``, ``measure/bench.py``), the
module of the cell's kind (``measure/dff.py`` for the D flip-flops), the deck
as rendered for the cell with placeholders for the corner and the paths, the
cell's row of the cell table and the extracted netlist. A module or deck
template added for another kind of cell therefore leaves the records fresh. The sections are measured in the order release,
tables, capacitance, constraints, rising-data sweep and falling-data sweep, and
a section also depends on what it reads from those before it. These inputs are
stored with it:

=======================  =====================================================
section                  inputs
=======================  =====================================================
release                  none
tables, capacitance      ``pace`` of the release tau; the tables also start
                         the capture window at 1 ns (``capture``)
constraints              ``pace``, ``capture`` (the tables' ``capture_after``)
                         and ``load``, the load point of the tables' index
sweep of each data edge  ``pace``, ``load``, ``setup`` (the setup of that edge
                         at the middle clock and data slews) and
                         ``release_tau``
=======================  =====================================================

A section is stale when its hash differs from the tree's or its stored inputs
differ from what the record now gives. ``characterize`` decides this section
by section, in order, and makes only the stale ones again, so a section that
is made again hands its new results to the ones after it, and a remade section
whose results did not change leaves them as they are. ``--fresh`` makes every
section. ``liberty`` refuses a record with a stale or missing section.

Tables
------

``tables`` holds ``index_slew`` (clock transition, s), ``index_load`` (F), and
``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``, each a
list of rows, one row per slew and one column per load. ``data_slew`` is the D
transition used in those runs.

Constraints
-----------

``constraints`` holds the ``load``, and ``setup_rise``, ``setup_fall``,
``hold_rise`` and ``hold_fall``, each on its own index: ``index_clock_slew``
and ``index_data_slew`` (s), ``values`` as a list of rows, one row per clock
slew and one column per data slew, the slews that the refinement ``added`` to
each axis, the count of its ``rounds`` and ``runs``, and the runs made again
after a timestep too small (``retried``, as clock slew, data slew and the
value tried). ``nominal_clock_slew``,
``nominal_rise`` and ``nominal_fall`` hold the clock-to-output per clock slew
that the push-out limit refers to. ``rise`` and ``fall`` name the data edge. A
setup is the clock time minus the data time at which the cell still passes; a
hold is the data time minus the clock time. The constraints hash of a full
record also covers the refinement (``measure/constraint_tables.py``), which
the grid records' one-point tables do not run.

Metastability
-------------

Each data edge (``rise``, ``fall``) holds:

===================  ==========================================================
key                  content
===================  ==========================================================
``data_slew``        data transition of the sweep (s)
``clock_slew``       clock transition of the sweep (s)
``load``             output load (F)
``tco``              nominal clock-to-Q at the setup arrival (s)
``setup``            the setup arrival used for ``tco`` (s)
``boundary``         the capture boundary Delta0 (s), data time minus clock time
``noise_floor``      the final bisection bracket (s)
``side``             ``capture`` or ``miss``: the side of the boundary whose
                     master time grows as Tdc shrinks
``side_times``       master and output times (``{"master": s, "q": s}``) of
                     the two runs at Tdc 1e-10 s that chose the side, null
                     where a run had no crossing
``maxstep``          maximum time step of the sweep outside the windows, the
                     release tau over 73 (s)
``edge_step``        maximum time step inside the windows around the input
                     edges and the capture, one sixteenth of the slew (s)
``data_window``      the data arrivals (s, relative to the sampling event)
                     that the data edge's window spans in every run from
                     the bracket on: the 20 ps bracket widened by 1e-10 s
                     on each side
``capture``          span of the capture window after the sampling clock
                     edge's 50% point, the nominal clock-to-Q (s)
``edge_margin``      ramp widths that an edge's window reaches past each end
                     of its ramp
``step_budget``      the most steps that a run may plan
``steps``            time steps of all the sweep's runs
``pace``             stretch of the stimulus settling times, 1 at and below
                     100 ps of release tau
``wrong_side_tdc``   Tdc of a deep run that landed on the wrong side, or null
``below_floor``      deep points within a factor of 100 of that Tdc, not
                     fitted
``window``           observation window after the sampling event (s)
``points``           list of ``{"tdc": s, "master": s, "q": s}``: the master
                     time is the last crossing over the whole run of the
                     master nodes' difference through half the supply, and
                     ``q`` the output's last 50% crossing after the sampling
                     event, or null where it has none
``reference``        ``{"tdc": s, "time": s}``, the master time of the
                     shallowest timed point, from which Textra is taken
``nominal_master``   master time of the nominal run at the setup arrival
``absent``           Tdc of a late-side run at the shallowest Tdc whose
                     master never crosses, kept out of the fit; empty while
                     the late side is chosen as the side whose master
                     crosses later
``capture_time``     master times of the final bisection run on each side,
``miss_time``        or null where it had none (not used to choose the side)
``convergence``      boundary and deepest points again at half the time
                     step, and ``reference_time``, the reference point's
                     master time at half the step (not judged)
``runs``             runs of the nominal run (with its capture doublings),
                     the coarse sweep, the narrowing of its bracket, the
                     bisection (with the two bracket ends run again under
                     the data-edge window), deep sweep and convergence
                     check
===================  ==========================================================

Both times are signed from the sampling event, so a master that flipped
before the clock edge has a negative time. Textra is ``master - reference``.
The fit reads ``points`` and ``reference``, and the MTBF's Tw reads ``q`` and
``tco``. Neither simulates.

Release
-------

``release`` holds the two ``nodes``, the ``offset`` of the equilibrium (V), the
node voltages there, and per direction (``plus``, ``minus``) the fitted tau (s)
the ``span`` and ``maxstep`` of the run that left 100 mV, and the samples of
``time`` and ``dv`` used in the fit.

Grid records
------------

A grid record holds one cell at one point of the voltage and temperature
grid, ``results/grid/POINT/CELL.json``, written by ``oxsyncsheet scale``. It
has ``"kind": "grid"``, the top-level keys above except ``kit``, ``tables``
and ``capacitance``, and these:

=====================  ==========================================================
key                    content
=====================  ==========================================================
``status``             ``measured`` or ``failed``
``reason``             why a failed point could not be measured, else null
``extrapolated``       true where the supply or temperature lies outside the
                       range of the shipped points of the process
``maxstep``            the sweeps' maximum time step outside the windows (s)
``edge_step``          the sweeps' maximum time step inside the windows (s)
``steps``              time steps per section of the point
``section_seconds``    wall time per section of the point
``pace``               the stretch of the stimulus settling times
``clock_to_q``         ``cell_rise``, ``cell_fall``, ``rise_transition`` and
                       ``fall_transition`` at 122.5 ps of clock slew and 3.43 fF
``constraints``        setup and hold at 122.5 ps of clock and data slew, as 1 by
                       1 tables
``partial``            in a failed record only: the sections measured before the
                       failure, which give no figure, and under
                       ``missed_sweeps`` the sweep of an edge that missed its
                       convergence check, never fitted
=====================  ==========================================================

The fits are made where the records are read. A failed record holds the
point, the hashes, the runs and the reason, and no figure. Besides the
sections of a full record, ``hashes`` holds ``point``, which covers the code
that measures a grid point.
