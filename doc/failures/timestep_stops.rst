.. ----------------------------------------------------------------------------
.. timestep_stops.rst  whole filter stops at one non-converged timepoint
.. ----------------------------------------------------------------------------

=====================================================
Whole filter stops at one non-converged timepoint
=====================================================

1. Failure
==========

Every setting that cuts the timepoints of the whole filter (reltol 1e-3,
xtrtol 50, chgtol 1e-13) makes ngspice stop with "Timestep too small" within
tens of clock periods, and at reltol 1e-4 with xtrtol 7 one run in about
twenty still stops (mismatch sample 8). The stops fall at two instants of the
clock period: 10 to 15 ns after a CLK rising edge, as the chopper slave
passes its new state towards CH1, and 62 to 74 ns after a CLK falling edge,
as P2E and P2 rise. The step is cut eleven times to 1.25e-19 s, and the node
that ngspice names (ibias_src, vcm_r or clk) changes from deck to deck.

2. Reproductions
================

The reproductions are 250 us of the response deck (PD released at 5 us,
co-simulated ctrl, schematic, one thread) with reltol 1e-3 and xtrtol 7,
made from the flattened deck that signoff writes for the bench. A stop is
given as the clock period and the time after the last CLK edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Solver
     - Stop
     - Class
     - Timepoints and CPU a period
   * - A
     - ff_hot
     - Sparse
     - 66.419 us, 17 periods + 12.6 ns
     - slave update
     - 407, 4.1 s
   * - B
     - ss_cold
     - Sparse
     - 158.276 us, 40.5 periods + 73 ns
     - P2 rise
     - 430, 4.5 s
   * - C
     - ff_hot
     - KLU
     - 21.547 us, 5.5 periods + 62 ns
     - P2 rise
     - 313, 3.4 s
   * - D
     - ss_cold
     - KLU
     - 99.683 us, 25.5 periods + 74 ns
     - P2 rise
     - 421, 3.5 s

The figures a period count the active periods after PD release and come from
``rusage all``; the CPU times were taken while other runs shared the machine,
so they compare only roughly with the 784 timepoints and 6.8 s a period of
reltol 1e-4 in CI. Run C takes 12 s of CPU and served for most single changes.

3. Changes, one at a time
=========================

Each change below was made alone on the reproductions named. Timepoints and
CPU are given a period up to the stop.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs
     - Result
     - Timepoints and CPU a period
   * - Instance Vi_ibias moved to the end of the deck
     - C
     - Same instant. ngspice now names vcm_r instead of ibias_src
     - 313, 2.4 s
   * - itl4 of 3, 5, 7, 10, 20, 40, 500 and 3000
     - C
     - Same instant at every limit, after the same 860 timepoints (60 us record)
     - 266, 2.1 s (itl4 3) to 16 s (itl4 3000, all spent at the failed timepoint)
   * - gmin 1e-9
     - C
     - Same instant
     - 266, 2.1 s
   * - rshunt 1e12
     - A, B
     - Stops at 21.547 us (P2 rise) and 181.715 us (P2 rise)
     - 314 and 432, 4.0 s and 4.4 s
   * - Ideal capacitors in place of cap_cmim (no 55 mOhm series resistor)
     - C
     - Stops at 23.451 us (slave update)
     - 313, 2.4 s
   * - 2 fF on every series-stack node (nonoverlap s1 and s2, tk, bbm1, bbm2, RY of the CMFB)
     - A, B
     - Stops at 107.485 us (P2 rise) and 87.966 us (P2 rise)
     - 428 and 406, 4.5 s and 4.4 s
   * - Pin wire estimates in the macro and pin loads in the fixture
     - A, B
     - Stops at 52.801 us (P2 rise) and 50.796 us (slave update)
     - 401 and 393, 4.7 s and 4.6 s
   * - ctrl replaced by ideal sources with its timing (no XSPICE device at all)
     - A, B, C
     - Stops at 44.987 us (P2 rise), 42.982 us (slave update) and 53 ns (power-up)
     - 380 and 357, 3.3 s and 3.2 s
   * - method=trap
     - C
     - Stops at 27.354 us (slave update)
     - 217, 1.6 s
   * - maxord=1 (backward Euler)
     - C
     - Runs the 60 us
     - 1,540, 8.3 s

4. Cause
========

The stop is the first Newton failure of the run, and ngspice never recovers
from it with the kit's MOS models. Three observations show this.

- The named node is the first node in the deck's numbering that no source
  fixes. Moving one source line moved the name and not the instant, so every
  node fails its convergence test at the stop, not one device.
- The iteration limit does not matter. From 3 to 3000 iterations the run
  takes the same timepoints and fails at the same attempt, so the failed
  timepoint does not converge at any limit, and no cut of the step helps.
- The stops remain without the co-simulation, without the MIM series
  resistor, with a shunt on every node and with either solver.

In the source of the ngspice repository, the transient routine retries a
non-converged timepoint with an eighth of the step in its predictor mode and
leaves the solution vector as the failed solve left it, and the OSDI load
routine evaluates the models at that vector without consulting the mode. So
the retries of the kit's MOS start from the failed iterate, which fits a run
that ends at whatever step. The source read is the repository's, not
necessarily that of the installed ngspice 45. Which solve fails first depends on the step
that the truncation error allows across the two instants above, so a looser
tolerance makes the stop come sooner, and any change to the circuit moves it.

5. Fix
======

No setting that cuts the timepoints runs through: every one of them reaches a
first failed solve within tens of periods, and backward Euler, the only change
that ran through, costs more than the present setting. The signed-off runs
stay at reltol 1e-4 with xtrtol 7, where a first failure is rare, and the
records are cut to what each figure needs instead. The CPU budget of 3 s a
clock period at tt is not met, and the README gives the measured cost. The
stops that remain are listed as pending with the run that stopped.
