.. ----------------------------------------------------------------------------
.. extracted_offset.rst  offset above its limit with the drawn core
.. ----------------------------------------------------------------------------

=====================================================
Offset above its limit with the drawn core
=====================================================

1. Failure
==========

The mismatch bench of 180 clock periods read an offset of 3.40 mV on sample 1
at tt with the extracted op-amp and CMFB, against the limit of 3 mV. The same
sample with the schematics read 0.24 mV. The supply rejection read 74.0 dB
from VDD and 70.7 dB from ground, against 69.5 dB and 101.6 dB with the
schematics.

The figure does not depend on the window. The fitted level of the ladder's
modes read 3.36 to 3.42 mV from windows of 32 periods starting anywhere from
period 84 to 148, and the differential output rings about it (from -4.75 mV at
period 147 to -3.01 mV at period 177).

2. Cause
========

The response record at tt, which has no mismatch, shows that the offset is
systematic. Its differential output averaged over periods 72 to 200 (exactly
one period of the 2 kHz tone and four of the 8 kHz tone, so the tones average
out) reads -2.89 mV with the extracted core (signoff sim of the response
bench) and +0.65 mV with the schematics (the 257-period record of the first
circuit, same window). The layout therefore adds about -3.5 mV that the
chopper does not remove. The extracted netlist holds other device names and
another device order than the schematic, and signoff renumbers the devices, so
sample 1 of the extracted core need not be the same mismatch draw as sample 1
of the schematic. The start-up excursion of the differential output also grew
from -94 mV to -280 mV.

The systematic part came from unequal coupling of the two halves of the
op-amp to the chopper lines, as the record of the redrawn core in section 3
shows. Magic counts sidewall coupling between facing
Metal3 edges up to 8 um apart when no other Metal3 lies between them. In the
first drawing the GB track was the last track of its channel and faced the CH1
track 6.2 um away across the chopper row, the D1A track lay beside the CH2
track, and the G2P track lay beside the PDH track, while their twins were
shielded by other tracks. Each edge of CH1 or CH2 (3.3 V) therefore put a
different charge on the two gates of the input pair and on the two stage-1
outputs. An imbalance of 0.3 fF is about 1 fC a period into the 0.6 pF input
branch of int1, which is of the order of the offset seen.

The coupling of each P and N net to the clock lines and to ground, summed over
the extracted op-amp of the first drawing (make all), is listed below in fF as
P net / N net. CH1B and CH2B had no more than 0.003 fF to any of these nets.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Pair
     - CH1
     - CH2
     - PDH
     - VSS
     - Total
     - P-N
   * - GA / GB
     - 0.076 / 0.389
     - 0.066 / 0.083
     - 0 / 0
     - 5.16 / 3.35
     - 15.5 / 16.5
     - 0.21
   * - D1A / D1B
     - 0.074 / 0.073
     - 0.964 / 0.068
     - 0.028 / 0.029
     - 7.25 / 6.42
     - 22.9 / 24.0
     - 1.05
   * - G2P / G2N
     - 0.044 / 0.044
     - 0.039 / 0.039
     - 0.829 / 0.050
     - 15.8 / 16.9
     - 27.7 / 33.1
     - 2.14
   * - ZP / ZN
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 6.82 / 9.28
     - 12.5 / 14.8
     - 0.96
   * - INP / INN
     - 0.044 / 0.064
     - 0.039 / 0.039
     - 0.026 / 0
     - 3.35 / 1.87
     - 7.7 / 6.9
     - 0.05
   * - OUTP / OUTN
     - 0.018 / 0.030
     - 0 / 0.042
     - 0.011 / 0.040
     - 35.4 / 25.2
     - 53.3 / 45.2
     - 1.14

The CMFB showed the same kind of imbalance. OUTP and OUTN saw 0.358 / 0.038 fF
to P1, 0.300 / 0.096 fF to P2 and 0.001 / 0.205 fF to P1B, RAP and RAN saw
0.120 / 0.244 fF to P1, and RBP and RBN saw 0.104 / 0 fF to P2 and 0 / 0.092 fF
to PDH. Its OUTP spine lay beside the P1 spine, and the OUTN plate strap
crossed the short P1B spine.

3. Fix
======

The layout generator now orders the tracks of every channel by their role.
The clock lines of each cell take the tracks nearest the row their pins come
from, between two Metal3 ground shields that span the whole channel. The P
tracks sit at the foot of the stack and their N twins mirrored at its head,
and a third shield beyond the signals gives the N tracks the same ground
neighbour as the P tracks. Every P and N pin wire therefore crosses the clock
tracks alike, and no signal track runs beside a clock track. Where a shield
closes the lower stack and faces the first P track of the upper one, a shield
follows the last N track at the same distance. The clock lines are CH1, CH2,
CH1B, CH2B, PDH and PDHB in the op-amp, and P1, P2, P1B, P2B, RST, RSTB, PDH
and PDHB in the CMFB.

The op-amp's clock spines moved to the left end, so each clock track crosses
the P and N spines alike, and the X spine moved beside OUTP, where it covers
OUTP from the clock tracks as the GB spine covers OUTN. The CMFB's clock spines
moved to the right end, clear of the plate straps. The device rows, the common
centroid input quad with its dummies, the interdigitated loads, the chopper
switches and the port labels are unchanged. The op-amp grew from 178.2 x 179.4
um to 178.2 x 189.6 um. The first redrawn CMFB failed M4.b, because a via pad
on the OUTP spine came within 0.03 um of the plate pad, which left a notch.
Pads on one spine that are closer than the Metal4 space are now joined.

The same sums for the redrawn op-amp are listed below. Every pair now sees
CH1, CH2, CH1B, CH2B and PDH alike within 0.02 fF. CH1B gives OUTP 0.015 fF
and OUTN none, and no other pair sees more than 0.003 fF from CH1B or CH2B.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Pair
     - CH1
     - CH2
     - PDH
     - VSS
     - Total
     - P-N
   * - GA / GB
     - 0.067 / 0.062
     - 0.065 / 0.061
     - 0 / 0
     - 4.69 / 3.63
     - 16.2 / 18.6
     - 0.21
   * - D1A / D1B
     - 0.065 / 0.065
     - 0.066 / 0.065
     - 0.028 / 0.025
     - 9.28 / 7.35
     - 24.2 / 25.9
     - 0.53
   * - G2P / G2N
     - 0.039 / 0.039
     - 0.038 / 0.039
     - 0.047 / 0.046
     - 20.4 / 21.3
     - 33.8 / 37.3
     - 2.40
   * - ZP / ZN
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 6.69 / 8.55
     - 12.4 / 14.5
     - 0.96
   * - INP / INN
     - 0.039 / 0.039
     - 0.038 / 0.039
     - 0 / 0
     - 4.59 / 3.04
     - 8.0 / 6.8
     - 0.05
   * - OUTP / OUTN
     - 0.026 / 0.026
     - 0.026 / 0.026
     - 0.026 / 0.036
     - 29.6 / 25.3
     - 52.4 / 45.7
     - 1.02

In the redrawn CMFB every pair sees P1, P2, P1B, P2B, RST, RSTB and PDH alike
within 0.02 fF. The largest difference is 0.011 fF, from PDH to RAN, and
PDHB gives RAN 0.019 fF and RAP none.

The new order adds about 6 fF to G2P and 4 fF to G2N. The core configuration
passes its DRC, LVS and planted fault, and the differential phase margin of
int3 with its 5 pF load reads 67.2 deg at tt, 76.2 deg at ss_cold and 60.1 deg
at ff_hot (signoff run of the core configuration, extracted layout), against
60.3 deg at ff_hot for the first drawing (Drawn op-amp missed its phase margin
at ff_hot, section 3). The margin at ff_hot is therefore thinner still.

The response record of the redrawn core at tt reads a mean differential output
of +0.68 mV over periods 72 to 200, against -2.89 mV for the first drawing and
+0.65 mV for the schematics (signoff sim of the response bench, extracted
op-amp and CMFB, 782 us record, same window and uniform resampling). The same
run reads gain_2k_err_db = -0.0033 dB and atten_8k_db = 16.71 dB. The redrawn
core reads within 0.03 mV of the schematics, so the systematic offset that the
layout added is gone.
The mismatch bench has not been run again on the redrawn core.

Some asymmetry is left, and its sources are not traced yet. The ground totals
still differ by 4.2 fF on OUTP and OUTN, by 1.9 fF on D1A and D1B and on ZP and
ZN, by 1.6 fF on INP and INN and by 1.1 fF on GA and GB. The Miller capacitors
are stacked, so the spines and plate straps of OUTP and ZP differ in length
from those of OUTN and ZN. GA and D1A also see 5.6 and 4.3 fF to TAIL against
3.6 and 2.6 fF for GB and D1B. Their devices are the outer halves of the input
quad, next to the dummies on TAIL.

The fresh-clone CI run at commit a56d150 (redrawn core, extracted) read an
offset of 0.017 to 0.284 mV over the eight mismatch samples at tt, with
supply rejection of at least 63.98 dB from VDD and 72.05 dB from ground, so
the offset row is met.
