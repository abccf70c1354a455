* mismatch  offset and supply rejection of one mismatch sample
* ----------------------------------------------------------------------------
* mismatch.sp  a tone on VDD, then on ground, then quiet input
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include spice/ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Record plan in clock periods
* ----------------------------------------------------------------------------
* Each tone window is 64 periods (five periods of 20 kHz) and starts with its
* tone at zero phase, so the tone stops at a zero crossing as well. The VDD
* tone starts while the outputs still settle from power-up, and the post script
* fits that trend along with the tone and takes the offset from the same
* window. The record ends with the ground window.
.param vdd_start    = {12*period}
.param gnd_start    = {76*period}
.param tone_length  = {64*period}
.param tone         = 50m

* ----------------------------------------------------------------------------
* Supplies, power-down and input
* ----------------------------------------------------------------------------
Bsupply    vdd_src    0         v = {vdd} + ((time >= {vdd_start} && time < {vdd_start+tone_length}) ? {tone}*sin(2*3.141592653589793*20e3*(time - {vdd_start})) : 0)
Bground    vss        0         v = (time >= {gnd_start} && time < {gnd_start+tone_length}) ? {tone}*sin(2*3.141592653589793*20e3*(time - {gnd_start})) : 0
Vpd        pd_src     0         pwl(0 {vddd} 5u {vddd} 5.002u 0)
Vsrcp      srcp       0         1.5
Vsrcn      srcn       0         1.5

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
tran 100n 0.547m uic
rusage all
wrdata mismatch.txt v(outp) v(outn)
.endc
.end
