.. ----------------------------------------------------------------------------
.. chopper_flicker_corner.rst  chopper removes less than 20 dB of 1/f noise
.. ----------------------------------------------------------------------------

==============================================
Chopper removes less than 20 dB of 1/f noise
==============================================

1. Failure
==========

The model bench reads an input-referred op-amp noise at 1 kHz of 248 nV/rtHz
with the chopper held and 30 nV/rtHz with it running, so chop_gain_db is
18.3 dB at tt, 18.6 dB at ss_cold and 18.0 dB at ff_hot against the
specification's stretch goal of 20 dB (signoff sim of the model bench at each
corner, extracted op-amp and CMFB, estimate from .noise with chopper folding).
The binding dynamic range is not affected, because the branches' kT/C noise
is ten times the op-amp's in band.

2. Cause
========

The 1/f noise of stage 1 still dominates at the chopper frequency. With the
chopper held, the input-referred density falls only as about f^-0.53 and reads
31 nV/rtHz at 128 kHz against a white floor of 25 nV/rtHz near 1 MHz. The
chopper moves the noise around 128 kHz and its odd harmonics to baseband, so
that residue sets the chopped density at 1 kHz. A per-device .noise at 1 kHz
(tt) puts the 1/f of the stage-1 loads (8u/2u NMOS) and of the input pair
(24u/1u PMOS) first, in that order, and reads no negative contribution.

3. Fix
======

None yet. The row is a stretch goal and gates nothing. More gate area in the
stage-1 loads and the input pair lowers the flicker corner, and a higher
chopper frequency is not open because the chopper runs at half the clock.
