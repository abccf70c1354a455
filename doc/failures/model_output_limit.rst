.. ----------------------------------------------------------------------------
.. model_output_limit.rst  model full scale from output levels never measured
.. ----------------------------------------------------------------------------

===================================================
Model full scale from output levels never measured
===================================================

1. Failure
==========

The model's output stage followed a smooth law, (1 - x^4)^(5/4) in each
output's share of its half range, placed so that it lost half its gain at the
half-gain points of a sweep with both outputs at one level (0.49 and 2.83 V at
tt). The law reached zero gain at 0.22 and 3.10 V, and the model found 1% THD
at 2.09 Vrms (model bench at commit 18613ae, extracted core), while no
transistor run had gone above 1.0 Vrms. The design review of the corners and
the drawn core (finding F11) compared the law with a differential DC sweep of
the op-amp in place: the two agreed within 0.05 of A0 up to 2.3 V
differential, and beyond it the law was pessimistic at ss_cold and optimistic
at tt.

2. Cause
========

Nothing measured the gain between the half-gain points and the rails, and
the law's shape there was a choice. A sweep of both outputs at one level also
holds the output common mode away from where the filter runs it.

3. Fix
======

The op-amp deck sweeps the differential output at the nominal common mode in
both chopper states and prints the gain at 1 Hz against the output that each
point reached. The bench keeps the lower gain of the two states at each level
and passes the table to the model as OUTPUT_GAIN, in shares of A0. The table
ends at the last level where the gain is 1 or more. Past it the model's output
stays at that level with no gain at all, which can only overstate the
distortion. The sweep ends one point further, and each run writes the table
to output_gain.csv.

The model bench at commit a3e618c (model, with the table from the extracted
core) gives the figures below. The transistor runs of the fullscale deck at
the model's 1% level (make fullscale-check) have not been run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Gain at 2.0, 2.5 and 3.0 V differential, the lower of the two signs (share of A0)
     - 0.664, 0.265, 0.024
     - 0.619, 0.138, beyond the table
   * - End of the table
     - +-3.20 V (0.0067 of A0)
     - +-2.90 V (0.0055 of A0)
   * - Full scale at 1% THD
     - 2.31 Vrms
     - 2.09 Vrms
   * - Input peak on either input at full scale
     - 1.656 V
     - 1.497 V
   * - THD at 1.0 Vrms
     - 0.0026%
     - 0.0026%
   * - dr_db, with the sampled noise of doc/failures/model_sampled_noise.rst
     - 89.3 dB
     - 89.6 dB
