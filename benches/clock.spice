* ----------------------------------------------------------------------------
* clock.spice  logic supply and CLK, shared by the fixture and the ctrl decks
* ----------------------------------------------------------------------------
* CLK comes through 50 Ohm. Driven from an ideal source, the mapped ctrl
* stopped ngspice with "timestep too small" at CLK edges.
.param period = 3.90625u
.param edge   = 2n
Vvddd      vddd_src   0         {vddd}
Vclk       clk_src    0         pulse(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
Rclk       clk_src    clk       50
