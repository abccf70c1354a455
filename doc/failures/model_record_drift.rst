.. ----------------------------------------------------------------------------
.. model_record_drift.rst  model record slipped against the clock
.. ----------------------------------------------------------------------------

=========================================
Model record slipped against the clock
=========================================

1. Failure
==========

The first tone testbench of the model wrote its record line a quarter CLK
period into P1. In the first 200-period run the record times read 2.929688 us,
6.835939 us and so on, so every period of the testbench lasted 3906.251 ns
instead of 3906.25 ns, and the record instant crept towards the end of P1.

2. Cause
========

A quarter period is 976.5625 ns, which the testbench's 1 ps precision rounds
to 976.563 ns. Each of the two delays that made up the high half of CLK was
rounded up.

3. Fix
======

The line is written 1000 ns into P1, so both delays of the high half
(1000 ns and 953.125 ns) are whole picoseconds. The time column is written
with 13 significant digits, and scripts/model_run.py refuses a record whose
lines are not exactly one CLK period apart.
