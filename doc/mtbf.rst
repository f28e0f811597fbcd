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

``tau`` is one value over the whole slack, the larger of the fitted tau and
the fitted tau times the ratio of the slave latch's release tau to the
master's. The slave latch resolves whatever the master left at the falling
clock edge with its own tau, and the ratio is known only to a few percent, so
the larger tau is taken to avoid an optimistic MTBF. Splitting the slack at
the falling edge would move a 200 MHz dfxtp_1 chain's MTBF by a factor of
about 13 on a 7% error in the ratio.

The cell figures come from the library as follows.

==============================  ==============================================
figure                          Liberty source
==============================  ==============================================
tau, Tw per data edge           ``metastability_tau_rise``, ``_fall``,
                                ``metastability_tw_rise``, ``_fall``
slave tau ratio                 ``metastability_slave_tau_ratio``
nominal clock-to-Q              ``metastability_tco_rise``, ``_fall``
setup of the next stage         the ``setup_rising`` (or ``setup_falling``)
                                table of the data pin, ``rise_constraint`` or
                                ``fall_constraint``, interpolated bilinearly
                                at ``metastability_clock_slew`` and
                                ``metastability_data_slew``
==============================  ==============================================

The clock-to-Q and the setup are taken at the stimulus of the metastability
sweep because Tw was fitted against that same clock-to-Q, and only the
product of Tw and exp(tco / tau) is fixed by the measurement. A library whose
cell lacks any of these attributes is refused, and no default ratio of 1 is
ever assumed. A point outside the setup table is refused rather than
extrapolated.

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

   ========================  ============  ====  ============  ===========  =============  =======  ========  ==========
   cell                      corner        data  tau fit (ps)  slave ratio  tau used (ps)  Tw (ps)  tco (ps)  setup (ps)
   ========================  ============  ====  ============  ===========  =============  =======  ========  ==========
   sky130_fd_sc_hd__dfxtp_1  tt_025C_1v80  rise  69.86         0.9313       69.86          3.753    369.7     71.9
   sky130_fd_sc_hd__dfxtp_1  tt_025C_1v80  fall  64.47         0.9313       64.47          5.368    376.9     126.7
   ========================  ============  ====  ============  ===========  =============  =======  ========  ==========

   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============
   domain  clock (MHz)  data (MHz)  cell     chains  stages  slack rise/fall (ps)  chain MTBF  domain MTBF  traditional  least stages
   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============
   core    200          20          dfxtp_1  16      2       4558/4496             9.04e+16    5.65e+15     5.65e+15     2
   phy     500          125         dfxtp_1  32      3       1558/1496             5.20e+06    1.62e+05     1.62e+05     3
   spi     50           12.5        dfxtp_1  8       2       19558/19496           1.04e+111   1.30e+110    1.30e+110    2
   rtc     10           1           dfxtp_1  4       2       99558/99496           1.39e+610   3.48e+609    3.48e+609    2
   chip                                      60                                                1.62e+05     8.67e+04
   ======  ===========  ==========  =======  ======  ======  ====================  ==========  ===========  ===========  ============

   Least stages give each of the 4 domains an equal share of the chip's failure rate, so each domain must reach 4000 years.
   With every domain at its least stages the chip MTBF is 1.62e+05 years.

   ========================  =====  ========  ===========
   figure                    chips  MTBF      traditional
   ========================  =====  ========  ===========
   product (2 of this chip)  2      8.12e+04  4.33e+04
   fleet of 10000 products   20000  8.12e+00  4.33e+00
   ========================  =====  ========  ===========

The dfxtp_1 slave latch releases faster than its master (ratio 0.9313), so
the fitted taus are used as they stand. The chip is set by its 500 MHz
domain, whose three stages leave 1.5 ns of slack each. The 2-stage chain of
the 200 MHz domain is checked by hand in the tests: the exponent S / tau is
65.25 for rising data and 69.74 for falling data, and the chain MTBF is
9.04e+16 years. Note that a fleet of 20000 of these macros
fails about every 8 years, although a single chip meets its 1000-year target
about 160 times over.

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
