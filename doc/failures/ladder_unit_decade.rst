.. ----------------------------------------------------------------------------
.. ladder_unit_decade.rst  decade-small unit capacitor passes dynamic_range
.. ----------------------------------------------------------------------------

====================================================
Decade-small unit capacitor passes dynamic_range
====================================================

1. Failure
==========

The second circuit fault was first planned as the ladder's unit capacitor a
decade too small (45 fF in place of 0.45 pF), caught by dynamic_range. On a
patched copy, rebuilt with the design script, dr_db read 80.6 dB at tt,
81.2 dB at ss_cold and 80.1 dB at ff_hot, so the row still passed (signoff sim
of the model bench at each corner, extracted op-amp and CMFB, model and
estimate). The same runs without the patch read 90.6, 91.2 and 90.1 dB.

2. Cause
========

The nominal filter is 16 dB inside the row. kT/C of the branches is 99% of the
in-band noise (61.6 uVrms of 61.9 uVrms at tt), so a tenfold smaller ladder
raises the noise by 10 dB, and the swing and the op-amp's share are nearly
unchanged.

3. Fix
======

The planted slip is the unit capacitor written as 4.5e-15 F where 450 fF is
meant, two decades small. Every drawn size stays above the cap_cmim minimum
side, and dr_db reads 70.6 dB at tt, 71.2 dB at ss_cold and 70.1 dB at ff_hot
on the patched copy (same runs as above).
