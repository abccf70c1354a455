.. ----------------------------------------------------------------------------
.. chopper_state_margin.rst  mirrored spines split the chopper states
.. ----------------------------------------------------------------------------

=====================================================
Mirrored spines split the chopper states further
=====================================================

1. Failure
==========

With the hold switches drawn and the old spine order, the extracted op-amp in
int3 with its 5 pF load read a differential phase margin of 59.98 deg with
the chopper held in CH1 and 59.42 deg in CH2 at ff_hot (signoff sim of a
scratch copy of the core_stability bench with HOLD tied low and the chopper
sources swapped for CH2, extracted layout at commit 6a6c646). The first
mirrored spine order, with each half's gate, stage-1 and stage-2 gate spines
side by side between two ground spines, widened the split to 59.34 and
58.33 deg (same runs, extracted layout at commit f0890f6).

2. Cause
========

The chopper joins D1A to G2P and D1B to G2N in CH1, and D1A to G2N and D1B
to G2P in CH2. Any coupling between D1A and G2P is therefore inside one node
in CH1 and across the two halves in CH2, where it counts twice in the
differential mode. The mirrored order put the D1A track and spine beside the
G2P ones and the D1B ones beside G2N, which gave 8.40 fF from D1A to G2P
against 0.68 fF from D1A to G2N (make all, extracted op-amp). The input
chopper does the same with GA, INP and INN.

3. Fix
======

A ground track lies between every two groups of nets in each channel, and a
ground spine between the gate, stage-1 and stage-2 gate spines of each half.
Each channel stacks a group of P nets and then their N twins in the same
order, so the pin wires of the two halves differ in length by one group
only. D1A then sees 0.66 fF to G2P and 0.48 fF to G2N, GA sees 1.22 fF to
INP and 1.21 fF to INN, and the two states read 58.75 deg in CH1 and
58.75 deg in CH2 at ff_hot (same runs, extracted layout at commit cf03384).

The ground tracks and the MIM units add ground capacitance to G2P, G2N, D1A,
D1B, ZP and ZN. The extracted capacitors of the op-amp sum to 885 fF against
631 fF at commit 6a6c646, so the margin at ff_hot is 1.2 deg below the old
order's CH1 figure, and the common-mode margin fell from 73.0 to 69.6 deg.
With R3 and R4 at 40 um in place of 32 um (scratch schematic and layout, not
committed) the same runs read 63.24 deg in both states.
