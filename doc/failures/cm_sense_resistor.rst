.. ----------------------------------------------------------------------------
.. cm_sense_resistor.rst  common-mode margin lost in the stage-1 sense
.. ----------------------------------------------------------------------------

======================================================
Common-mode margin lost in the stage-1 sense resistors
======================================================

1. Failure
==========

With the extracted core, the common-mode loop margin of the whole filter at
ss_cold fell to 50.7 deg (int1), against 61.6 deg on the schematic without
wire loads (signoff sim of the stability bench at ss_cold, extracted layout
and schematic). The row holds at least 45 deg, so it still passes. The
differential margin moved by about 1 deg only.

2. Cause
========

R1 and R2 (rhigh, 0.5 um by 680 um, about 1.8 MOhm) sense the stage-1 common
mode onto CMS. The kit model of a single device puts its body capacitance at
its two ends, which leaves no delay in the sense path. Drawn as straight
segments, each a kit device, the same capacitance is spread along the
resistor and adds a delay inside the common-mode loop near its 1 MHz
crossing. In a scratch copy of the extracted netlist with R1 and R2 put back
as one device each, the whole-filter margin returned to 63.1 deg.

On the op-amp bench (core_stability at ss_cold, scratch copies of the
extracted netlist with R1 and R2 cut into equal segments and no wiring
capacitance between them) the margin is 66.6 deg with one segment, 58.9 deg
with two, 56.5 deg with five, 56.0 deg with nine, 55.6 deg with 20 and 54.9
deg with 40. Beyond five segments the change is small, and part of it comes
from the head area that the model adds to every segment. The extraction also
gives each node between segments 5 to 9 fF of the body to VSS, which the kit
model counts again, and this costs another 0.8 deg (55.2 deg on the same
bench as drawn).

3. Fix
======

R1 and R2 are drawn as nine segments each, which keeps the delay within
about 1 deg of the finer cuts. Every segment is a device in every
whole-filter run: a scratch 55 us copy of the response deck at tt took 123 s
with nine segments and 158 s with 20 (extracted layout), against 93 s for
the schematic. A single device would hide a delay that the silicon has. A
smaller R1 and R2, or a small capacitor across each to cancel the delay, is
a schematic change of stage 1 and has not been made.
