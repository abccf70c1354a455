core_stability  loop gain of int3 with its 5 pF load
* ----------------------------------------------------------------------------
* core_stability.sp  differential and common-mode loop gain of int3
* ----------------------------------------------------------------------------
* The branches' transmission gates are not part of the core and stay schematic.
.include build/xschem/tgate.spice
.include spice/ladder_caps.spice
.include spice/branch.spice
.include spice/integrator.spice

.param cload = 5p

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
* Chopper in CH1, int3 integrating on P2.
vdd   vdd  0 {vdd}
vss   vss  0 0
vch1  ch1  0 {vdd}
vch1b ch1b 0 0
vch2  ch2  0 0
vch2b ch2b 0 {vdd}
vrst  rst  0 0
vrstb rstb 0 {vdd}
vpdh  pdh  0 0
vpdhb pdhb 0 {vdd}

vcm3   vcmx3 0 1.5
rcm3   vcmx3 vcm3 1k
ibp3   ibp3  0 10u

* ----------------------------------------------------------------------------
* int3
* ----------------------------------------------------------------------------
xamp3  sjn3 sjp3 oap3 oan3 cmc3 vcmb3 ch1 ch1b ch2 ch2b ibp3 pdh pdhb vdd vss opamp
xbody3 sjp3 sjn3 top3p top3n outp3 outn3 cmc3 vcmb3 vcm3 vss vdd vss vdd vdd vss
+ rst rstb pdh pdhb vdd vss integrator_body cw={ci3_w} cl={ci3_l}

* branches in transfer, top plates on the summing junctions
xs3_23  vcm3 vcm3 top3p top3n vcm3 vss vdd vdd vss vdd vss branch cw={c_23_w} cl={c_23_l}
xs3_33  vcm3 vcm3 top3p top3n vcm3 vss vdd vdd vss vdd vss branch cw={c_33_w} cl={c_33_l}

* branches sampling the outputs, top plates at VCM
xo3_32  outp3 outn3 vcm3 vcm3 vcm3 vdd vss vss vdd vdd vss branch cw={c_32_w} cl={c_32_l}
xo3_33  outp3 outn3 vcm3 vcm3 vcm3 vdd vss vss vdd vdd vss branch cw={c_33_w} cl={c_33_l}

* output wires in the ladder and pin load
xwo3p  outp3 vss cparasitic c=8f
xwo3n  outn3 vss cparasitic c=8f
cld3p  outp3 0 {cload}
cld3n  outn3 0 {cload}

* bench-only DC paths for the operating point
rdc3p  sjp3 outp3 1G
rdc3n  sjn3 outn3 1G
rdc3m  cmc3 vcmb3 10Meg

* two-injection probe at the outputs
vinj3p outp3 oap3 dc 0 ac 0
vinj3n outn3 oan3 dc 0 ac 0
iinj3p 0 outp3 dc 0 ac 0
iinj3n 0 outn3 dc 0 ac 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
option reltol=1e-3 itl1=400
op

* operating point
let outp_v      = v(outp3)
let outn_v      = v(outn3)
let cmc_error_v = v(cmc3) - v(vcmb3)
print outp_v outn_v cmc_error_v
if (outp_v lt 0.5) or (outp_v gt 2.5) or (outn_v lt 0.5) or (outn_v gt 2.5)
  echo "Error: an int3 output lies outside 0.5 to 2.5 V"
end
if abs(cmc_error_v) gt 1e-3
  echo "Error: int3 CMC is more than 1 mV from VCMB"
end

* differential, voltage then current injection
alter @vinj3p[acmag] = 1
alter @vinj3n[acmag] = 1
alter @vinj3n[acphase] = 180
ac dec 20 1 1g
alter @vinj3p[acmag] = 0
alter @vinj3n[acmag] = 0
alter @iinj3p[acmag] = 1
alter @iinj3n[acmag] = 1
alter @iinj3n[acphase] = 180
ac dec 20 1 1g

* common mode, voltage then current injection
alter @iinj3p[acmag] = 0
alter @iinj3n[acmag] = 0
alter @vinj3p[acmag] = 1
alter @vinj3n[acmag] = 1
alter @vinj3n[acphase] = 0
ac dec 20 1 1g
alter @vinj3p[acmag] = 0
alter @vinj3n[acmag] = 0
alter @iinj3p[acmag] = 1
alter @iinj3n[acmag] = 1
alter @iinj3n[acphase] = 0
ac dec 20 1 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd  = -(ac1.v(oap3) - ac1.v(oan3)) / (ac1.v(outp3) - ac1.v(outn3))
let iad  = ac2.i(vinj3p) - ac2.i(vinj3n)
let tid  = iad / (2 - iad)
let tdm  = (tvd * tid - 1) / (tvd + tid + 2)
let tvc  = -(ac3.v(oap3) + ac3.v(oan3)) / (ac3.v(outp3) + ac3.v(outn3))
let iac  = ac4.i(vinj3p) + ac4.i(vinj3n)
let tic  = iac / (2 - iac)
let tcm  = (tvc * tic - 1) / (tvc + tic + 2)
let gain = (ac1.v(oap3) - ac1.v(oan3)) / (ac1.v(sjn3) - ac1.v(sjp3))

let tdm_db  = db(tdm)
let tdm_deg = 180 + cph(tdm) * 180 / pi
let tcm_db  = db(tcm)
let tcm_deg = 180 + cph(tcm) * 180 / pi
let gain_db = db(gain)

* The common-mode loop gain rises above about 100 Hz, where the CMC path
* stops holding CMC, so each crossing is the first falling one.
meas ac f_loop_dm   when tdm_db = 0 fall = 1
meas ac f_loop_cm   when tcm_db = 0 fall = 1
meas ac f_amp       when gain_db = 0 fall = 1
meas ac pm_dm_raw   find tdm_deg at = f_loop_dm
meas ac pm_cm_raw   find tcm_deg at = f_loop_cm
meas ac dc_gain_db  find gain_db at = 1

* The unwrapped phase can sit a whole turn off, so each margin is folded
* into -180 to 180 deg.
let pm_dm_deg = pm_dm_raw - 360 * floor((pm_dm_raw + 180) / 360)
let pm_cm_deg = pm_cm_raw - 360 * floor((pm_cm_raw + 180) / 360)
print pm_dm_deg pm_cm_deg

let ugf_dm_mhz  = f_amp / 1e6
let loop_dm_mhz = f_loop_dm / 1e6
print ugf_dm_mhz loop_dm_mhz
.endc
.end
