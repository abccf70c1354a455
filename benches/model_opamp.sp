model_opamp  op-amp of int3 in place: gain, swing, offset and noise
* ----------------------------------------------------------------------------
* model_opamp.sp  int3's op-amp in each chopper state, gain, swing, noise
* ----------------------------------------------------------------------------
* One of the decks of the model bench (scripts/model_bench.py), run under
* signoff's header and netlist for the corner.
.include spice/ladder_caps.spice
.include spice/branch.spice
.include spice/integrator.spice

.param cload = 5p

* KLU gives wrong .noise results, so the whole deck runs on SPARSE.
.option sparse

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
* Chopper in CH1 to start, int3 integrating on P2. Every analysis is repeated
* in CH2, and the model bench takes the worse state.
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
vhold hold 0 0

vcm3   vcmx3 0 1.5
rcm3   vcmx3 vcm3 1k
ibp3   ibp3  0 10u

* ----------------------------------------------------------------------------
* int3
* ----------------------------------------------------------------------------
* vser sits in series with the op-amp's non-inverting input. It is the AC
* and noise input, so every gain below is taken at the op-amp's own pins.
vser   sjn3 ampinp dc 0 ac 1
xamp3  ampinp sjp3 outp3 outn3 cmc3 vcmb3 ch1 ch1b ch2 ch2b ibp3 pdh pdhb hold vdd vss opamp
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

* ----------------------------------------------------------------------------
* Bench-only DC paths
* ----------------------------------------------------------------------------
* The summing junctions return to VCM plus half the differential output less
* half of vdm, so the loop sets the differential output to vdm while the
* op-amp's input common mode stays at VCM. The paths are noiseless, because
* 1 GOhm would otherwise add about 90 nV/rtHz at 1 kHz.
vdm    dm  0 dc 0
bfbp   fbp 0 v = v(vcm3) + 0.5 * (v(outp3) - v(outn3)) - 0.5 * v(dm)
bfbn   fbn 0 v = v(vcm3) - 0.5 * (v(outp3) - v(outn3)) + 0.5 * v(dm)
rdc3p  sjp3 fbp 1G noisy=0
rdc3n  sjn3 fbn 1G noisy=0

* CMC stands where the settled CMFB holds it, VCMB plus the output common
* mode less its target (cmt), so the outputs sit at cmt as in the filter.
vcmt   cmt 0 dc 1.5
bcmc   cmc3 0 v = max(0, min({vdd}, v(vcmb3) + 0.5 * (v(outp3) + v(outn3)) - v(cmt)))

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
option itl1=400
op
let outp_v   = v(outp3)
let outn_v   = v(outn3)
let vid_v    = v(ampinp) - v(sjp3)
let vod_v    = v(outp3) - v(outn3)
let vcmb_v   = v(vcmb3)
echo "nominal $&outp_v $&outn_v $&vid_v $&vod_v $&vcmb_v"

* Chopper states
* The supply level is read from the operating point and kept as a shell
* variable, since .param values do not reach the control language and a
* vector stays in the plot that made it.
let supply = v(vdd)
set supply_v = $&supply

* gain at the pins and its unity crossing, CH1
ac dec 20 1 1g
let gain    = (v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3))
let gain_db = db(gain)
meas ac a0_db  find gain_db at = 1
meas ac gbw_hz when gain_db = 0 fall = 1
echo "a0_db_ch1 = $&a0_db"
echo "gbw_hz_ch1 = $&gbw_hz"

* the same in CH2
alter vch1 dc = 0
alter vch1b dc = $supply_v
alter vch2 dc = $supply_v
alter vch2b dc = 0
op
ac dec 20 1 1g
let gain    = (v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3))
let gain_db = db(gain)
meas ac a0_db  find gain_db at = 1
meas ac gbw_hz when gain_db = 0 fall = 1
echo "a0_db_ch2 = $&a0_db"
echo "gbw_hz_ch2 = $&gbw_hz"

* Output sweep with no differential output, so both outputs stand at one
* level and each output's own limits show in the differential gain. Each
* point prints its operating point, then the gain at 1 Hz, in CH2 (cm2)
* and then in CH1 (cm).
foreach level 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 2.0 2.05 2.1 2.15 2.2 2.25 2.3 2.35 2.4 2.45 2.5 2.55 2.6 2.65 2.7 2.75 2.8 2.85 2.9 2.95 3.0 3.05 3.1 3.15 3.2 3.25 3.3 3.35 3.4 3.45 3.5
  alter vcmt dc = $level
  alter vch1 dc = 0
  alter vch1b dc = $supply_v
  alter vch2 dc = $supply_v
  alter vch2b dc = 0
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "cm2_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "cm2_gain $level $&gain_mag"
  alter vch1 dc = $supply_v
  alter vch1b dc = 0
  alter vch2 dc = 0
  alter vch2b dc = $supply_v
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "cm_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "cm_gain $level $&gain_mag"
end
alter vcmt dc = 1.5

* Differential output sweep at the nominal common mode, out from zero on
* each side. vdm sets the differential output through the DC paths, which
* stops short of vdm once the op-amp runs out of gain, so each point prints
* the output it reached. The steps are finer beyond 1.9 V, where the gain
* falls. Each side stops at the first level where either state's gain is
* below 1, because the model's table ends there. CH2 (dm2), then CH1 (dm).
foreach level 0 0.4 0.8 1.2 1.6 1.9 2 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8
  alter vdm dc = $level
  alter vch1 dc = 0
  alter vch1b dc = $supply_v
  alter vch2 dc = $supply_v
  alter vch2b dc = 0
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "dm2_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "dm2_gain $level $&gain_mag"
  set gain_two = $&gain_mag
  alter vch1 dc = $supply_v
  alter vch1b dc = 0
  alter vch2 dc = 0
  alter vch2b dc = $supply_v
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "dm_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "dm_gain $level $&gain_mag"
  if ($gain_two < 1) | ($&gain_mag < 1)
    break
  end
end
foreach level -0.4 -0.8 -1.2 -1.6 -1.9 -2 -2.1 -2.2 -2.3 -2.4 -2.5 -2.6 -2.7 -2.8 -2.9 -3 -3.1 -3.2 -3.3 -3.4 -3.5 -3.6 -3.7 -3.8
  alter vdm dc = $level
  alter vch1 dc = 0
  alter vch1b dc = $supply_v
  alter vch2 dc = $supply_v
  alter vch2b dc = 0
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "dm2_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "dm2_gain $level $&gain_mag"
  set gain_two = $&gain_mag
  alter vch1 dc = $supply_v
  alter vch1b dc = 0
  alter vch2 dc = 0
  alter vch2b dc = $supply_v
  op
  let outp_v = v(outp3)
  let outn_v = v(outn3)
  echo "dm_op $level $&outp_v $&outn_v"
  ac lin 1 1 1
  let gain_mag = mag((v(outp3) - v(outn3)) / (v(ampinp) - v(sjp3)))
  echo "dm_gain $level $&gain_mag"
  if ($gain_two < 1) | ($&gain_mag < 1)
    break
  end
end
alter vdm dc = 0

* input-referred noise with the chopper held in CH1, 1 Hz to 10 MHz
* The totals are the current plot after noise, the spectra the one before.
op
noise v(outp3, outn3) vser dec 20 1 10meg
echo "input_total_ch1 = $&inoise_total"
setplot previous
wrdata noise_ch1.txt inoise_spectrum onoise_spectrum

* the same held in CH2
alter vch1 dc = 0
alter vch1b dc = $supply_v
alter vch2 dc = $supply_v
alter vch2b dc = 0
op
noise v(outp3, outn3) vser dec 20 1 10meg
echo "input_total_ch2 = $&inoise_total"
setplot previous
wrdata noise_ch2.txt inoise_spectrum onoise_spectrum
echo "model_opamp done"
.endc
.end
