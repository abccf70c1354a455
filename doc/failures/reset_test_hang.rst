.. ----------------------------------------------------------------------------
.. reset_test_hang.rst  reset test hung on a stuck chopper
.. ----------------------------------------------------------------------------

=====================================
Reset test hung on a stuck chopper
=====================================

1. Failure
==========

With the planted fault that removes the chopper flop's asynchronous clear,
the first reset test (rtl/tb_ctrl_reset.sv) never finished in Icarus and
printed no failures line.

2. Cause
========

Each mid-run PD pulse waits for a CLK level and a chopper state before it is
applied. The wait looped until chop matched, and with the fault chop stays
unknown, so the loop never ended.

3. Fix
======

The wait gives up after four tries and counts a failure when chop has not
reached the wanted state. On the RTL with the fault applied to a copy
(/work/run_flow/faultcopy), the test now finishes and reads failures = 709,
and ``make -s logic`` reads failures = 855. Without the fault, both read 0.
