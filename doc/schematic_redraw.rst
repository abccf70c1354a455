.. ----------------------------------------------------------------------------
.. schematic_redraw.rst  leaf sheets redrawn, netlists compared with the old
.. ----------------------------------------------------------------------------

=====================================================
Leaf schematic redraw
=====================================================

1. Drawing
==========

The six leaf sheets in xschem/ (tgate, opamp, cmfb, lshift, nonoverlap and
bias) are drawn as schematics, which answers finding D6 of the baritone-filter
design review of the architecture (section "Review of the first circuit").
Signal flows from left to right and VDD is above VSS. The two halves of the
input pair and its loads, the CMFB and the level-shifter latch are mirrored,
while the two stage-2 halves of opamp stand side by side. Devices are joined by
wires, and internal nets are named by wire labels. Pin labels are used for the
clock, PD and supply nets and for the few nets that would otherwise cross a
mirrored half, for example GB, D1A and G2N in opamp and the feedback phases P1
and P2 in nonoverlap. Every device keeps the reason for its size beside it.
Where the two devices of a transmission gate or a resistor pair share one
reason, one text serves both. Where a sheet holds estimated wire loads and
bottom-plate parasitics (cparasitic), they are grouped below the circuit.

Symbols, port lists, instance names, sizes and nets are unchanged. Two notes
were added, since a pin that drives nothing is otherwise hard to read from the
sheet. CH1B and CH2B of opamp are not used, because the choppers are NMOS
switches, and RST of cmfb is not used, because the precharge switch is a PMOS
on RSTB.

In bias the lines of MSW and of its four pin labels are kept exactly as they
were, because the planted fault tests/faults/bias_pd_switch.patch edits the
gate label of MSW in place. The patch still applies to the redrawn sheet, and
the faulty netlist it gives is the same as with the old sheet.

2. Comparison
=============

The comparison was run on the netlists written by xschem 3.4.7 from the old
sheets (commit e8cdbd2) and from the redrawn sheets, with the flags of the
Makefile rule. Each pair was compared by netgen 1.5.321 with the kit's setup
file, and by a diff of the sorted instance lines. The second check is needed
because the kit's netgen setup treats drain and source as one pin, merges
parallel devices, drops ng from the property match and leaves the cparasitic
loads out of its device count. With that setup a load moved to another net
still gives "Circuits match uniquely".

The run is reproduced by the command below, where NEW is a revision, or a
folder holding the redrawn sheets, and defaults to xschem/. The script is not
part of CI and exits non-zero on any mismatch.

.. code-block:: bash

   scripts/compare_netlists.sh e8cdbd2 NEW

3. Results
==========

The table below gives, for each leaf, the instances in its netlist, the devices
and nets that netgen compared, the netgen verdict and the instance-line diff.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 10 28 18

   * - Cell
     - Instances
     - netgen devices
     - Nets
     - netgen result
     - Instance lines
   * - tgate
     - 2
     - 2
     - 6
     - Circuits match uniquely
     - identical
   * - opamp
     - 36
     - 31
     - 24
     - Circuits match uniquely
     - identical
   * - cmfb
     - 22
     - 17
     - 19
     - Circuits match uniquely
     - identical
   * - lshift
     - 10
     - 8
     - 8
     - Circuits match uniquely
     - identical
   * - nonoverlap
     - 39
     - 30
     - 16
     - Circuits match uniquely
     - identical
   * - bias
     - 16
     - 11
     - 12
     - Circuits match uniquely
     - identical

The difference between the instance and netgen device columns is the number of
cparasitic loads in the cell. For every cell the netlist written from the
redrawn sheet was also identical byte for byte to the one written from the old
sheet, so no simulated figure of the project depends on the redraw.

opamp and cmfb were compared as redrawn, still holding the estimated wire loads
of e8cdbd2. Against a later sheet without those loads, the instance-line diff
lists exactly the removed cparasitic instances, while netgen still reports a
match because it leaves them out.
