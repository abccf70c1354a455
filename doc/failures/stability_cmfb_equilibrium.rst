.. ----------------------------------------------------------------------------
.. stability_cmfb_equilibrium.rst  loop margins read away from the CMFB's point
.. ----------------------------------------------------------------------------

=====================================================
Loop margins read away from the CMFB's own point
=====================================================

1. Failure
==========

Both stability benches tied CMC to VCMB through 10 MOhm and held the chopper
in CH1 with every integrator in its integrating phase. A switched-capacitor
CMFB settles where CMC = VCMB + (output CM - VCM), not at VCMB, so the benches
measured the op-amp at output levels that the filter never has. The old
core_stability deck on today's extracted core (signoff sim at tt, ss_cold and
ff_hot, scratch copy of the deck of commit 99cda6d with HOLD tied low) gave
the figures below.

=========  ===========  ============  ============
Corner     Output CM    pm_dm (CH1)   pm_cm (CH1)
=========  ===========  ============  ============
tt         1.498 V      67.19 deg     65.32 deg
ss_cold    0.976 V      76.15 deg     56.95 deg
ff_hot     2.010 V      60.09 deg     73.75 deg
=========  ===========  ============  ============

With CMC held at the CMFB's equilibrium and the old decks' loading, int3 read
59.22 deg in CH1 and 58.75 deg in CH2 at ff_hot (scratch copies of the new
core_stability deck, extracted core), below the 60 deg of stability_dm and
core_pm_dm.

2. Cause
========

The bench-only DC path at CMC defined the operating point instead of the
CMFB. At ff_hot it held the outputs 0.51 V above VCM, which read 0.87 deg more
margin than the filter's own point in CH1. The drawn core also differs by
about 0.5 deg between the chopper states, which the CH1-only decks never saw.
The old decks loaded each output with both of its sampling branches at once,
and measured no hold phase, in which the input branches leave the summing
junction and the feedback factor of int3 rises from about 0.83 to 0.97.

3. Fix
======

In both benches a controlled source feeds the 10 MOhm path with
VCMB + (output CM - VCM), and each run is voided unless CMC lies within 1 mV
of that target. The deck prints the output common mode of every case. Every
loop is measured in CH1 and CH2 and in its integrating and its hold phase,
with the ladder's own branch connections for the phase, and the worst case is
the figure. A run takes four operating points and 16 AC sweeps from 10 kHz to
1 GHz (about 25 s for the stability bench at tt on one thread).

The figures below come from signoff sim of the stability bench at commit
a83c901 on the circuit of commit 99cda6d, with the op-amp and CMFB from
today's extracted layout. That layout has no HOLD port yet, so its netlist was
extracted against the schematic of commit f550c2c and the two hold switches
were added by hand, off with HOLD low. Each cell gives pm_dm / pm_cm in deg.
CMC lay within 0.23 mV of its target in every case, and the output common
mode read 1.5000 to 1.5001 V at tt, 1.4898 to 1.4899 V at ss_cold and
1.5084 to 1.5085 V at ff_hot.

===============  ================  ================  ================
Case             tt                ss_cold           ff_hot
===============  ================  ================  ================
int1 CH1 int     92.79 / 59.23     103.33 / 51.07    85.01 / 68.04
int1 CH1 hold    106.80 / 56.85    119.01 / 48.54    97.24 / 65.63
int1 CH2 int     92.42 / 59.23     102.98 / 51.07    84.61 / 68.04
int1 CH2 hold    106.43 / 56.85    118.60 / 48.55    96.84 / 65.63
int2 CH1 int     90.00 / 59.57     100.56 / 51.10    81.90 / 68.30
int2 CH1 hold    107.32 / 56.85    119.87 / 48.86    97.64 / 65.89
int2 CH2 int     89.55 / 59.57     100.12 / 51.10    81.42 / 68.30
int2 CH2 hold    106.96 / 56.85    119.48 / 48.86    97.24 / 65.89
int3 CH1 int     68.74 / 64.08     79.20 / 55.09     60.57 / 72.82
int3 CH1 hold    70.07 / 63.14     80.91 / 54.07     61.09 / 72.14
int3 CH2 int     68.26 / 64.08     78.70 / 55.09     60.09 / 72.82
int3 CH2 hold    69.53 / 63.14     80.32 / 54.07     60.57 / 72.14
Worst            68.26 / 56.85     78.70 / 48.54     60.09 / 65.63
===============  ================  ================  ================

core_stability gave the int3 rows of this table to the hundredth of a degree
at all three corners (signoff sim, same commits). The schematic op-amp and
CMFB (signoff sim --schematic) read the same in both chopper states, with
worst cases of 69.69 / 64.26, 80.28 / 57.92 and 61.48 / 71.70 deg at tt,
ss_cold and ff_hot. The hold phase is not the worst case for int3, because
the nulling zero adds more lead at its higher crossover than the higher
feedback factor costs. The worst differential margin, int3 in CH2 while
integrating at ff_hot, is 60.09 deg. The new decks load int3's output in its
integrating phase with one sampling branch, as the ladder does, where the old
decks loaded two, which is worth 1.34 deg at ff_hot in CH2. The margin leaves
no room against the 62 deg that the op-amp is designed to.
