* supply_ctrl  active current of ctrl mapped to kit cells, on its own
* ----------------------------------------------------------------------------
* supply_ctrl.sp  ctrl active from PD release to 20 T
* ----------------------------------------------------------------------------
* ctrl as Yosys maps it to the kit's standard cells runs from the same CLK
* and PD as the macro deck, and drives what ctrl drives in the macro: the
* five level shifters of clkgen, here on the bench's VDD, whose VDD current is not
* counted (the macro's own shifters are), and the READY pin load. Only its
* VDDD current is taken. Its output buffers are the six kit buffers that the
* macro deck already counts, so they are counted twice, which can only raise
* the figures.
*
* The record ends at 20 T, ahead of the PD entry at 20.25 T. A PD rising
* edge in this deck was where the mapped cells most often stopped ngspice,
* and ctrl's PD current comes from benches/supply_ctrl_pd.sp instead.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/ctrl/ctrl_cells.spice
.include benches/clock.spice
.include benches/supply_pd.spice

Vsupply    vdd        0         {vdd}
Vground    vss        0         0
Vi_vddd    vddd_src   vddd      0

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

.save i(vi_vddd)

.control
tran 100n 78.125u 0 uic
rusage all
meas tran on_vddd avg i(vi_vddd) from=46.875u to=78.125u
let ctrl_active_ua = 1e6 * abs(on_vddd)
print ctrl_active_ua
.endc
.end
