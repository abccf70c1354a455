.. ----------------------------------------------------------------------------
.. extraction_order.rst  mismatch samples stopped after a rebuild
.. ----------------------------------------------------------------------------

==========================================
Mismatch samples stopped after a rebuild
==========================================

1. Failure
==========

In the fresh-clone CI run at commit cba83ce, mismatch samples 1 and 8 stopped
with "timestep too small" at 390.64 us, 100 clock periods plus 3.6 ns after
the CLK rise. The fresh-clone CI runs at commits a56d150 and 0b7ee8a ran all 8
samples through, and none of the three commits changed a circuit, a deck or
a simulator setting of the mismatch bench.

2. Cause
========

The extracted op-amp and CMFB differ from one build to the next. Magic lists
the devices and the coupling capacitors in a different order in each build,
and splits some couplings between one net pair into several capacitors in a
different way. Summed by net pair, the capacitances of the two CI builds at
0b7ee8a and cba83ce are equal, and the devices are the same, but the order of
the elements sets ngspice's matrix order. Section 6 of the failure note on the
timestep stops shows that a stop is the first failed Newton solve of a run,
and that moving one line of a deck moves the stop, so each build drew its own
set of stops.

3. Fix
======

scripts/extract_core.py now writes the netlist in one order: the devices by
name, with the lowest-named finger standing for each merged group, and one
capacitor for each net pair, the sum of Magic's, sorted by the pair. Rebuilt
from the GDS of both CI builds, the extracted opamp and cmfb netlists are now
equal byte for byte, and a test shuffles the elements of a small extraction
and expects the same netlist. The stops themselves are not removed by this:
the fixed order makes every build simulate the same netlist, so a CI run's
outcome is repeatable for a given commit.

4. Outcome
==========

In the fresh-clone CI run at commit 5f8cd97, which builds the extracted core
in the fixed order, all 8 mismatch samples ran through their 180 clock
periods, with the worst offset 0.286 mV (sample 1) and the worst PSRR 63.97 dB
from VDD (sample 4) and 72.03 dB from ground (sample 6).
