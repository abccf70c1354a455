.. ----------------------------------------------------------------------------
.. mismatch_ringing.rst  mismatch windows opened inside the power-up ringing
.. ----------------------------------------------------------------------------

=====================================================
Mismatch windows opened inside the power-up ringing
=====================================================

1. Failure
==========

The mismatch record of 263 clock periods took its offset from periods 102 to
134 and its supply tones from periods 134 and 198, on the assumption that the
DC path had settled by period 102. On sample 1 at tt (schematic) the offset
window read 1.30 mV, while the same record settles to 0.19 mV by its end. The
tone bins read 61.9 dB from VDD and 84.1 dB from ground.

2. Cause
========

After the PD release the two halves of the filter start up unevenly, and on
sample 1 the differential output swings to -94 mV within 19 clock periods.
The ladder's complex pole pair (97 us, 4.1 kHz) rings this excursion down by a
factor of e every 25 periods, so it still swung by 2.4 mV around period 110.
The offset window averaged part of a ring
cycle, and the ringing leaked into the 20 kHz bins of both tone windows. Each
supply tone also rings the ladder at its onset and at its end, and the VDD
tone's tail lies in the ground window.

3. Fix
======

The mismatch post script fits the ladder's decaying modes, with poles from the
drawn capacitors, along with the tone in each window and along with the level
in the offset window. The offset is the level that the fit settles to. Each
mode is multiplied by a free waveform of two clock periods, because the
chopper ripple (about 0.9 mV rms on sample 1) repeats over two periods. A fit
with a waveform of one clock period left the ripple in its residual, and the
ripple's share in the mode columns showed up as a false 16 uV tone.

On the same record the fit reads 0.195 mV from the window at period 102 and
0.195 mV from a window at period 228, 69.2 dB from VDD and 101.6 dB from
ground. A known tone added to the record's quiet stretch at periods 20 to 84,
where the ringing is still tens of millivolts, is read back within 0.2 dB, and
the unit tests hold that case. The tones can therefore start at period 20, and
the record ends at period 180. That record of the same sample read 0.24 mV,
69.5 dB and 101.6 dB with the schematics (run after the op-amp and CMFB
schematics had dropped their estimated wire loads).
