* clkgen  phase and chopper timing inside the macro
* ----------------------------------------------------------------------------
* clkgen.sp  phase and chopper timing of clkgen in the whole filter
* ----------------------------------------------------------------------------
* The phase lines are probed inside the macro, so each is loaded by exactly
* the switches that it drives: the ladder's, the op-amp choppers' and the
* CMFB's. CLK and PD come through the fixture's 50 Ohm with 2 ns edges.

.include benches/fixture.spice
.include spice/ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supplies, power-down and quiet inputs
* ----------------------------------------------------------------------------
* PD is held for the first 5 us so that ctrl starts from its cleared state.
Vsupply    vdd_src    0         {vdd}
Vground    vss        0         0
Vpd        pd_src     0         pwl(0 {vddd} 5u {vddd} 5.002u 0)
Vsrcp      srcp       0         1.5
Vsrcn      srcn       0         1.5

.save v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
+     v(xdut.ch1) v(xdut.ch1b) v(xdut.ch2) v(xdut.ch2b)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The chopper first moves at P2's fall on the fourth CLK edge after PD
* (19.53 us). The record ends half a period after the P1 rise that closes
* the eighth chopper window.
.control
set wr_singlescale
set wr_vecnames
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
tran 100n 48.828125u uic
rusage all
wrdata clkgen.txt v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) v(xdut.ch1) v(xdut.ch1b) v(xdut.ch2) v(xdut.ch2b)
.endc
.end
