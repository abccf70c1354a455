* ----------------------------------------------------------------------------
* ctrl_cosim  baritone_ctrl in Icarus behind kit output buffers
* ----------------------------------------------------------------------------

.subckt ctrl CLK PD CLKL CHOPL RSTL PDAL HOLDL READY VDDD VSS

* Input bridges at half the logic supply
actrl_in [CLK PD] [clk_d pd_d] ctrl_adc
.model ctrl_adc adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1e-12 fall_delay=1e-12)

* The module's ports are taken in declaration order, inputs then outputs.
* Icarus sees no rising edge on a PD that is already high at time zero, so
* the registers stay unknown until the first CLK rising edge in PD. A deck
* must hold PD high across one CLK period, or raise it after time zero.
actrl [clk_d pd_d] [chop_d gated_d rst_d pda_d hold_d ready_d] ctrl_rtl
.model ctrl_rtl d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/ctrl/baritone_ctrl.vvp"] delay=1e-12)

* Output bridges
* Rise, fall and delay are set here because the XSPICE defaults are 1 ns.
actrl_out [gated_d chop_d rst_d pda_d hold_d ready_d]
+ [gated_a chop_a rst_a pda_a hold_a ready_a] ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1e-15 t_rise=100e-12 t_fall=100e-12)

* Kit buffers, so no bridge drives an analog node
xbuf_clk   CLKL  gated_a VDDD VSS sg13g2_buf_2
xbuf_chop  CHOPL chop_a  VDDD VSS sg13g2_buf_2
xbuf_rst   RSTL  rst_a   VDDD VSS sg13g2_buf_2
xbuf_pda   PDAL  pda_a   VDDD VSS sg13g2_buf_2
xbuf_hold  HOLDL hold_a  VDDD VSS sg13g2_buf_2
xbuf_ready READY ready_a VDDD VSS sg13g2_buf_2

.ends ctrl
