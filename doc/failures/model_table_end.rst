.. ----------------------------------------------------------------------------
.. model_table_end.rst  model output stopped short of the rails
.. ----------------------------------------------------------------------------

========================================
Model output stopped short of the rails
========================================

1. Failure
==========

The full-scale check on transistors (Full scale on transistors, make
fullscale-check at commit 24819c8, extracted op-amp and CMFB, schematic bias,
switches and clock generator) read 8.47% THD at tt and 7.27% at ss_cold at the
model's 1% level, with H2 near 5% at both corners. Its post script printed
that the decaying-mode fit fails its check with the poles moved by 0.5%, and
the check took the figures all the same.

The transistor records follow the filter's linear response closely. The
linear response was taken from the model at a differential input of 0.2 V and
scaled to the check's input, and each record was compared with it at 0.25 of
every clock period from 132.8 to 1132.8 us. The THD of the departure is the
RSS of its harmonics 2 to 10 over the record's fundamental, so the decaying
start-up modes, which both carry, cancel. The table below gives the
comparison at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Input peak on either input
     - 1.655 V
     - 1.496 V
   * - Peak differential output, transistors
     - 3.275 V
     - 2.962 V
   * - Peak differential output, linear response
     - 3.284 V
     - 2.969 V
   * - Largest departure from the linear response, transistors
     - 9.5 mV
     - 7.7 mV
   * - THD of that departure, transistors
     - 0.13%
     - 0.11%
   * - Largest departure from the linear response, model as built
     - 88.1 mV
     - 72.3 mV
   * - THD of that departure, model as built
     - 0.98%
     - 0.87%
   * - Largest difference between transistors and model as built
     - 78.9 mV
     - 64.8 mV

At this level the transistors were more linear than the model, not less.

2. Cause
========

Two causes were found.

The model's output gain table ended at the last level where the op-amp's
gain was 1 or more (Model full scale from output levels never measured,
section 3), at 3.197 V differential at tt and 2.898 V at ss_cold. The
op-amp in the loop still has a gain of 63 and 66 there, and the next sweep
point, where one output stands at the supply, lies 92 mV (tt) and 87 mV
(ss_cold) further out. The model's output stopped at the table's end while
the transistors ran on to within 18 mV of both rails.

The fit of the fullscale post script spans one tone period, and over one
period the ladder's decaying modes are nearly a sum of harmonics 1 to 10.
The basis has a condition number of 2.1e5 with the modes and 1.4 without
them. A record with any content outside the basis, such as harmonics above
the tenth from a clipped peak, then moves far into the fitted harmonics. The
post script run on the model's own record, with the corrected table below,
gives the figures of the following table (tt, input peak 1.655 V).

.. list-table::
   :header-rows: 1

   * - Window
     - THD
     - H2
     - Spread with the poles moved
   * - Model bench window, 0.6 ms settling, four tone periods
     - 0.086%
     - 0.001%
     - no fit of modes
   * - Post script, 132.8 to 1132.8 us
     - 9.50%
     - 5.73%
     - 0.15%
   * - Post script, 132.8 to 2132.8 us
     - 0.086%
     - 0.0005%
     - 8e-6%

The transistor figures of the check are of the same kind as the second row,
so they are not a measurement of the filter's distortion. The other
candidates were measured on the same records and do not account for the
difference. Integrators int1 and int2 peak at 2.08 V and 2.35 V differential
in the model at tt, where the table still holds 0.62 and 0.42 of A0. The
differential sweep lets the output common mode move as the filter does
(1.63 V at 3.2 V differential in the sweep, 1.65 V at 3.25 V in the
filter). Whatever the input switches add near the rails is bounded by the
difference left after the fix, 5.8 mV at most.

3. Fix
======

The table now ends at the first level where the gain falls below 1, which
is kept, rather than at the last level where it is 1 or more. The op-amp
deck already stops each side of its sweep at that point, where one output
stands at the supply, so the table runs to the rail. A level whose gain
reads zero is left out, because the model takes only positive shares. Past
the end the model's output still stays at the end level with no gain.

The model with the block runs of the same check and the new table compares
with the transistor records as the table below gives. Linear interpolation
of the share was kept, because a geometric one between the last two levels
left the model's peak 9 mV below the transistors' at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - End of the table
     - +-3.289 V (5.8e-5 of A0)
     - +-2.985 V (1.5e-5 of A0)
   * - Largest departure from the linear response, model
     - 7.9 mV
     - 5.4 mV
   * - THD of that departure, model
     - 0.086%
     - 0.067%
   * - Largest difference between transistors and model
     - 5.8 mV
     - 5.6 mV
   * - Full scale at 1% THD
     - 2.380 Vrms
     - 2.156 Vrms
   * - Input peak on either input at full scale
     - 1.703 V
     - 1.542 V
   * - THD at 1.0 Vrms
     - 0.0026%
     - 0.0026%

4. Status
=========

The full-scale check now runs the fullscale deck for two tone periods and
counts a run whose post script fails its fit check as failed. Its run at
commit 7b90835, at the new full scale, read 1.006% THD on transistors at
2.380 Vrms at tt against the model's 0.996%, and 0.880% at 2.155 Vrms at
ss_cold against the model's 0.889% (Full scale on transistors). At tt either
input reaches 0.20 V below VSS there.
