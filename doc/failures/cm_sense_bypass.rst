.. ----------------------------------------------------------------------------
.. cm_sense_bypass.rst  common-mode margin lost with the mirrored core
.. ----------------------------------------------------------------------------

===================================================
Common-mode margin lost with the mirrored core
===================================================

1. Failure
==========

With the mirrored drawing of the op-amp (ground tracks and spines between the
gate, stage-1 and stage-2 groups, Miller capacitors as MIM units) and 40 um
nulling resistors, stability_cm read 39.2 deg at ss_cold (int2 in CH1 while
holding) and 49.8 deg at tt, against at least 45 deg. The earlier drawing with
the same resistors read 50.4 deg at ss_cold (signoff sim of the stability
bench at ss_cold, extracted layout, both drawings at commit c844629 with the
nulling resistors at 40 um).

2. Cause
========

R1 and R2 (about 1.8 MOhm each) and the capacitance at CMS and along the
resistors put a pole of the stage-1 common-mode sense close to the 1.1 MHz
crossing of the common-mode loop. In the earlier drawing CMS coupled about
10.7 fF to G2P and G2N, and the stage-1 outputs about 8.8 fF to G2P and G2N,
which moves with the stage-1 common mode and so bypassed the resistors near
the crossing. The shields of the mirrored drawing cut those couplings to
about 1.2 fF.

Each line below is one scratch run of the stability bench at ss_cold on a
copy of the mirrored extraction with one change, the earlier drawing's
extraction standing in where named.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Op-amp netlist
     - stability_cm
   * - earlier drawing, with either CMFB drawing
     - 50.4 deg
   * - mirrored drawing, with either CMFB drawing
     - 39.2 deg
   * - mirrored, every wiring capacitance times 0.6
     - 40.4 deg
   * - mirrored, the wiring capacitance of CMS removed
     - 42.5 deg
   * - mirrored, that of G2P and G2N, of D1A and D1B, of ZP and ZN, of the
       outputs and CMC, of X and VCMB, or of TAIL, GA and GB removed
     - 37.8 to 40.3 deg
   * - mirrored, the Miller units as one plate each, or the stage-2 devices
       with source and drain swapped
     - 39.1 and 39.2 deg
   * - mirrored, 5 fF from each stage-1 output to CMS
     - 47.5 deg
   * - mirrored, 10 fF from each stage-1 output to CMS
     - 54.5 deg
   * - mirrored, 20 fF from each stage-1 output to CMS
     - 67.2 deg

3. Fix
======

Two 4 x 4 um MIM capacitors (C3 and C4, about 25 fF each) bypass R1 and R2,
from D1A and D1B to CMS, drawn as one unit each between dummies below the
Miller units. They carry no differential signal, since CMS is a virtual
ground for it, and they cost about 1 deg of differential margin at ff_hot.

The figures below, pm_dm / pm_cm in deg, are the worst case over the three
integrators, both chopper states and both phases (signoff sim of the
stability bench, extracted layout, commit c2bc00d), and the core's own row
(signoff run of the core configuration, same commit).

=============  ================  ================  ================  ================
Bench          tt                ss_cold           ff_hot            ff_hot_lv
=============  ================  ================  ================  ================
stability      71.63 / 72.24     82.40 / 72.71     62.78 / 73.70     not run
core_pm_dm     71.63             82.40             62.78             63.20
=============  ================  ================  ================  ================
