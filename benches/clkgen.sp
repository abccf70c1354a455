* clkgen  phase and chopper timing behind ctrl
* ----------------------------------------------------------------------------
* clkgen.sp  phase and chopper timing of clkgen behind ctrl
* ----------------------------------------------------------------------------

.include spice/ctrl_cosim.spice
.include spice/clkgen.spice

* ----------------------------------------------------------------------------
* Supplies and logic inputs
* ----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}

* PD is held across one CLK period at the start, because Icarus sees no
* rising edge on a PD that is already high at time zero.
vclk  clk  0 pulse(0 {vddd} 1.953125u 2n 2n 1.951125u 3.90625u)
vpd   pd   0 pwl(0 {vddd} 5u {vddd} 5.002u 0)

xctrl clk pd clkl chopl rstl pdal holdl ready vddd 0 ctrl
xclkgen clkl chopl rstl pdal holdl p1 p1b p1e p1eb p2 p2b p2e p2eb
+ ch1 ch1b ch2 ch2b rst rstb pdh pdhb hold vddd vdd 0 clkgen

* ----------------------------------------------------------------------------
* Line loads
* ----------------------------------------------------------------------------

* MIM squares: 31 um is 1.5 pF, 18 um 0.5 pF, 14 um 0.3 pF, 8 um 0.1 pF.
* Each bottom plate sits on ground, so its parasitic is shorted.
xload_p1   p1 0   cap_cmim w=31u l=31u m=1
xload_p1b  p1b 0  cap_cmim w=31u l=31u m=1
xload_p2   p2 0   cap_cmim w=31u l=31u m=1
xload_p2b  p2b 0  cap_cmim w=31u l=31u m=1
xload_p1e  p1e 0  cap_cmim w=18u l=18u m=1
xload_p2e  p2e 0  cap_cmim w=18u l=18u m=1
xload_p1eb p1eb 0 cap_cmim w=8u  l=8u  m=1
xload_p2eb p2eb 0 cap_cmim w=8u  l=8u  m=1
xload_ch1  ch1 0  cap_cmim w=18u l=18u m=1
xload_ch1b ch1b 0 cap_cmim w=18u l=18u m=1
xload_ch2  ch2 0  cap_cmim w=18u l=18u m=1
xload_ch2b ch2b 0 cap_cmim w=18u l=18u m=1
xload_rst  rst 0  cap_cmim w=18u l=18u m=1
xload_rstb rstb 0 cap_cmim w=18u l=18u m=1
xload_pdh  pdh 0  cap_cmim w=14u l=14u m=1
xload_pdhb pdhb 0 cap_cmim w=14u l=14u m=1
xload_hold hold 0 cap_cmim w=8u  l=8u  m=1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* 14 periods: the chopper runs from edge 4, leaving 10 periods to judge.
* Current is averaged over the last 8 whole periods, VDD and VDDD together.
.control
save v(p1) v(p2) v(p1e) v(p2e) v(ch1) v(ch1b) v(ch2) v(ch2b) i(vdd) i(vddd)
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
tran 0.5n 56.640625u uic
meas tran i_vdd_avg avg i(vdd) from=25.390625u to=56.640625u
meas tran i_vddd_avg avg i(vddd) from=25.390625u to=56.640625u
let clkgen_ua = -1e6 * i_vdd_avg
let ctrl_ua = -1e6 * i_vddd_avg
print clkgen_ua ctrl_ua
set wr_singlescale
set wr_vecnames
wrdata clkgen.txt v(p1) v(p2) v(p1e) v(p2e) v(ch1) v(ch1b) v(ch2) v(ch2b)
.endc
.end
