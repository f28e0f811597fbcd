Synchronizer MTBF
=================

``oxsyncsheet mtbf`` tells you how long a synchronizer chain, a clock domain,
a chip and a fleet of products run between metastability failures, and how
many stages each clock domain needs to meet a target. It reads every cell
figure from the written Liberty file of the corner, never from the
measurement records, so the table is recomputed from what is shipped.

The model
---------

For a chain of N flip-flops clocked at fc, with data toggling at fd, the
failure rate sums the two data edges:

.. code-block:: text

   lambda = fc fd / 2 (Tw_rise exp(-(N-1) S_rise / tau_rise) + Tw_fall exp(-(N-1) S_fall / tau_fall))

The chain MTBF is 1 / lambda, and years are of 365.25 days. The terms follow
the paper Product Level MTBF Calculation, sections III and V.

``S`` is the resolution slack of one stage for that data edge: the clock
period minus the nominal clock-to-Q of the edge minus the setup of the next
stage for the same edge. The slack accumulates over the N - 1 stages after
the first.

``tau`` is tau_MTBF, one value per data edge over the whole slack. It is the
largest of the tau fitted on the master latch and the release taus of the
master and slave latches. In a flip-flop the master latch resolves while the
clock is high, and after the falling clock edge the closed slave latch
resolves whatever level it holds with its own time constant. The fit covers
the Tdc range that a sweep can measure, which reaches about 13 e-folds of
resolution, while a 200 MHz chain needs about 65. That deep in the tail the
closed latch's own time constant governs, so a fitted tau a few percent below
it would make the MTBF optimistic. The slack is not split at the falling edge
between the two latches, because the exponent would then carry the taus'
error times S / tau, and a 7% error in the taus would move the MTBF of a
200 MHz dfxtp_1 chain by a factor of about 13.

``Tw`` is the smallest window for which the line
tco + tau_MTBF ln(Tw / Tdc) lies on or above Q's time at every point of the
metastability sweep whose Q comes later than tco, the nominal clock-to-Q of
the edge. It is the largest of Tdc exp((Q - tco) / tau_MTBF) over those
points. A point whose Q comes no later than tco would fail only at a slack of
zero or less, which the MTBF refuses, so it bounds nothing. The line is
therefore never optimistic at a measured slack, and beyond the deepest point
it grows with tau_MTBF. The points at the shallow end, where Q has just left
tco and the resolution is not yet exponential, set Tw, so the line lies well
above Q deep in the sweep (by 160 ps for rising and 172 ps for falling data of
dfxtp_1 at tt_025C_1v80 at Tdc 1e-17 s, which is conservative there by factors
of about 9 and 10).

The figures hold for a stage whose Q drives no more than the sweep's load of
3.43 fF, about the next stage's D pin and a short wire. A heavier load delays
Q, and the MTBF is then optimistic.

Q's own tau and the Tw fitted against the master's time at the reference
point (``metastability_tw_rise``, ``_fall``) are written to the library, but
the model uses neither. Over the measurable range Q's slope can sit well
below the master's, because the transparent slave drifts while the master
hovers, whereas deep in the tail Q follows the latch's time constant. The
master's Tw is not paired with Q's clock-to-Q either, because Q lags the
master by about 333 ps at the reference point and by almost nothing deep in
the tail. The line would then lie about 333 ps late in the tail and
understate the MTBF by exp(333 ps / tau), about two orders of magnitude.

The cell figures are define()d attributes of the data pin (``D`` for dfxtp_1)
and the setup tables of the library. The stage table prints the fitted tau,
Q's tau and the release taus beside the tau and Tw used.

==============================  ==============================================
figure                          Liberty source
==============================  ==============================================
tau_MTBF per data edge          ``metastability_mtbf_tau_rise``, ``_fall``
Tw per data edge                ``metastability_mtbf_tw_rise``, ``_fall``
fitted tau per data edge        ``metastability_tau_rise``, ``_fall``
Q's tau per data edge           ``metastability_q_tau_rise``, ``_fall``
release taus                    ``metastability_release_tau_master``,
                                ``metastability_release_tau_slave``
nominal clock-to-Q              ``metastability_tco_rise``, ``_fall``
setup of the next stage         the ``setup_rising`` (or ``setup_falling``)
                                table of the data pin, ``rise_constraint`` or
                                ``fall_constraint``, interpolated bilinearly
                                at ``metastability_clock_slew`` and
                                ``metastability_data_slew``
==============================  ==============================================

The clock-to-Q and the setup are taken at the stimulus of the metastability
sweep because the MTBF's Tw is measured against that same clock-to-Q, and
only the product of Tw and exp(tco / tau_MTBF) is fixed by the measurement.
A library whose data pin lacks any of these attributes is refused, and no
default is ever assumed. A library whose tau_MTBF differs from the largest of
the fitted tau and the two release taus by more than 1e-6 of its value (the
writer prints 7 significant digits) is refused as well. A point outside the
setup table is refused rather than extrapolated.

Combining chains
----------------

A clock domain, a chip and a product add the reciprocal MTBFs of their parts,
which assumes that the parts fail independently. A chip used k times in a
product counts k times, and a fleet of K products has the product MTBF over K.
Beside every combined figure the table prints the traditional estimate, the
worst chain's MTBF over the number of chains. The traditional estimate is
never optimistic, and for a chip with one poor domain it can be pessimistic
by a factor of 20 (Product Level MTBF Calculation, section V).

Every MTBF is kept as its natural logarithm and summed with logsumexp, and it
is printed as a mantissa and a power of ten. A 2-stage chain at 10 MHz has
(N - 1) S / tau near 1400, where exp() would underflow to zero, and its MTBF
is printed as a number such as 1.39e+610 years.

Least stages
------------

The target is given for the chip. Each of the D domains is given an equal
share of the chip's failure rate, so a domain must reach D times the target
on its own. The least stages column gives the least N, up to 16, at which the
domain does. With every domain at its least stages the chip meets the target,
and the line below the table states the chip MTBF at those depths. A domain
that needs more than 16 stages is printed as "over 16".

The input file
--------------

The input is a TOML file with one ``[[domain]]`` table for each group of
identical chains.

==================  =========  ==============================================
key                 required   meaning
==================  =========  ==============================================
``chip``            no         name printed in the title (default: the file
                               name)
``target_years``    yes        chip MTBF target in years
``[product]``       no         ``chips``, the uses of this chip in one
                               product, and ``products``, the fleet size
``name``            yes        domain name, unique in the file
``clock_mhz``       yes        clock frequency of the domain
``data_mhz``        yes        data toggle rate, transitions per second
``chains``          yes        number of synchronizer chains
``stages``          yes        flip-flops per chain, the first included
``cell``            yes        the synchronizer cell
``corner``          yes        operating point, such as ``tt_025C_1v80``
==================  =========  ==============================================

A missing or unknown key, a wrong type, a clock or data rate not above zero,
a chain or stage count below one, and a slack not above zero are refused with
a message that names the file or the domain.

The Liberty file of each corner is ``lib/oxsyncsheet__CORNER.lib`` (the
committed samples). To read the freshly written one instead, give
``--library "build/lib/{corner}/oxsyncsheet__{corner}.lib"``.

Example
-------

``tests/cases/mtbf_example.toml`` describes an I/O macro with four clock
domains, all synchronized with dfxtp_1 at tt_025C_1v80, used twice on a board
with 10000 boards in the field. The table below was printed by
``make mtbf`` (``oxsyncsheet mtbf tests/cases/mtbf_example.toml``) from the
committed ``lib/oxsyncsheet__tt_025C_1v80.lib``, and the unit tests compare
it with a fresh run.

.. code-block:: text

   MTBF of chip io_macro, in years of 365.25 days, target 1000 years

   Stage figures, read from lib/oxsyncsheet__tt_025C_1v80.lib

   ========================  ============  ====  ============  ==========  ===================  ==================  =============  ============  ========  ==========
   cell                      corner        data  tau fit (ps)  tau Q (ps)  release master (ps)  release slave (ps)  tau used (ps)  Tw used (ps)  tco (ps)  setup (ps)
   ========================  ============  ====  ============  ==========  ===================  ==================  =============  ============  ========  ==========
   sky130_fd_sc_hd__dfxtp_1  tt_025C_1v80  rise  72.40         70.03       73.10                68.08               73.10          19.529        369.7     71.9
   sky130_fd_sc_hd__dfxtp_1  tt_025C_1v80  fall  71.11         64.66       73.10                68.08               73.10          11.967        376.9     126.7
   ========================  ============  ====  ============  ==========  ===================  ==================  =============  ============  ========  ==========

   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============
   domain  clock (MHz)  data (MHz)  cell     chains  stages  slack rise/fall (ps)  chain MTBF  domain MTBF  traditional  least stages
   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============
   core    200          20          dfxtp_1  16      2       4558/4496             4.03e+14    2.52e+13     2.52e+13     2
   phy     500          125         dfxtp_1  32      3       1558/1496             3.93e+04    1.23e+03     1.23e+03     4
   spi     50           12.5        dfxtp_1  8       2       19558/19496           3.36e+104   4.19e+103    4.19e+103    2
   rtc     10           1           dfxtp_1  4       2       99558/99496           3.98e+581   9.96e+580    9.96e+580    2
   chip                                      60                                                1.23e+03     6.55e+02
   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============

   Least stages give each of the 4 domains an equal share of the chip's failure rate, so each domain must reach 4000 years.
   With every domain at its least stages the chip MTBF is 1.05e+12 years.

   ========================  =====  ========  ===========
   figure                    chips  MTBF      traditional
   ========================  =====  ========  ===========
   product (2 of this chip)  2      6.14e+02  3.28e+02
   fleet of 10000 products   20000  6.14e-02  3.28e-02
   ========================  =====  ========  ===========

The chip is set by its 500 MHz domain, whose three stages leave 1.5 ns of
slack each, and which needs four stages to reach its share of 4000 years.
Both data edges use the master latch's release tau of 73.10 ps, the largest
of the three (fitted 72.40 ps and 71.11 ps, slave release 68.08 ps). The
2-stage chain of the core domain is checked by hand in the unit tests, from
the stated figures of a test library whose tau_MTBF is the master's release
tau. Note that the fleet divides the product MTBF by the number of products
in the field, so a chip that meets its own target can still fail often
across the fleet.

Before the sweep was timed on the master latch, the same input gave a core
chain MTBF of 9.04e+16 years, a chip MTBF of 1.62e+05 years and three stages
for the 500 MHz domain, from fitted Q taus of 69.86 ps and 64.47 ps and Tws
of 3.753 ps and 5.368 ps. The master's release tau and the envelope of Q's
times lower the core chain's MTBF 225 times and the chip's 132 times.

Checks
------

The paper's Tables 5 to 7 are recomputed from its single-chain and
single-chip columns and compared with every printed figure, rounded half-up
to the printed number of significant figures.

=======================================  ================  =========
figure                                   computed (years)  printed
=======================================  ================  =========
chip MTBF (Table 5)                      265.28            2.65E+02
traditional chip MTBF (section V)        13.14             13
product MTBF (Tables 6 and 7)            300.42            3.00E+02
80 products (Table 7)                    3.7553            3.76E+00
=======================================  ================  =========

The per-domain column of Table 5 holds two exact half-way values (15950 and
282.5 years for domains A and C). The log-domain arithmetic lands a few parts
in 1e15 below each of them, so half-up rounding gives 1.59E+04 and 2.82E+02
against the printed 1.60E+04 and 2.83E+02. The two are listed as misses in
``signoff/pending``, and the comparison is kept as it is. The figures above
are those printed by ``tests/test_mtbf_paper.py`` when it is run with
``pytest -s``.
