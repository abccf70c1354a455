.. ----------------------------------------------------------------------------
.. model_tone_leakage.rst  two-tone gain fit read the wrong level
.. ----------------------------------------------------------------------------

=========================================
Two-tone gain fit read the wrong level
=========================================

1. Failure
==========

On a synthetic record holding 0.45 V at 2 kHz and 0.02 V at 8 kHz, the first
tone fit of scripts/model_run.py read the 8 kHz gain as -27.687 dB against the
true -27.959 dB. The 2 kHz figure was right.

2. Cause
========

The fit took only the requested tone and DC, over a whole number of periods
of that tone. The 8 kHz window of 448 samples held 3.5 periods of the 2 kHz
tone, which is then not orthogonal to the fitted sine and cosine and leaks
into them.

3. Fix
======

A model record carries the frequencies of its tones, and every tone of the
record joins the least-squares fit, with DC and the chopper ripple that
alternates from one sample to the next. The tests hold the synthetic case,
which now reads exact to 1e-9 dB.
