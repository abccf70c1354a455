.. ----------------------------------------------------------------------------
.. fullscale_one_period.rst  THD fitted over one tone period
.. ----------------------------------------------------------------------------

=====================================================
THD fitted over one tone period
=====================================================

1. Failure
==========

The fullscale bench of the sign-off configuration fits the ladder's decaying
modes together with harmonics 1 to 10 of the 1 kHz tone over one tone period
(periods 34 to 290 of the clock), and repeats the fit with the poles moved by
0.5% each way. In the fresh-clone CI run at commit 137032d (schematic with
the extracted op-amp and CMFB, tt, 1.0 Vrms) the fit failed its own check:
thd_pct read 0.098% (H2 0.061%, H3 0.058%) and moved by 0.0031% with the
poles, against a bound of 0.001%, so thd_1k has no figure.

2. Cause
========

Over exactly one period of the tone, the decaying modes lie almost in the
span of the constant and the harmonics, so the fit cannot tell the two
apart. The same record, fitted with the poles scaled from -2% to +2%, left
the same residual of 15.37 uV at every scale while the THD ran from 0.112%
to 0.088%: the mode terms change nothing that the harmonics cannot also
carry, and what the fit gives to the harmonics is arbitrary. The plain read
of the window, without the modes, gives 0.99%. The same post script on the
model's record at the check's level reads 9.5% over one period and 0.086%
over two (failure note "Model output stopped short of the rails", section
2), where the two periods give the harmonics of 1 kHz only every other bin
of the window and the modes can no longer hide among them.

3. Fix
======

Not fixed in the sign-off bench. The record needs two tone periods after its
lead-in (2.134 ms, 256 more clock periods, about 38 more CPU minutes at the
cost of the CI run of the README) or a window that starts after the modes
have decayed by about 10^4 (some 230 periods later), and either runs past
the CPU budget and past the time-out that CI's limit allows a single run.
The full-scale check (make fullscale-check) already runs the deck for two
tone periods. Its bench, run at 1.0 Vrms at tt outside CI (signoff sim at
commit c09ae50, 5260 s of CPU), read 0.0013% THD (H3 0.0012%) with a spread
of 0.000001% over the shifted poles, so the two-period fit holds where the
one-period fit does not. thd_1k stands on the pending list with this reason.
