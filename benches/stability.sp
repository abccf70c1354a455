stability  loop gain of every integrator, differential and common mode
* ----------------------------------------------------------------------------
* stability.sp  loop gain of int1, int2 and int3 while integrating
* ----------------------------------------------------------------------------
.include spice/ladder_caps.spice
.include spice/branch.spice
.include spice/integrator.spice

.param cload = 5p

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
* Every integrator runs with the chopper in CH1. Phases and switch gates are
* tied to VDD or VSS, int1 and int3 in P2 and int2 in P1.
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

* ----------------------------------------------------------------------------
* int1  integrating on P2
* ----------------------------------------------------------------------------
vcm1   vcmx1 0 1.5
rcm1   vcmx1 vcm1 1k
ibp1   ibp1  0 10u

xamp1  sjn1 sjp1 oap1 oan1 cmc1 vcmb1 ch1 ch1b ch2 ch2b ibp1 pdh pdhb vdd vss opamp
xbody1 sjp1 sjn1 top1p top1n outp1 outn1 cmc1 vcmb1 vcm1 vss vdd vss vdd vdd vss
+ rst rstb pdh pdhb vdd vss integrator_body cw={ci1_w} cl={ci1_l}

* branches in transfer, top plates on the summing junctions
xs1_in1 vcm1 vcm1 top1p top1n vcm1 vss vdd vdd vss vdd vss branch cw={c_in1_w} cl={c_in1_l}
xs1_11  vcm1 vcm1 top1p top1n vcm1 vss vdd vdd vss vdd vss branch cw={c_11_w} cl={c_11_l}
xs1_21  vcm1 vcm1 top1p top1n vcm1 vss vdd vdd vss vdd vss branch cw={c_21_w} cl={c_21_l}

* branches sampling the outputs, top plates at VCM
xo1_11  outp1 outn1 vcm1 vcm1 vcm1 vdd vss vss vdd vdd vss branch cw={c_11_w} cl={c_11_l}
xo1_12  outp1 outn1 vcm1 vcm1 vcm1 vdd vss vss vdd vdd vss branch cw={c_12_w} cl={c_12_l}

* output wires in the ladder
xwo1p  outp1 vss cparasitic c=8f
xwo1n  outn1 vss cparasitic c=8f

* bench-only DC paths for the operating point
* Three loops in one matrix do not reach an operating point with 1 TOhm
* paths, so 1 GOhm (a 30 Hz corner with the integrating cap) and 10 MOhm
* are used. 10 MOhm at CMC raises pm_cm by about 0.4 deg against 100 MOhm.
rdc1p  sjp1 outp1 1G
rdc1n  sjn1 outn1 1G
rdc1m  cmc1 vcmb1 10Meg

* two-injection probe at the outputs
vinj1p outp1 oap1 dc 0 ac 0
vinj1n outn1 oan1 dc 0 ac 0
iinj1p 0 outp1 dc 0 ac 0
iinj1n 0 outn1 dc 0 ac 0

* ----------------------------------------------------------------------------
* int2  integrating on P1
* ----------------------------------------------------------------------------
vcm2   vcmx2 0 1.5
rcm2   vcmx2 vcm2 1k
ibp2   ibp2  0 10u

xamp2  sjn2 sjp2 oap2 oan2 cmc2 vcmb2 ch1 ch1b ch2 ch2b ibp2 pdh pdhb vdd vss opamp
xbody2 sjp2 sjn2 top2p top2n outp2 outn2 cmc2 vcmb2 vcm2 vss vdd vdd vss vss vdd
+ rst rstb pdh pdhb vdd vss integrator_body cw={ci2_w} cl={ci2_l}

* branches in transfer, top plates on the summing junctions
xs2_12  vcm2 vcm2 top2p top2n vcm2 vss vdd vdd vss vdd vss branch cw={c_12_w} cl={c_12_l}
xs2_32  vcm2 vcm2 top2p top2n vcm2 vss vdd vdd vss vdd vss branch cw={c_32_w} cl={c_32_l}

* branches sampling the outputs, top plates at VCM
xo2_21  outp2 outn2 vcm2 vcm2 vcm2 vdd vss vss vdd vdd vss branch cw={c_21_w} cl={c_21_l}
xo2_23  outp2 outn2 vcm2 vcm2 vcm2 vdd vss vss vdd vdd vss branch cw={c_23_w} cl={c_23_l}

* output wires in the ladder
xwo2p  outp2 vss cparasitic c=8f
xwo2n  outn2 vss cparasitic c=8f

* bench-only DC paths for the operating point
rdc2p  sjp2 outp2 1G
rdc2n  sjn2 outn2 1G
rdc2m  cmc2 vcmb2 10Meg

* two-injection probe at the outputs
vinj2p outp2 oap2 dc 0 ac 0
vinj2n outn2 oan2 dc 0 ac 0
iinj2p 0 outp2 dc 0 ac 0
iinj2n 0 outn2 dc 0 ac 0

* ----------------------------------------------------------------------------
* int3  integrating on P2
* ----------------------------------------------------------------------------
vcm3   vcmx3 0 1.5
rcm3   vcmx3 vcm3 1k
ibp3   ibp3  0 10u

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
* The operating point does not converge at reltol=1e-4 with the bench paths,
* so it and the small-signal runs are made at 1e-3 with more DC iterations.
option reltol=1e-3 itl1=400
* The CMFB's switched-capacitor nodes float in the integrating state, and with
* the extracted core the operating point found a singular matrix there at
* ss_cold. 1 TOhm from every node to ground gives them a DC path and moves
* CMC by less than 0.2 mV.
option rshunt=1e12
* A failed operating point falls back to a transient one that has not
* settled and leaves CMC some 10 mV off VCMB, against a few uV when it
* converges. The CMC check is therefore held at 1 mV.
op

* int1 operating point
let outp_int1_v      = v(outp1)
let outn_int1_v      = v(outn1)
let cmc_error_int1_v = v(cmc1) - v(vcmb1)
print outp_int1_v outn_int1_v cmc_error_int1_v
if (outp_int1_v lt 0.5) or (outp_int1_v gt 2.5) or (outn_int1_v lt 0.5) or (outn_int1_v gt 2.5)
  echo "Error: an int1 output lies outside 0.5 to 2.5 V"
end
if abs(cmc_error_int1_v) gt 1e-3
  echo "Error: int1 CMC is more than 1 mV from VCMB"
end

* int2 operating point
let outp_int2_v      = v(outp2)
let outn_int2_v      = v(outn2)
let cmc_error_int2_v = v(cmc2) - v(vcmb2)
print outp_int2_v outn_int2_v cmc_error_int2_v
if (outp_int2_v lt 0.5) or (outp_int2_v gt 2.5) or (outn_int2_v lt 0.5) or (outn_int2_v gt 2.5)
  echo "Error: an int2 output lies outside 0.5 to 2.5 V"
end
if abs(cmc_error_int2_v) gt 1e-3
  echo "Error: int2 CMC is more than 1 mV from VCMB"
end

* int3 operating point
let outp_int3_v      = v(outp3)
let outn_int3_v      = v(outn3)
let cmc_error_int3_v = v(cmc3) - v(vcmb3)
print outp_int3_v outn_int3_v cmc_error_int3_v
if (outp_int3_v lt 0.5) or (outp_int3_v gt 2.5) or (outn_int3_v lt 0.5) or (outn_int3_v gt 2.5)
  echo "Error: an int3 output lies outside 0.5 to 2.5 V"
end
if abs(cmc_error_int3_v) gt 1e-3
  echo "Error: int3 CMC is more than 1 mV from VCMB"
end

* All three loops are probed at once, because they share only ideal sources.

* differential, voltage then current injection
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = 1
alter @vinj1n[acphase] = 180
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = 1
alter @vinj2n[acphase] = 180
alter @vinj3p[acmag] = 1
alter @vinj3n[acmag] = 1
alter @vinj3n[acphase] = 180
ac dec 20 1 1g
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @vinj3p[acmag] = 0
alter @vinj3n[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = 1
alter @iinj1n[acphase] = 180
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = 1
alter @iinj2n[acphase] = 180
alter @iinj3p[acmag] = 1
alter @iinj3n[acmag] = 1
alter @iinj3n[acphase] = 180
ac dec 20 1 1g

* common mode, voltage then current injection
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0
alter @iinj2p[acmag] = 0
alter @iinj2n[acmag] = 0
alter @iinj3p[acmag] = 0
alter @iinj3n[acmag] = 0
alter @vinj1p[acmag] = 1
alter @vinj1n[acmag] = 1
alter @vinj1n[acphase] = 0
alter @vinj2p[acmag] = 1
alter @vinj2n[acmag] = 1
alter @vinj2n[acphase] = 0
alter @vinj3p[acmag] = 1
alter @vinj3n[acmag] = 1
alter @vinj3n[acphase] = 0
ac dec 20 1 1g
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @vinj3p[acmag] = 0
alter @vinj3n[acmag] = 0
alter @iinj1p[acmag] = 1
alter @iinj1n[acmag] = 1
alter @iinj1n[acphase] = 0
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = 1
alter @iinj2n[acphase] = 0
alter @iinj3p[acmag] = 1
alter @iinj3n[acmag] = 1
alter @iinj3n[acphase] = 0
ac dec 20 1 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
* The common-mode loop gain rises above about 100 Hz, where the CMC path
* stops holding CMC, so each crossing is taken as the first falling one.

* int1 loop gains
let tvd1  = -(ac1.v(oap1) - ac1.v(oan1)) / (ac1.v(outp1) - ac1.v(outn1))
let iad1  = ac2.i(vinj1p) - ac2.i(vinj1n)
let tid1  = iad1 / (2 - iad1)
let tdm1  = (tvd1 * tid1 - 1) / (tvd1 + tid1 + 2)
let tvc1  = -(ac3.v(oap1) + ac3.v(oan1)) / (ac3.v(outp1) + ac3.v(outn1))
let iac1  = ac4.i(vinj1p) + ac4.i(vinj1n)
let tic1  = iac1 / (2 - iac1)
let tcm1  = (tvc1 * tic1 - 1) / (tvc1 + tic1 + 2)
let gain1 = (ac1.v(oap1) - ac1.v(oan1)) / (ac1.v(sjn1) - ac1.v(sjp1))

let tdm1_db  = db(tdm1)
let tdm1_deg = 180 + cph(tdm1) * 180 / pi
let tcm1_db  = db(tcm1)
let tcm1_deg = 180 + cph(tcm1) * 180 / pi
let gain1_db = db(gain1)

meas ac f_loop_dm_int1      when tdm1_db = 0 fall = 1
meas ac f_loop_cm_int1      when tcm1_db = 0 fall = 1
meas ac f_amp_int1          when gain1_db = 0 fall = 1
meas ac pm_dm_int1_deg      find tdm1_deg at = f_loop_dm_int1
meas ac pm_cm_int1_deg      find tcm1_deg at = f_loop_cm_int1
meas ac dc_gain_int1_db     find gain1_db at = 1
meas ac loop_dc_int1_db     find tdm1_db at = 1

let ugf_dm_int1_mhz  = f_amp_int1 / 1e6
let loop_dm_int1_mhz = f_loop_dm_int1 / 1e6
let loop_cm_int1_mhz = f_loop_cm_int1 / 1e6
print ugf_dm_int1_mhz loop_dm_int1_mhz loop_cm_int1_mhz

* int2 loop gains
let tvd2  = -(ac1.v(oap2) - ac1.v(oan2)) / (ac1.v(outp2) - ac1.v(outn2))
let iad2  = ac2.i(vinj2p) - ac2.i(vinj2n)
let tid2  = iad2 / (2 - iad2)
let tdm2  = (tvd2 * tid2 - 1) / (tvd2 + tid2 + 2)
let tvc2  = -(ac3.v(oap2) + ac3.v(oan2)) / (ac3.v(outp2) + ac3.v(outn2))
let iac2  = ac4.i(vinj2p) + ac4.i(vinj2n)
let tic2  = iac2 / (2 - iac2)
let tcm2  = (tvc2 * tic2 - 1) / (tvc2 + tic2 + 2)
let gain2 = (ac1.v(oap2) - ac1.v(oan2)) / (ac1.v(sjn2) - ac1.v(sjp2))

let tdm2_db  = db(tdm2)
let tdm2_deg = 180 + cph(tdm2) * 180 / pi
let tcm2_db  = db(tcm2)
let tcm2_deg = 180 + cph(tcm2) * 180 / pi
let gain2_db = db(gain2)

meas ac f_loop_dm_int2      when tdm2_db = 0 fall = 1
meas ac f_loop_cm_int2      when tcm2_db = 0 fall = 1
meas ac f_amp_int2          when gain2_db = 0 fall = 1
meas ac pm_dm_int2_deg      find tdm2_deg at = f_loop_dm_int2
meas ac pm_cm_int2_deg      find tcm2_deg at = f_loop_cm_int2
meas ac dc_gain_int2_db     find gain2_db at = 1
meas ac loop_dc_int2_db     find tdm2_db at = 1

let ugf_dm_int2_mhz  = f_amp_int2 / 1e6
let loop_dm_int2_mhz = f_loop_dm_int2 / 1e6
let loop_cm_int2_mhz = f_loop_cm_int2 / 1e6
print ugf_dm_int2_mhz loop_dm_int2_mhz loop_cm_int2_mhz

* int3 loop gains
let tvd3  = -(ac1.v(oap3) - ac1.v(oan3)) / (ac1.v(outp3) - ac1.v(outn3))
let iad3  = ac2.i(vinj3p) - ac2.i(vinj3n)
let tid3  = iad3 / (2 - iad3)
let tdm3  = (tvd3 * tid3 - 1) / (tvd3 + tid3 + 2)
let tvc3  = -(ac3.v(oap3) + ac3.v(oan3)) / (ac3.v(outp3) + ac3.v(outn3))
let iac3  = ac4.i(vinj3p) + ac4.i(vinj3n)
let tic3  = iac3 / (2 - iac3)
let tcm3  = (tvc3 * tic3 - 1) / (tvc3 + tic3 + 2)
let gain3 = (ac1.v(oap3) - ac1.v(oan3)) / (ac1.v(sjn3) - ac1.v(sjp3))

let tdm3_db  = db(tdm3)
let tdm3_deg = 180 + cph(tdm3) * 180 / pi
let tcm3_db  = db(tcm3)
let tcm3_deg = 180 + cph(tcm3) * 180 / pi
let gain3_db = db(gain3)

meas ac f_loop_dm_int3      when tdm3_db = 0 fall = 1
meas ac f_loop_cm_int3      when tcm3_db = 0 fall = 1
meas ac f_amp_int3          when gain3_db = 0 fall = 1
meas ac pm_dm_int3_deg      find tdm3_deg at = f_loop_dm_int3
meas ac pm_cm_int3_deg      find tcm3_deg at = f_loop_cm_int3
meas ac dc_gain_int3_db     find gain3_db at = 1
meas ac loop_dc_int3_db     find tdm3_db at = 1

let ugf_dm_int3_mhz  = f_amp_int3 / 1e6
let loop_dm_int3_mhz = f_loop_dm_int3 / 1e6
let loop_cm_int3_mhz = f_loop_cm_int3 / 1e6
print ugf_dm_int3_mhz loop_dm_int3_mhz loop_cm_int3_mhz

* worst integrator
* ugf_dm_mhz is the op-amp's own crossing with its load in place. It is
* printed apart, because it fails when the gain only dips to 0 dB.
let pm_dm_deg = pm_dm_int1_deg
if pm_dm_int2_deg lt pm_dm_deg
  let pm_dm_deg = pm_dm_int2_deg
end
if pm_dm_int3_deg lt pm_dm_deg
  let pm_dm_deg = pm_dm_int3_deg
end
let pm_cm_deg = pm_cm_int1_deg
if pm_cm_int2_deg lt pm_cm_deg
  let pm_cm_deg = pm_cm_int2_deg
end
if pm_cm_int3_deg lt pm_cm_deg
  let pm_cm_deg = pm_cm_int3_deg
end
let ugf_dm_mhz = ugf_dm_int1_mhz
if ugf_dm_int2_mhz lt ugf_dm_mhz
  let ugf_dm_mhz = ugf_dm_int2_mhz
end
if ugf_dm_int3_mhz lt ugf_dm_mhz
  let ugf_dm_mhz = ugf_dm_int3_mhz
end
print pm_dm_deg pm_cm_deg
print ugf_dm_mhz
.endc
.end
