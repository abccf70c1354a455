.. ----------------------------------------------------------------------------
.. model_sampled_noise.rst  noise estimate without the sampled wideband noise
.. ----------------------------------------------------------------------------

==================================================
Noise estimate without the sampled wideband noise
==================================================

1. Failure
==========

The model bench carried each op-amp's noise into the estimate at its chopped
density in band alone. At tt the op-amps added 6.3 uVrms to 61.6 uVrms of kT/C,
and dr_db read 90.6 dB (model bench at commit 18613ae, extracted core). The
design review of the corners and the drawn core (finding F6) showed that a
white noise through a 7.32 MHz pole, sampled at 256 kHz, rises 88.7 times in
band.

2. Cause
========

Each integrating phase ends with the op-amp's noise frozen on the integrating
capacitor. The closed loop passes that noise up to beta GBW (7 to 8 MHz at tt),
a noise bandwidth of pi/2 beta GBW, and one sample a clock period folds all of
it into the first Nyquist band. The in-band density of the white floor
therefore rises by about pi beta GBW / fs, and the estimate left out every
image but the one at baseband.

3. Fix
======

The bench reads the op-amp's white floor as the median input noise density
from 1 to 10 MHz in the noisier chopper state, and adds (factor - 1) times
its square at each integrator, with beta from the integrator's drawn
capacitors in its integrating phase and GBW from the block run. The term
reaches the output through the same noise gain as the chopped op-amp noise.
A seeded test samples a white noise through a single pole on a fine grid and
matches the factor within 5%.

The table below gives the figures of the model bench at commit a3e618c
(extracted core, estimate).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - White floor
     - 25.2 nV/rtHz
     - 21.0 nV/rtHz
   * - Factor, int1, int2, int3
     - 87.1, 98.4, 93.0
     - 106.8, 120.5, 114.0
   * - Op-amp noise, in band only
     - 6.3 uVrms
     - 5.3 uVrms
   * - Op-amp noise with the sampled term
     - 50.5 uVrms
     - 46.5 uVrms
   * - Output noise, 20 Hz to 4 kHz
     - 79.6 uVrms
     - 69.6 uVrms
