* ----------------------------------------------------------------------------
* clock.spice  logic supply, CLK and PD source, shared by every filter deck
* ----------------------------------------------------------------------------
* CLK and PD come through 50 Ohm with 2 ns edges, as from an on-chip driver.
* Driven from ideal sources, the mapped ctrl stopped ngspice with "timestep
* too small" at CLK and PD edges. The including deck drives pd_src.
.param period = 3.90625u
.param edge   = 2n
Vvddd      vddd_src   0         {vddd}
Vclk       clk_src    0         pulse(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
Rclk       clk_src    clk       50
Rpd        pd_src     pd        50
