Method
======

OxSyncSheet measures a cell in one libngspice session per cell and process
corner. The session loads the kit's device models from
``libs.tech/combined/sky130.lib.spice`` once, and the testbench contains the
cell's layout as ``signoff extract`` writes it, with C-only parasitics. Every
later change of stimulus, supply or load is an ``alter``, and every change of
temperature is an ``option temp``. After each analysis the session reads back
the temperature probe (``Btemp ntemp 0 V=temper``), the supply and the load,
and a run whose read-back differs from its operating point fails with both
values in the message.

The testbench is ``src/oxsyncsheet/decks/testbench.sp.j2``. It contains a copy
of the extracted subcircuit whose latch nodes are added as ports, and a
voltage-controlled switch with an offset source across each latch. The
switches stay open (1e13 ohm) except in the latch release. The nodes come from
the cell table and are checked in code to exist and to drive each other
through a CMOS inverting stage.

Input edges are straight ramps whose 20% to 80% time is the slew. Delays are
taken between 50% crossings and output slews between 20% and 80%, the
thresholds of the kit's Liberty header.

Clock-to-Q tables
-----------------

The index is log-spaced over 10 ps to 1.5 ns of clock slew and 0.5 fF to
162 fF of load, seven points each. One transient stores a 1, a 0 and a 1, and
the last two clock edges give ``cell_fall``, ``fall_transition``,
``cell_rise`` and ``rise_transition``. The halfway point of every interval is
simulated along the first and last row and column of the table. Where straight
interpolation between the neighbours misses by more than 2.5% or 1 ps (half
the sign-off bound), the halfway point is added to that axis and the check
repeats, at most three rounds.

Pin capacitance is the charge drawn from the pin's source during an edge,
divided by the supply, for the rising and the falling edge.

Setup and hold
--------------

Both are found by bisection on the data arrival to 1 ps, on a 3 by 3 grid of
clock and data slews (10 ps, 122.5 ps and 1.5 ns) at the load of 3.43 fF. The
first point of a table starts from a 1 ns bracket, and each later point starts
from its neighbour's value with a 20 ps bracket that is shifted outward and
doubled while it does not hold.

A setup run passes when the output switches to the new value no later than
1.1 times its nominal clock-to-Q (data settled 0.5 ns before the ramp) and
ends within 10% of the supply from it, with no crossing back. A hold run
starts with the output at the new value, stores the old value at the sampling
event, and passes by the same push-out and settling rule while the data moves
to the new value after the event.

Metastability sweep
-------------------

The sweep variable Delta is the data's 50% time minus the sampling event's
50% time, at 122.5 ps of data and clock slew and 3.43 fF of load. The latch
release runs first, and the observation window is the nominal clock-to-Q plus
30 release taus. The steps are:

1. The nominal clock-to-Q is the output time with the data at the setup
   arrival of the same slews.
2. A coarse sweep in 20 ps steps from the setup arrival brackets the capture
   boundary. At a slow point the step stretches with the pace described
   below.
3. Bisection narrows the bracket to 1e-19 s, or stops when a halving leaves
   the output time unchanged. The final bracket is the noise floor and its
   midpoint the boundary Delta0.
4. One run on each side of Delta0 at Tdc = 1e-10 s chooses the late side,
   the side whose last 50% crossing of the output comes later. Its output
   time grows as Tdc shrinks, and it is the side that is swept and stored.
   The last bisection runs do not decide it, because they lie too close to
   the boundary. At tt_100C_1v80 with falling data, the last miss-side
   bisection run dips through 50% and comes back at 1.274 ns, later than the
   capture side's 1.091 ns, while no miss-side run from Tdc 1e-10 s down
   crosses at all.
5. The deep sweep runs four points per decade of Tdc from 1e-10 s down to one
   hundred times the noise floor. A deep run that lands on the wrong side of
   Delta0 shows that the simulator's own noise reaches that Tdc. The sweep
   then stops, and the points below one hundred times that Tdc are kept in
   the record as ``below_floor`` but are not fitted.
6. The convergence check bisects again at half the time step, from a bracket
   of 1e-15 s around Delta0 that widens tenfold up to the agreement bound,
   and repeats the three deepest points. The boundary, the tau of those
   points and their Textra must agree within 2% or 1 ps, or the record
   fails. A sweep with fewer than three timed points fails too.

The maximum time step of a sweep is the master release tau over 73, which is
1.0014 ps at tt_025C_1v80. It is stored in the record and written as
``metastability_maxstep`` in the Liberty, and the replay uses it. Where the
release tau exceeds 100 ps, every settling time of the stimuli (the gaps
between clock edges, the observation window of the nominal runs, the first
bracket and the step of the setup and hold bisection, the settling of the
clock-to-Q run) is stretched by the release tau over 100 ps, because the
cell's own delays grow with it. The nominal point and every faster point run
with the unstretched stimuli.

Textra is the output time minus the nominal clock-to-Q. The fit follows the
paper Product Level MTBF Calculation, section II: Textra = -tau ln(Tdc / Tw).
It is made with lmfit on the points whose local slope in ln(Tdc) lies within
10% of the deepest decade's, with every fourth of them, counted from the
second, held out and predicted within 5% or 2 ps. Tw is also recomputed by
hand from two fitted points two decades apart and must lie within a factor of
1.2 of the fitted Tw.

Latch release
-------------

With the master latch closed (CLK = 1 for dfxtp_1) and its switch closed, the
offset source is bisected in DC to 1 uV until the switch carries no current.
The switch then opens at 1 ns with the offset displaced by +1 mV and by -1 mV,
and tau is the inverse slope of ln|dV| while |dV| lies between 5 mV and
100 mV. A latch that has not left 100 mV by the end of the 4 ns span is
released again with the span and its maximum step doubled, up to twelve
times (16 us), and one that never leaves it fails. The larger of the two is
the release tau, and it must lie within 20% of the fitted tau of each data
edge. The slave latch of dfxtp_1 is released
the same way with CLK = 0.

Results
-------

The figures below are those of the committed record
``results/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.json``, made by
``make characterize`` on this project's CI machine (ngspice 45).

.. list-table:: dfxtp_1 at tt_025C_1v80
   :header-rows: 1

   * - figure
     - rising data
     - falling data
   * - tau by the fit
     - 69.86 ps
     - 64.47 ps
   * - Tw by the fit
     - 3.753 ps
     - 5.368 ps
   * - Tw by hand
     - 3.392 ps
     - 5.002 ps
   * - nominal clock-to-Q at setup
     - 369.7 ps
     - 376.9 ps
   * - setup arrival of the sweep
     - 71.9 ps
     - 126.7 ps
   * - boundary Delta0
     - -50.850 ps
     - -112.976 ps
   * - noise floor
     - 7.45e-20 s
     - 7.45e-20 s
   * - late side
     - capture
     - capture
   * - Textra at Tdc = 1e-17 s
     - 898.5 ps
     - 851.1 ps
   * - maximum time step
     - 1.0014 ps
     - 1.0014 ps
   * - worst held-out error over its allowance
     - 0.202
     - 0.140

The master latch release gave 73.10 ps (+1 mV) and 70.40 ps (-1 mV) at an
offset of 11.12 mV, with the nodes at 0.790 V and 0.779 V. The slave latch
gave 68.08 ps and 66.36 ps. On both edges the side runs at Tdc 1e-10 s gave
an output crossing on the capture side (336.7 ps and 343.0 ps) and none on the
miss side, so the capture side is the late side for this cell. The record took
685 runs in 355 s on one core.
