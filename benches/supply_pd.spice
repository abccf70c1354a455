* ----------------------------------------------------------------------------
* supply_pd.spice  PD sequence of the supply bench, shared by its two decks
* ----------------------------------------------------------------------------
* Times in CLK periods T. PD is high from time zero to 2.25 T, so that ctrl
* starts cleared, and falls a quarter period after a CLK edge. The active
* current is averaged over 12 T to 20 T. PD is entered at 20.25 T (18
* periods after the release) and again at 43.25 T (11 periods after the
* second release at 32.25 T). ctrl toggles chop on every falling CLK edge
* from its release, so the two entries find the chopper in opposite states.
* Each PD current is averaged over six whole periods from 6 T after entry:
* 26 T to 32 T and 49 T to 55 T. The record ends at 55 T, 214.84375 us.
* PD comes through 50 Ohm (benches/clock.spice). From an ideal source, the mapped ctrl
* stopped ngspice at the PD edge at 20.25 T at ff_hot.
Vpd        pd_src     0         pwl(0 {vddd} {2.25*period} {vddd} {2.25*period+edge} 0
+                                   {20.25*period} 0 {20.25*period+edge} {vddd}
+                                   {32.25*period} {vddd} {32.25*period+edge} 0
+                                   {43.25*period} 0 {43.25*period+edge} {vddd})
