.. ----------------------------------------------------------------------------
.. core_coupling.rst  drawn op-amp missed its phase margin at ff_hot
.. ----------------------------------------------------------------------------

=====================================================
Drawn op-amp missed its phase margin at ff_hot
=====================================================

1. Failure
==========

The first drawn op-amp gave a differential phase margin of 57.5 deg for int3
with its 5 pF load at ff_hot, against 60.7 deg for the schematic with its
estimated wire loads (signoff sim of the core_stability bench at ff_hot,
extracted layout and schematic).

2. Cause
========

Every net that leaves its channel runs on a vertical Metal4 spine, and the
spines were placed at a 0.8 um pitch in port order, with the Metal3 tracks of
a channel at a 0.7 um pitch in order of appearance. The two halves of the
differential path therefore ran side by side for up to 150 um, and the
extraction held 19 fF between D1A and D1B, 20 fF between G2P and G2N, 25 fF
between OUTP and OUTN and 11 fF between ZP and ZN. Across a differential pair
such a capacitance counts twice. Removing the op-amp's wiring capacitance from
the same netlist gave 61.9 deg.

3. Fix
======

The spines are 1.2 um apart and ordered so that no P net of the differential
path lies next to its N twin, and the tracks are 1.0 um apart, with P and N
tracks grouped at the two ends of each channel and a free track between them
where they would meet. The rows were reordered so that the nets of stage 1 and
of the stage-2 gates have short spines: the resistors at the bottom, then
stage 2 with the stage-1 loads, the choppers, the input pair and the PMOS
sources, and within a row the devices on G2P, G2N, D1A and D1B sit nearest the
spines. The cross-coupling fell to 2.1 fF or less per pair, and the margin at
ff_hot is 60.3 deg with the interdigitated output devices (signoff run of the
core configuration, extracted layout). About 2 deg is still lost to wiring,
most of it on G2P, G2N, D1A and D1B, so the margin stays thin.
