.. ----------------------------------------------------------------------------
.. ctrl_flow_core_width.rst  stock power grid did not fit the ctrl core
.. ----------------------------------------------------------------------------

==============================================
Stock power grid did not fit the ctrl core
==============================================

1. Failure
==========

The first flow run of baritone_ctrl (run folder /work/run_flow/try1, flow
sized by CORE_UTILIZATION = 25) stopped in the power grid step with
PDN-0185: a core 48 um wide had no room for the TopMetal1 straps.

2. Cause
========

The logic synthesizes to 586 um2 of cells, so a utilization target gives a
core under 50 um wide. The platform's grid places its TopMetal straps at a
13.6 um offset and a 75.6 um pitch inside a TopMetal ring, and needs a core
of about 55 um.

3. Fix
======

flow/config.mk sets the die to 100 um square and the core to 65 um square
inside the stock 17.5 um margin. The grid is left as the platform draws it.
The routed layout of the next run (/work/run_flow/try1, second attempt)
holds 61 cells in 947 um2 with no routing violations left.
