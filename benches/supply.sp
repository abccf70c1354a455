* supply  macro pin currents, active and in PD, with the co-simulated ctrl
* ----------------------------------------------------------------------------
* supply.sp  PD, active, PD, active, PD
* ----------------------------------------------------------------------------
* One of the three decks of the supply bench, which scripts/supply_bench.py
* runs and adds. This one holds the macro with the co-simulated ctrl, whose
* kit output buffers are counted on its VDDD pin. ctrl's own current comes
* from benches/supply_ctrl.sp and benches/supply_ctrl_pd.sp, copies of ctrl
* mapped to kit cells on their own. Held in one deck with the macro, that copy stopped ngspice at CLK and
* PD edges (see the failure note on the supply bench). The deck runs under
* signoff's header and netlist for the corner, which hold the analog leaf
* cells, so it includes the kit's standard cells of ctrl's buffers itself.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.spice
.include spice/ctrl_cosim.spice
.include benches/supply_pd.spice

Vsupply    vdd_src    0         {vdd}
Vground    vss        0         0
Vsrcp      srcp       0         1.5
Vsrcn      srcn       0         1.5

.save i(vi_vdd) i(vi_vddd) i(vi_ibias) i(vi_vcm) i(vi_inp) i(vi_inn) v(xdut.ch1)

.control
* The transient starts from zero node voltages with PD high, as at power-up,
* because the DC operating point of the parked latches does not converge.
tran 100n 214.84375u 0 uic
rusage all

* active, 12 T to 20 T
meas tran on_vdd   avg i(vi_vdd)   from=46.875u    to=78.125u
meas tran on_vddd  avg i(vi_vddd)  from=46.875u    to=78.125u
meas tran on_ibias avg i(vi_ibias) from=46.875u    to=78.125u

* CH1 just before each PD entry
meas tran ch1_first  find v(xdut.ch1) at=79.0u
meas tran ch1_second find v(xdut.ch1) at=168.9u

* PD after the first active stretch, 26 T to 32 T
meas tran pa_vdd   avg i(vi_vdd)   from=101.5625u  to=125.0u
meas tran pa_vddd  avg i(vi_vddd)  from=101.5625u  to=125.0u
meas tran pa_ibias avg i(vi_ibias) from=101.5625u  to=125.0u
meas tran pa_vcm   avg i(vi_vcm)   from=101.5625u  to=125.0u
meas tran pa_inp   avg i(vi_inp)   from=101.5625u  to=125.0u
meas tran pa_inn   avg i(vi_inn)   from=101.5625u  to=125.0u

* PD after the second active stretch, 49 T to 55 T
meas tran pb_vdd   avg i(vi_vdd)   from=191.40625u to=214.84375u
meas tran pb_vddd  avg i(vi_vddd)  from=191.40625u to=214.84375u
meas tran pb_ibias avg i(vi_ibias) from=191.40625u to=214.84375u
meas tran pb_vcm   avg i(vi_vcm)   from=191.40625u to=214.84375u
meas tran pb_inp   avg i(vi_inp)   from=191.40625u to=214.84375u
meas tran pb_inn   avg i(vi_inn)   from=191.40625u to=214.84375u

* Each pin's current counts by its magnitude, since on the chip the driver
* of that pin takes current drawn out of it, as well as current drawn in,
* from its own supply.
let macro_pd_first_ua  = 1e6 * (abs(pa_vdd) + abs(pa_vddd) + abs(pa_ibias) + abs(pa_vcm) + abs(pa_inp) + abs(pa_inn))
let macro_pd_second_ua = 1e6 * (abs(pb_vdd) + abs(pb_vddd) + abs(pb_ibias) + abs(pb_vcm) + abs(pb_inp) + abs(pb_inn))
let macro_pd_vcm_ua    = 1e6 * abs(pb_vcm)
let macro_active_ma    = 1e3 * (abs(on_vdd) + abs(on_vddd) + abs(on_ibias))
let macro_active_vdd_ma = 1e3 * abs(on_vdd)
* CH1 swings rail to rail, so this step is near VDD when the two entries
* found the chopper in opposite states, and near 0 when in the same state.
let pd_ch1_step_v      = abs(ch1_first - ch1_second)
print macro_pd_first_ua macro_pd_second_ua macro_pd_vcm_ua macro_active_ma macro_active_vdd_ma pd_ch1_step_v
.endc
.end
