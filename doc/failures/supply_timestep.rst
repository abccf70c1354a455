.. ----------------------------------------------------------------------------
.. supply_timestep.rst  supply bench lost its timestep at CLK edges
.. ----------------------------------------------------------------------------

=====================================================
Supply bench lost its timestep at CLK edges
=====================================================

1. Failure
==========

The supply bench, which holds ctrl as its Yosys-mapped standard cells, stopped
with "Timestep too small" at tt, both at 27 C and at 85 C. Each stop fell
exactly on a CLK edge after PD had fallen (periods 44, 46, 55, 60 and 87 in
different runs), and ngspice named a node of the mapped logic or the bench's
IBIAS line. Of the decks with the co-simulated ctrl, only mismatch sample 8
stopped in the same way.

2. Cause
========

The cause is not found yet. The first suspect was that the bench drove CLK
from an ideal source straight into the clock pins of the bare kit cells,
whose inner nets carried no wiring and switched in picoseconds. At the
breakpoint of each CLK edge ngspice restarts with a small backward-Euler
step, and on some edges Newton does not converge at any step.

3. Attempts
===========

The failure is still open. The attempts so far, each a scratch copy of the
supply deck of the second CI run at tt and 27 C unless stated (schematic), are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - CLK through 50 Ohm, 2 fF on each inner net of the mapped ctrl, PD
       edge a quarter period away from CLK, itl4 = 100
     - A shortened deck ran through, but the second CI run still stopped at
       period 59 (tt, 27 C and ff_hot, 85 C), and mismatch sample 8, with
       the co-simulated ctrl, stopped at period 212 at the node between the
       IBIAS meter and the bench mirror
   * - rshunt = 1e12 on every node
     - stopped earlier, at period 49
   * - gmin = 1e-11
     - stopped at period 59, unchanged
   * - KLU in place of the default solver
     - stopped at period 59, at the VCM source resistor
   * - CLK from a smooth tanh source with no breakpoints
     - stopped at the first timepoint
   * - IBIAS meter moved to the source side of the bench mirror
     - stopped at period 53, at the VCM source resistor
   * - as above, with the VCM, INP and INN meters removed
     - stopped at period 59, at CLK
   * - a maximum timestep of 5 ns
     - ran through all 96 periods in 25 minutes: 0.441 mA active, 0.027 uA
       in PD

Every stop fell on a CLK edge, and the node that ngspice named changed from
run to run (the IBIAS line, the VCM source resistor, CLK, inner nets of the
mapped ctrl), so the series meters are not the cause. A clock edge of 10 ns
stopped at the first timepoint.

4. Fallback: the co-simulated ctrl with a mapped copy beside it
===============================================================

Three recorded attempts did not find the cause, so the supply bench now runs
the macro with the co-simulated ctrl and takes ctrl's own current from a copy
of ctrl mapped to kit cells, alone in the same deck, driven by the same CLK
and PD, loaded by four level shifters of the clkgen kind and the READY pin
load, on a VDDD meter of its own. The record is 55 periods: PD to 2.25 T, an
active stretch (current averaged over 12 T to 20 T), PD entered at 20.25 T,
a second release at 32.25 T and PD entered again at 43.25 T, so that the two
entries find the chopper in opposite states. Each PD current is averaged over
six whole periods from 6 T after its entry.

Each line below is one scratch run of that deck at tt and 27 C (schematic,
one thread, ngspice 45), one change at a time against the first line.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - the deck as described, no maximum step
     - stopped at 66.4068 us, 17 periods plus 0.55 ns into the CLK rise,
       "cause unrecorded", after 11 Newton attempts of 101 iterations each
       (1,111 iterations at the last timepoint), 14,838 timepoints, 302 s.
       The same deck at tt and 85 C ran all 55 periods (33,083 timepoints,
       669 s, 12.2 s a period): 0.417 mA active, 0.087 uA in PD after both
       entries, CH1 low at the first entry and high at the second
   * - ``.option noconvlimit`` (no XSPICE limiting of code-model inputs)
     - the same stop at the same timepoint, so the input limiting of the
       bridges is not involved
   * - the copy on a CLK source of its own, same waveform and 50 Ohm
     - ran past 17 periods and stopped at 79.1025 us, 0.9 ns into the PD
       rise, at the copy's own clock net, so the stop lies in the copy and
       moves with its drive
   * - ``.option pivrel=0.1``, then ``pivrel=0.9``
     - stopped at the PD rise at 79.1025 us, then at the CLK rise at
       10.0 periods
   * - every node saved at the stop (``write`` after the aborted tran)
     - the last accepted points lie at the CLK edge and 0.2 ns and 0.6 ns
       after it; the nets that moved most are CLK and the internal gate
       nodes of the copy's lv MOS that CLK drives, and no net of the macro
       moved more than them
   * - the copy alone with its loads, 60 periods, no macro
     - ran through: 14,105 timepoints, 120 s, 2.0 s a period

The copy alone ran at tt and the macro with the co-simulated ctrl runs, but
the two in one matrix stop at CLK and PD edges that reach the copy. One
reading, not tested, is that the matrix then spans too wide a range of
conductances and capacitances for Newton to settle the fast nets of the kit
cells; this note claims no more than the runs above.

5. Two decks, added
===================

The supply bench is now a command bench (scripts/supply_bench.py) that runs
two decks under signoff's header and netlist for the corner and adds their
currents: benches/supply.sp, the macro with the co-simulated ctrl, and
benches/supply_ctrl.sp, the mapped copy with its loads, from the same CLK
and PD sources (benches/clock.spice and benches/supply_pd.spice). The macro
deck ran all 55 periods at tt, ss_cold and ff_hot, at their own temperature
and at 85 C (scratch runs through ``signoff sim``, schematic, ideal PD
source), at about 3.6 s of CPU a period at tt, a fifth of the cost with the
copy in the same matrix.

The copy alone still stops at some corners. Each line is one scratch run of
benches/supply_ctrl.sp under the corner's header (schematic):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - ideal PD source, ff_hot
     - stopped at the PD rise at 20.25 T (79.1022 us)
   * - as above with abstol 1e-9, or with backward Euler (maxord 1)
     - both ran past the PD rise (to 80 us)
   * - PD through 50 Ohm, as CLK, at each corner
     - ran all 55 periods at tt, tt and 85 C, and ff_hot (about 140 s
       each, 2.6 s a period); stopped at the CLK rise at exactly 10 T at
       ss_cold and at ss_cold and 85 C
   * - as above with vntol 1e-5
     - ran 60 us at ss_cold, stopped at exactly 10 T at ss_cold and 85 C,
       and with the ideal PD source still stopped at the PD rise at ff_hot
   * - CLK low level at +1 mV, then -1 mV (ss_cold and 85 C)
     - stopped at 3 T plus 0.8 ns, then at 10 T: the stop does not need
       CLK to sit at exactly 0 V
   * - a 5 ns maximum step, ideal PD source
     - stopped at tt (PD rise at 20.25 T), at tt and 85 C (18.5 T) and at
       ss_cold (12 T); tt and tt at 85 C ran without it (PD through
       50 Ohm), so the maximum step is no fix for the copy alone

Every stop of the copy falls on a rising edge of CLK or PD, in the first
nanosecond, at a net of the kit cells that the edge drives. The bench keeps
PD through 50 Ohm, as CLK, because a driver has an output resistance and the
change removed the ff_hot stop. The ss_cold stop is open: the supply bench
gives no figure at ss_cold, and the pending list says so.

6. Later finding
================

The whole-filter reproductions of doc/failures/timestep_stops.rst show that
a stop of this kind is the first failed Newton solve of a run, which ngspice
does not recover from with the kit's OSDI models at any step or iteration
limit. That reading fits every stop above, in which the first failed solve
falls at a fast edge of the kit cells, but it has not been shown on this
deck, and no change found so far keeps the copy from reaching a failed solve
at ss_cold. Backward Euler (maxord 1) on the copy's deck alone, through
``signoff sim`` at ss_cold (-40 C and 85 C) with the macro deck beside it, made the
copy stop in both runs, at -40 C already at 8.79 us in its first PD stretch, while the macro deck
ran all 55 periods (CH1 step 3.0 V between the two PD entries).

7. Further attempts on the copy alone
=====================================

Four more scratch runs of benches/supply_ctrl.sp, each under the header of
the CI run at commit 0b7ee8a for its corner (schematic, one thread), one
change at a time against the deck as it stands, are listed below. In that CI
run the deck as it stands stopped at the PD rise at 20.25 T (79.1024 us) at
tt and 85 C and at ss_cold, and ran through at tt and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - 0.2 pF on the CLK and PD pins, as the macro's fixture has
     - ran all 55 periods at tt and 85 C (0.074 uA in PD), ss_cold
       (0.0128 uA) and ff_hot and 85 C (0.393 uA), but stopped at tt and
       27 C at the second PD rise, 43.25 T (168.946 us), which the deck
       without the pin loads ran through
   * - reltol 1e-3, at tt and 27 C, with the pin loads
     - stopped at the CLK fall at 9.5 T (37.11 us)
   * - trapezoidal integration, at tt and 27 C, with the pin loads
     - stopped at the CLK fall at 42.5 T (166.016 us)
   * - a 10 ns maximum step, at tt and 85 C, with the pin loads
     - stopped at the PD rise at 20.25 T (79.1024 us), as without the loads

The pin loads moved the stop from one corner to another and the other three
changes moved it within the record, as in every attempt before. The deck is
left as it was, so that idd_active keeps its figure at tt, and the pending
list keeps idd_pd at tt and 85 C and pd_entry_states at ss_cold open.

In the fresh-clone CI run at commit 5f8cd97 the ctrl deck stopped once, at tt
and 85 C at the PD rise at 20.25 T (79.1024 us, "trouble with node clk"), and
ran through at tt and 27 C, at ss_cold and 85 C (0.0186 uA of ctrl's own in
PD) and at ff_hot and 85 C (0.393 uA). pd_entry_states and ipd_macro now read
the macro deck alone (the bench supply_macro), which ran all 55 periods at
every corner, so the pending list keeps only idd_pd at tt and 85 C open.

8. ctrl's PD current from a deck that holds PD
==============================================

PD sets or clears every register of ctrl asynchronously (the reset test of
the logic bench fails on any unknown output from the first PD assertion), so
ctrl holds the same state in PD whatever ran before. The copy's PD current
is therefore taken from a deck of its own that holds PD from time zero, with
the clock running, and has no PD edge (benches/supply_ctrl_pd.sp). The copy's
active current comes from a deck that ends at 20 T, ahead of the PD entry
(benches/supply_ctrl.sp). Both carry the 0.2 pF CLK and PD pin loads of the
macro's fixture, and the deck checks that ctrl sits in its PD state. The
macro deck runs once at each condition and its rows read the same bench, so
the second run of the macro deck (the bench supply_macro) is gone.

Each line is a scratch run of one ctrl deck under the corner's header
(schematic leaf cells, one thread, ngspice 45), in ctrl's own microamperes.
The deck as it stood before is the 55-period deck without pin loads.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - tt, 27 C
     - tt, 85 C
     - ss_cold, 85 C
     - ff_hot, 85 C
   * - deck as it stood, PD current
     - 0.02612
     - stopped (CI at 5f8cd97)
     - 0.0186 (CI at 5f8cd97)
     - 0.39305
   * - PD held, no pin loads
     - 0.02615
     - 0.07429
     - 0.01866
     - 0.39305
   * - PD held, with pin loads
     - 0.02588
     - 0.07405
     - 0.01861
     - 0.39269
   * - deck as it stood, active current
     - 0.10824
     - stopped
     - not run
     - 0.54857
   * - active to 20 T, with pin loads
     - 0.10826
     - 0.16416
     - 0.08756
     - 0.54778

The held deck agrees with the deck as it stood within 1% wherever both ran,
and it ran through at every corner, at ss_cold and -40 C too (0.01276 uA),
in about 15 s. The active deck stopped at ss_cold and -40 C at a CLK rise
(11 T with the pin loads, 15 T without them), as the copy did before, and
once ctrl had gained its hold output it stopped at ss_cold and 85 C at 10 T
as well (signoff sim of the supply bench, commit c2bc00d). Only idd_active,
bounded at tt and 27 C, reads the active current, so the bench runs the
active deck at 27 C alone and gives no active figure at 85 C. Every PD row of
the supply bench is read at 85 C, so the bench does not run at ss_cold and
-40 C.
