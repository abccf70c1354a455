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
core_stability deck on the extracted core of commit 99cda6d (signoff sim at
tt, ss_cold and ff_hot, scratch copy of that commit's deck with HOLD tied low)
gave the figures below.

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
1 GHz. The stability bench takes about 26 s at tt on one thread, against about
8 s for the old deck.

The figures below come from signoff sim of the stability bench at commit
a83c901 on the circuit of commit 99cda6d, with the op-amp and CMFB from
that commit's extracted layout. The layout has no HOLD port yet, so its netlist was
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
no room against the 62 deg that the op-amp is designed to, and core_stability
read 60.28 deg at the fast silicon, 3.0 V, 85 C crossing (ff_hot_lv, int3 in
CH2 while holding, same commits).

4. Compensation
===============

The nulling resistors R3 and R4 are lengthened from 32 to 40 um of rppd
(about 8.3 to 10.4 kOhm at typical sheet resistance), with the Miller
capacitors left at 30 x 30 um. The length was chosen from a sweep of
core_stability on the extracted core, worst case of the four states at ff_hot,
given below. Each length was drawn by a scratch copy of the layout script and
extracted as in section 3 (signoff sim with the decks of commit a5e60ca).

=========  ===========  ===========
R3, R4     ff_hot       ff_hot_lv
=========  ===========  ===========
32 um      60.09 deg    60.28 deg
36 um      62.44 deg    62.90 deg
40 um      64.71 deg    65.17 deg
44 um      66.91 deg    67.38 deg
48 um      69.02 deg    69.50 deg
=========  ===========  ===========

Below about 40 um the margin is within 0.5 deg of 62 deg, and the layout
still changes. A longer resistor leaves the op-amp's unity-gain frequency
(11.7 MHz at tt, extrapolated from its single-pole slope) unchanged and
moves the lowest loop crossover up, from 7.22 to 7.42 MHz at ff_hot. In a
scratch transient of int3 in CH2 while integrating (a 2 mV differential step
in the loop, extracted core) the output settled to 0.1% of the step in
196 ns at ff_hot with 40 um against 202 ns with 32 um, and in 130 ns against
138 ns at ss_cold, with a smaller undershoot. The longer resistor also gives
the lightly loaded integrators a shelf near 0 dB in their hold phase, where
the loop gain crosses 0 dB at up to 41 MHz with more than 100 deg of margin.

The figures below, pm_dm / pm_cm in deg, come from signoff sim of the
stability bench at tt, ss_cold and ff_hot through the sign-off configuration
and at ff_hot_lv through the crossing-run configuration, at commit c34c429.
The extracted op-amp is the scratch drawing with 40 um resistors, with the
hold switches added as in section 3, because the committed layout still draws
32 um. The core_stability bench gave the int3 rows to the hundredth of a
degree at all four corners of the core configuration.

===============  ================  ================  ================  ================
Case             tt                ss_cold           ff_hot            ff_hot_lv
===============  ================  ================  ================  ================
int1 CH1 int     100.06 / 60.93    111.96 / 52.95    91.04 / 69.59     92.13 / 70.08
int1 CH1 hold    116.52 / 58.57    118.75 / 50.41    105.66 / 67.23    105.17 / 67.70
int1 CH2 int     99.66 / 60.93     111.53 / 52.95    90.62 / 69.59     91.69 / 70.08
int1 CH2 hold    116.05 / 58.57    116.73 / 50.41    105.23 / 67.23    104.71 / 67.70
int2 CH1 int     97.31 / 61.12     108.10 / 52.79    88.20 / 69.65     88.80 / 70.16
int2 CH1 hold    117.17 / 58.79    118.87 / 50.85    106.16 / 67.65    105.61 / 68.11
int2 CH2 int     96.80 / 61.12     107.49 / 52.79    87.69 / 69.65     88.28 / 70.16
int2 CH2 hold    116.70 / 58.79    116.33 / 50.85    105.73 / 67.65    105.15 / 68.11
int3 CH1 int     74.33 / 65.40     85.56 / 56.64     65.24 / 73.85     65.71 / 74.22
int3 CH1 hold    76.10 / 64.41     86.68 / 55.58     66.34 / 73.13     66.04 / 73.51
int3 CH2 int     73.79 / 65.40     84.97 / 56.64     64.71 / 73.85     65.17 / 74.22
int3 CH2 hold    75.48 / 64.41     85.94 / 55.58     65.76 / 73.13     65.44 / 73.52
Worst            73.79 / 58.57     84.97 / 50.41     64.71 / 67.23     65.17 / 67.70
===============  ================  ================  ================  ================

The schematic op-amp and CMFB (signoff sim --schematic, same commit) read
75.41 / 66.00, 86.80 / 59.74, 66.24 / 73.28 and 66.72 / 73.71 deg at tt,
ss_cold, ff_hot and ff_hot_lv. The output common mode is unchanged by the
resize, and lies 10.1 to 10.2 mV below VCM at ss_cold.
