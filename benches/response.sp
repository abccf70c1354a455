* response  passband gain at 2 kHz and attenuation at 8 kHz
* ----------------------------------------------------------------------------
* response.sp  two tones through the whole filter
* ----------------------------------------------------------------------------

* scripts/response_bench.py runs this deck under signoff's header and
* cells, so it includes the kit's standard cells of ctrl's buffers itself.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.spice
.include spice/ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supplies, power-down and tones
* ----------------------------------------------------------------------------
* PD is held for the first 5 us so that ctrl starts from its cleared state.
Vsupply    vdd_src    0         {vdd}
Vground    vss        0         0
Vpd        pd_src     0         pwl(0 {vddd} 5u {vddd} 5.002u 0)
Vcommon    common     0         1.5
Vp2k       tonep      common    sin(0 0.212 2k)
Vp8k       srcp       tonep     sin(0 0.212 8k)
Vn2k       tonen      common    sin(0 -0.212 2k)
Vn8k       srcn       tonen     sin(0 -0.212 8k)

.save v(srcp) v(srcn) v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
* The record ends just past 140 clock periods, and the post script fits the
* ladder's decaying modes over the window from period 12 to 140.
tran 100n 0.547m uic
rusage all
wrdata response.txt v(srcp) v(srcn) v(outp) v(outn)
.endc
.end
