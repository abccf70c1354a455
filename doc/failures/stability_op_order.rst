.. ----------------------------------------------------------------------------
.. stability_op_order.rst  loop-gain operating point lost at ss_cold
.. ----------------------------------------------------------------------------

=====================================================
Loop-gain operating point lost at ss_cold
=====================================================

1. Failure
==========

With the merged extraction of the core, the stability bench gave no figure at
ss_cold (signoff sim of the stability bench, extracted layout). Dynamic gmin
stepping failed, true gmin stepping found a singular matrix at RBP
of a CMFB, source stepping failed, and the transient fallback left CMC 12 to
15 mV from VCMB, which the bench refuses. The same bench converged at tt and
ff_hot, and at ss_cold with Magic's extraction.

2. Cause
========

The operating point of the bench sits on the edge of convergence at ss_cold.
Magic's extraction also meets a singular matrix at RBN there, and converges
only because dynamic gmin stepping then succeeds. In scratch copies of the
run at ss_cold, the merged op-amp converged with Magic's CMFB netlist and
failed with the merged one, although the two CMFB netlists hold the same
devices and capacitances and differ only in the order of their capacitor
lines and in 22 zero-valued ones. Sorting the capacitor lines did not help.
The two netlists are the same circuit: the bench margins at ff_hot agree
within 0.01 deg, and core_pm_dm agrees within 0.01 deg at all three corners.

3. Fix
======

The bench sets ``rshunt=1e12`` before its operating point, which gives the
CMFB's floating switched-capacitor nodes a DC path of 1 TOhm to ground. With
it the operating point converged at every corner on the merged extraction,
CMC stayed within 0.22 mV of VCMB (the bench refuses more than 1 mV), and
``signoff sim`` of the stability bench read stability_dm 67.41, 76.38 and
60.31 deg and stability_cm 58.98, 50.69 and 68.01 deg at tt, ss_cold and
ff_hot, within 0.03 deg of Magic's extraction without the shunt.
