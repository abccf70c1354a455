.. ----------------------------------------------------------------------------
.. model_opamp_tolerance.rst  op-amp block run stalled in a transient op
.. ----------------------------------------------------------------------------

================================================
Op-amp block run stalled in a transient op
================================================

1. Failure
==========

The first op-amp deck of the model bench tightened the tolerances to reltol
1e-6, vntol 1e-10 and abstol 1e-16 for the offset. Its first operating point
failed gmin and source stepping, fell back to a transient operating point, and
ran for ten minutes at tt without ending (scratch run, extracted op-amp and
CMFB). With the deck's own tolerances the same point converges after dynamic
gmin stepping. The next run then stopped on a garbled sweep line, because
ngspice wrote a note on stderr into the middle of a line of stdout.

2. Cause
========

Newton could not meet the tightened tolerances at the summing junctions and at
CMC, which see only capacitors, off switches and the 1 GOhm bench-only paths.
Which of the three tolerances stalled it was not isolated. The offset does not
need them, because VOS is taken as vod / A0 less vid, two small numbers that
the run prints each to six digits.

3. Fix
======

The deck keeps the header's tolerances. The bench writes stdout and stderr to
separate files, reads the figures from stdout alone and searches both for
failures, and a run that falls back to a transient operating point fails.
