.. ----------------------------------------------------------------------------
.. extracted_offset.rst  offset above its limit with the drawn core
.. ----------------------------------------------------------------------------

=====================================================
Offset above its limit with the drawn core
=====================================================

1. Failure
==========

The mismatch bench of 180 clock periods read an offset of 3.40 mV on sample 1
at tt with the extracted op-amp and CMFB, against the limit of 3 mV. The same
sample with the schematics read 0.24 mV. The supply rejection read 74.0 dB
from VDD and 70.7 dB from ground, against 69.5 dB and 101.6 dB with the
schematics.

The figure does not depend on the window. The fitted level of the ladder's
modes read 3.36 to 3.42 mV from windows of 32 periods starting anywhere from
period 84 to 148, and the differential output rings about it (from -4.75 mV at
period 147 to -3.01 mV at period 177).

2. Cause
========

Not yet found. The extracted netlist holds other device names and another
device order than the schematic, and signoff renumbers the devices, so sample
1 of the extracted core need not be the same mismatch draw as sample 1 of the
schematic. The start-up excursion
of the differential output also grew from -94 mV to -280 mV. Either the layout
adds a systematic offset and ground coupling, or the draw is worse, and the
other seeded samples on the extracted core will tell which.

The response record at tt, which has no mismatch, shows that the offset is
systematic. Its differential output averaged over periods 72 to 200 (exactly
one period of the 2 kHz tone and four of the 8 kHz tone, so the tones average
out) reads -2.89 mV with the extracted core (signoff sim of the response
bench) and +0.65 mV with the schematics (the 257-period record of the first
circuit, same window). The layout therefore adds about -3.5 mV that the
chopper does not remove, which points at a difference in the parasitic
capacitance of the two halves of the signal path rather than at the input
pair.

3. Fix
======

Open. The offset row stays failed until the eight samples on the extracted
core are within 3 mV.
