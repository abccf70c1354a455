* supply_ctrl_pd  PD current of ctrl mapped to kit cells, on its own
* ----------------------------------------------------------------------------
* supply_ctrl_pd.sp  ctrl held in PD with the clock running
* ----------------------------------------------------------------------------
* PD sets or clears every register of ctrl asynchronously, so ctrl holds the
* same state in PD whatever ran before, and its PD current can be taken with
* PD held from time zero. The deck then has no PD edge, at which the mapped
* cells stopped ngspice at some corners. CLK runs as in the macro deck, and
* the loads are those of benches/supply_ctrl.sp. The current is averaged
* over six whole periods from 2 T, as the macro deck's PD windows are.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/ctrl/ctrl_cells.spice
.include benches/clock.spice

Vsupply    vdd        0         {vdd}
Vground    vss        0         0
Vi_vddd    vddd_src   vddd      0
Vpd        pd_src     0         {vddd}

Xctrl      clk pd clkl chopl rstl pdal holdl ready vddd vss ctrl_cells
Xload_clk  clkl  shift_clk  shift_clkb  vddd vdd vss lshift
Xload_chop chopl shift_chop shift_chopb vddd vdd vss lshift
Xload_rst  rstl  shift_rst  shift_rstb  vddd vdd vss lshift
Xload_pd   pdal  shift_pd   shift_pdb   vddd vdd vss lshift
Xload_hold holdl shift_hold shift_holdb vddd vdd vss lshift
Cready     ready      0         10f

* pin loads of the macro's fixture
Cpin_clk   clk        0         0.2p
Cpin_pd    pd         0         0.2p

.save i(vi_vddd) v(vddd) v(pdal) v(rstl) v(holdl) v(chopl) v(ready)

.control
tran 100n 31.25u 0 uic
rusage all
meas tran pd_vddd avg i(vi_vddd) from=7.8125u to=31.25u

* ctrl must sit in its PD state: pda, rst and hold high, chop and READY low
meas tran logic_vdd avg v(vddd)  from=7.8125u to=31.25u
meas tran pda_min   min v(pdal)  from=7.8125u to=31.25u
meas tran rst_min   min v(rstl)  from=7.8125u to=31.25u
meas tran hold_min  min v(holdl) from=7.8125u to=31.25u
meas tran chop_max  max v(chopl) from=7.8125u to=31.25u
meas tran ready_max max v(ready) from=7.8125u to=31.25u
if (pda_min lt 0.9 * logic_vdd) or (rst_min lt 0.9 * logic_vdd) or (hold_min lt 0.9 * logic_vdd)
  echo "Error: ctrl is not in its PD state, pda, rst or hold low"
end
if (chop_max gt 0.1 * logic_vdd) or (ready_max gt 0.1 * logic_vdd)
  echo "Error: ctrl is not in its PD state, chop or READY high"
end
let ctrl_pd_ua = 1e6 * abs(pd_vddd)
print ctrl_pd_ua
.endc
.end
