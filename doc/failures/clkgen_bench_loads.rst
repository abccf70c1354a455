.. ----------------------------------------------------------------------------
.. clkgen_bench_loads.rst  clock generator timed against lumped line loads
.. ----------------------------------------------------------------------------

=====================================================
Clock generator timed against lumped line loads
=====================================================

1. Failure
==========

The clkgen bench ran ctrl and clkgen alone, with CLK and PD from ideal sources
and each phase line loaded by one MIM capacitor (1.5 pF on P1, P1B, P2 and
P2B, 0.5 pF on the early and chopper lines, 0.1 pF on P1EB and P2EB). Its
timing rows therefore did not come from the lines that the filter has
(design review, finding F8). The bench also forced a largest step of 0.5 ns,
so each run took 191 to 255 s of CPU in the CI run at commit 4231956, more
than a whole-filter run of the same length.

2. Cause
========

The lumps were estimates made before the ladder was built, and they are
heavier than the real lines. Inside the macro at tt, P1 and P2 fall in
0.45 ns (10 % to 90 %) and the chopper lines in 0.3 ns. With the faster
lines, the chopper edges follow the fall of P2 by 2.9 to 4.0 ns, and
chop_in_gap reads 2.86 ns against 4.4 ns with the lumps.

3. Fix
======

The bench runs the whole macro through the shared fixture, with its inputs
quiet at 1.5 V, and probes the phase lines inside it (``v(xdut.p1)`` and the
like). Each line is loaded by exactly the switches that it drives in the
ladder, the op-amp choppers and the CMFB, and CLK and PD come through 50 Ohm
with 2 ns edges from the shared clock source. The record ends at 48.83 us,
half a period after the eighth chopper window, and the post script fails
when fewer than 8 chopper windows are judged. Because the bench now needs
every cell of the filter, the library, cell and simulator settings sit in
one file that the sign-off, crossing-run and crossing configurations include.

The largest step was compared once at tt. A whole-filter run takes steps of
20 to 70 ps at every line edge by itself, so the 0.5 ns limit changes
nothing that the rows read. The following table gives the figures of
``signoff sim`` of the clkgen bench (schematic blocks, extracted core) with
``tran 0.5n`` and with ``tran 100n`` as the other whole-filter decks use,
beside the lumped bench of the CI run at commit 4231956.

=============================  ============  ============  ============
Figure at tt                   Lumped        Macro, 0.5 ns Macro, 100 ns
=============================  ============  ============  ============
clk_gap                        59.5 ns       59.474 ns     59.494 ns
clk_lead                       8.8 ns        8.594 ns      8.600 ns
clk_gap_lead                   68.3 ns       68.113 ns     68.137 ns
chop_in_gap                    4.4 ns        2.861 ns      2.865 ns
chop_missed                    0             0             0
Accepted timepoints                          102,448       7,276
CPU of the run                 219 to 255 s  542 s         101 s
=============================  ============  ============  ============

The two settings agree within 0.025 ns, so the bench runs with ``tran 100n``.
The CPU of a macro run is the user time of its whole ``signoff sim`` command,
and that of the lumped bench spans its three corners in the CI run.

The table below gives the figures of the same bench with ``tran 100n`` at
every corner of the sign-off and crossing configurations, each from its own
``signoff sim`` run (schematic blocks, extracted core). Every clock row holds.

=============  ========  ========  ============  ===========  ===========  ======
Corner         clk_gap   clk_lead  clk_gap_lead  chop_in_gap  chop_missed  CPU
=============  ========  ========  ============  ===========  ===========  ======
tt             59.49 ns  8.60 ns   68.14 ns      2.86 ns      0            101 s
ss_cold        64.49 ns  8.51 ns   73.04 ns      3.04 ns      0            88 s
ff_hot         54.06 ns  8.01 ns   62.12 ns      2.66 ns      0            94 s
ss_cold_hv     52.08 ns  7.39 ns   59.51 ns      2.35 ns      0            90 s
sf_cold_hv     43.35 ns  6.22 ns   49.61 ns      2.11 ns      0            95 s
fs_cold_hv     43.75 ns  5.94 ns   49.73 ns      2.11 ns      0            93 s
ff_hot_lv      66.60 ns  9.44 ns   76.09 ns      3.39 ns      0            96 s
=============  ========  ========  ============  ===========  ===========  ======

4. Status
=========

Outside the drawn core the phase lines carry no wire estimate of their own,
so the bench loads them with device gates and junctions only. The lumped
bench, whose lines were heavier, read larger chopper margins, and the
smallest margin here is 2.11 ns at sf_cold_hv.
