* fullscale  THD at 1 kHz and 1.0 Vrms differential output
* ----------------------------------------------------------------------------
* fullscale.sp  one full-scale tone through the whole filter
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supplies, power-down and tone
* ----------------------------------------------------------------------------
* The amplitude gives 1.0 Vrms at the output through the nominal gain at 1 kHz.
.param amplitude = 0.712
Vsupply    vdd_src    0         {vdd}
Vground    vss        0         0
Vpd        pd_src     0         pwl(0 {vddd} 5u {vddd} 5.002u 0)
Vcommon    common     0         1.5
Vtonep     srcp       common    sin(0 {amplitude} 1k)
Vtonen     srcn       common    sin(0 {-amplitude} 1k)

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
* The record ends just past 290 clock periods, and the post script fits the
* ladder's decaying modes over the window from period 34 to 290.
tran 100n 1.134m uic
rusage all
wrdata fullscale.txt v(outp) v(outn)
.endc
.end
