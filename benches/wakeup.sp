* wakeup  output common-mode settling after PD release
* ----------------------------------------------------------------------------
* wakeup.sp  active, then PD, then release
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supplies, power-down and tone
* ----------------------------------------------------------------------------
* PD is held across the first CLK edges so that ctrl starts cleared. The
* filter then runs 40 us with a tone, so its capacitors carry a real charge
* into the 20 us of PD. PD falls at 65 us.
Vsupply    vdd_src    0         {vdd}
Vground    vss        0         0
Vpd        pd_src     0         pwl(0 {vddd} 5u {vddd} 5.002u 0 45u 0 45.002u {vddd} 65u {vddd} 65.002u 0)
Vcommon    common     0         1.5
Vtonep     srcp       common    sin(0 0.35 1k)
Vtonen     srcn       common    sin(0 -0.35 1k)

.save v(outp) v(outn) v(ready) v(xdut.rst)

.control
set wr_singlescale
set wr_vecnames
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
tran 100n 219u uic
rusage all
wrdata wakeup.txt v(outp) v(outn) v(ready) v(xdut.rst)
.endc
.end
