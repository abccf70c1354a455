.. ----------------------------------------------------------------------------
.. extraction_well_labels.rst  VCMB shorted to VDD in the core extraction
.. ----------------------------------------------------------------------------

=====================================================
VCMB shorted to VDD in the core extraction
=====================================================

1. Failure
==========

The first run of the project's own extraction read build/gds/opamp.gds into
Magic as drawn, and the netlist held M20 as a PMOS with all four terminals on
VDD. VCMB was missing from the ports, and Magic warned 27 times that the ports
VDD and VCMB were shorted to a net named "well".

2. Cause
========

The kit's PCells leave a text on every NWell ("well", layer 31/0) and on every
substrate tie ("sub!", layer 40/0). Magic joins every net that carries the
same label, so the NWells of VDD and of VCMB became one net.

3. Fix
======

scripts/extract_core.py writes a copy of the GDS that keeps only the labels
that name a port of the schematic, and Magic extracts the copy. Both netlists
then match their schematics in netgen with the kit's setup (31 devices and 24
nets for the op-amp, 17 devices and 19 nets for the CMFB, capacitors left
out), and signoff's lvs and pex checks pass on the same layouts.
