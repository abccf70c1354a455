.. ----------------------------------------------------------------------------
.. transient_cost.rst  whole-filter clock period over its CPU budget
.. ----------------------------------------------------------------------------

=====================================================
Whole-filter clock period over its CPU budget
=====================================================

1. Failure
==========

A 40 us record of the whole filter (response deck, tt, schematic) took 100 s
of CPU for 10.24 clock periods, 9.8 s a period against the 2.9 s budget. It
held about 1,100 timepoints a period against the 400 assumed by the budget.

2. Cause
========

About 85 % of the timepoints lay in the 100 ns after each CLK edge, with steps
of 3 to 30 ps while the kit buffers, level shifters and non-overlap stages
switch. The run log held the line "Reducing trtol to 1 for xspice 'A' devices":
ngspice cuts the truncation-error tolerance trtol from 7 to 1 as soon as a
deck holds an XSPICE device, which the bridges and d_cosim of ctrl are, and an
``.option trtol`` in the deck is overridden.

3. Fix
======

Every simulation sets the ngspice variable ``xtrtol`` to 7, which restores the
default tolerance with the bridges present. On the same 40 us record at tt
(scratch copies of the response deck, schematic) the
timepoints fell from 10,450 to 5,700, and the differential output at five
sampling instants moved by less than 0.02 uV. Raising chgtol to 1e-13 C halved
the timepoints once more, but the supply bench then stopped with "timestep too
small" in the mapped logic, and so did the full response and mismatch records
(see the note on the CPU cost of a whole-filter clock period), so chgtol stays
at its default. The cost of a clock
period in the signed-off runs is given in the README.
