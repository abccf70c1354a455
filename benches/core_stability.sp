core_stability  loop gain of int3 with its 5 pF load
* ----------------------------------------------------------------------------
* core_stability.sp  loop gain of int3, both phases and chopper states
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
* The chopper and the clock phases are static levels, picked by two select
* sources that the analyses below step. chop_sel = 1 gives CH1, 0 gives CH2;
* phase_sel = 1 gives P2, 0 gives P1.
vdd    vdd       0 {vdd}
vss    vss       0 0
vchop  chop_sel  0 1
vphase phase_sel 0 1
bch1   ch1       0 v = v(vdd) * v(chop_sel)
bch1b  ch1b      0 v = v(vdd) * (1 - v(chop_sel))
bch2   ch2       0 v = v(vdd) * (1 - v(chop_sel))
bch2b  ch2b      0 v = v(vdd) * v(chop_sel)
bp2    p2        0 v = v(vdd) * v(phase_sel)
bp2b   p2b       0 v = v(vdd) * (1 - v(phase_sel))
bp1    p1        0 v = v(vdd) * (1 - v(phase_sel))
bp1b   p1b       0 v = v(vdd) * v(phase_sel)
vrst   rst       0 0
vrstb  rstb      0 {vdd}
vpdh   pdh       0 0
vpdhb  pdhb      0 {vdd}
vhold  hold      0 0

* ----------------------------------------------------------------------------
* int3  integrating on P2, holding on P1
* ----------------------------------------------------------------------------
vcm3   vcmx3 0 1.5
rcm3   vcmx3 vcm3 1k
ibp3   ibp3  0 10u

xamp3  sjn3 sjp3 oap3 oan3 cmc3 vcmb3 ch1 ch1b ch2 ch2b ibp3 pdh pdhb hold vdd vss opamp
xbody3 sjp3 sjn3 top3p top3n outp3 outn3 cmc3 vcmb3 vcm3 p1 p2 p1 p1b p2 p2b
+ rst rstb pdh pdhb vdd vss integrator_body cw={ci3_w} cl={ci3_l}

* input branches, sampled on P1, other integrators' outputs at VCM
xb3_23  vcm3  vcm3  top3p top3n vcm3 p1 p1b p2 p2b vdd vss branch cw={c_23_w}  cl={c_23_l}
xb3_33  outn3 outp3 top3p top3n vcm3 p1 p1b p2 p2b vdd vss branch cw={c_33_w}  cl={c_33_l}

* branch into int2, sampling the outputs on P2, top plates at VCM
xb3_32  outn3 outp3 vcm3  vcm3  vcm3 p2 p2b p1 p1b vdd vss branch cw={c_32_w}  cl={c_32_l}

* output wires in the ladder and pin load
xwo3p  outp3 vss cparasitic c=8f
xwo3n  outn3 vss cparasitic c=8f
cld3p  outp3 0 {cload}
cld3n  outn3 0 {cload}

* ----------------------------------------------------------------------------
* Bench-only DC paths and loop probes
* ----------------------------------------------------------------------------
* The summing-junction paths are 1 GOhm, a 30 Hz corner with the
* integrating cap. A switched-capacitor CMFB settles where
* CMC = VCMB + (output CM - VCM), not at VCMB, so a controlled source holds
* CMC at that point through 10 MOhm. Against 100 MOhm it lowers pm_cm by
* about 0.5 deg and leaves pm_dm within 0.01 deg.
rdc3p  sjp3 outp3 1G
rdc3n  sjn3 outn3 1G
bcmc3  cmct3 0 v = v(vcmb3) + 0.5 * (v(outp3) + v(outn3)) - v(vcm3)
rdc3m  cmc3 cmct3 10Meg

* two-injection probe between the op-amp and its outputs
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
* The CMFB's switched-capacitor nodes float in either phase. 1 TOhm from
* every node to ground gives them a DC path.
option rshunt=1e12

set pm_dm_worst = 360
set pm_cm_worst = 360
set ugf_worst = 1e6
set loop_worst = 1e6

* Each chopper state and clock phase gets its own operating point. int3
* integrates on P2 and holds on P1.
foreach chop 1 2
  foreach clock 2 1
    if $chop eq 1
      alter vchop dc = 1
    else
      alter vchop dc = 0
    end
    if $clock eq 2
      alter vphase dc = 1
    else
      alter vphase dc = 0
    end

    * operating point
    * A failed operating point falls back to a transient one that has not
    * settled and leaves CMC some 10 mV off its target, against 0.1 to 0.3 mV
    * when it converges. The check is therefore held at 1 mV.
    op
    set phase = int
    if $clock eq 1
      set phase = hold
    end
    set case = int3_ch{$chop}_{$phase}

    let outp_v  = v(outp3)
    let outn_v  = v(outn3)
    let ocm_v   = 0.5 * (outp_v + outn_v)
    let cmc_err = v(cmc3) - (v(vcmb3) + ocm_v - v(vcm3))
    let ocm_{$case}_v     = ocm_v
    let cmc_err_{$case}_v = cmc_err
    print ocm_{$case}_v cmc_err_{$case}_v
    if (outp_v lt 0.5) or (outp_v gt 2.5) or (outn_v lt 0.5) or (outn_v gt 2.5)
      echo "Error: an int3 output lies outside 0.5 to 2.5 V in $case"
    end
    if abs(cmc_err) gt 1e-3
      echo "Error: int3 CMC is more than 1 mV from its equilibrium in $case"
    end

    * differential, voltage then current injection
    alter @vinj3p[acmag] = 1
    alter @vinj3n[acmag] = 1
    alter @vinj3n[acphase] = 180
    ac dec 20 10k 1g
    set dm_v = $curplot
    alter @vinj3p[acmag] = 0
    alter @vinj3n[acmag] = 0
    alter @iinj3p[acmag] = 1
    alter @iinj3n[acmag] = 1
    alter @iinj3n[acphase] = 180
    ac dec 20 10k 1g
    set dm_i = $curplot

    * common mode, voltage then current injection
    alter @iinj3p[acmag] = 0
    alter @iinj3n[acmag] = 0
    alter @vinj3p[acmag] = 1
    alter @vinj3n[acmag] = 1
    alter @vinj3n[acphase] = 0
    ac dec 20 10k 1g
    set cm_v = $curplot
    alter @vinj3p[acmag] = 0
    alter @vinj3n[acmag] = 0
    alter @iinj3p[acmag] = 1
    alter @iinj3n[acmag] = 1
    alter @iinj3n[acphase] = 0
    ac dec 20 10k 1g
    alter @iinj3p[acmag] = 0
    alter @iinj3n[acmag] = 0
    alter @iinj3n[acphase] = 0

    * loop gains, Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
    let tvd  = -({$dm_v}.v(oap3) - {$dm_v}.v(oan3)) / ({$dm_v}.v(outp3) - {$dm_v}.v(outn3))
    let iad  = {$dm_i}.i(vinj3p) - {$dm_i}.i(vinj3n)
    let tid  = iad / (2 - iad)
    let tdm  = (tvd * tid - 1) / (tvd + tid + 2)
    let tvc  = -({$cm_v}.v(oap3) + {$cm_v}.v(oan3)) / ({$cm_v}.v(outp3) + {$cm_v}.v(outn3))
    let iac  = i(vinj3p) + i(vinj3n)
    let tic  = iac / (2 - iac)
    let tcm  = (tvc * tic - 1) / (tvc + tic + 2)
    let gain = ({$dm_v}.v(oap3) - {$dm_v}.v(oan3)) / ({$dm_v}.v(sjn3) - {$dm_v}.v(sjp3))

    let tdm_db  = db(tdm)
    let tdm_deg = 180 + cph(tdm) * 180 / pi
    let tcm_db  = db(tcm)
    let tcm_deg = 180 + cph(tcm) * 180 / pi
    let gain_db = db(gain)

    * Both loops keep more than 30 dB at 10 kHz, where the sweeps start, so
    * each crossing is the first falling one.
    meas ac f_loop_dm_{$case} when tdm_db = 0 fall = 1
    meas ac f_loop_cm_{$case} when tcm_db = 0 fall = 1
    meas ac pm_dm_raw         find tdm_deg at = f_loop_dm_{$case}
    meas ac pm_cm_raw         find tcm_deg at = f_loop_cm_{$case}
    meas ac gain_100k_db      find gain_db at = 1e5

    * The unwrapped phase can sit a whole turn off, so each margin is
    * folded into -180 to 180 deg.
    let pm_dm_{$case}_deg = pm_dm_raw - 360 * floor((pm_dm_raw + 180) / 360)
    let pm_cm_{$case}_deg = pm_cm_raw - 360 * floor((pm_cm_raw + 180) / 360)

    * The op-amp's gain in place need not fall through 0 dB, because with a
    * long nulling resistor its output impedance against the load leaves a
    * shelf near 0 dB. Its unity-gain frequency is therefore extrapolated
    * from 100 kHz, on the single-pole slope.
    let ugf_dm_{$case}_mhz  = 0.1 * 10^(gain_100k_db / 20)
    let loop_dm_{$case}_mhz = f_loop_dm_{$case} / 1e6
    print pm_dm_{$case}_deg pm_cm_{$case}_deg ugf_dm_{$case}_mhz loop_dm_{$case}_mhz

    * worst case so far
    let pm_dm_case = pm_dm_{$case}_deg
    let pm_cm_case = pm_cm_{$case}_deg
    let ugf_case   = ugf_dm_{$case}_mhz
    let loop_case  = loop_dm_{$case}_mhz
    if pm_dm_case lt $pm_dm_worst
      set pm_dm_worst = $&pm_dm_case
    end
    if pm_cm_case lt $pm_cm_worst
      set pm_cm_worst = $&pm_cm_case
    end
    if ugf_case lt $ugf_worst
      set ugf_worst = $&ugf_case
    end
    if loop_case lt $loop_worst
      set loop_worst = $&loop_case
    end
  end
end

* worst case
* ugf_dm_mhz is the op-amp's lowest unity-gain frequency with its load in
* place, and loop_dm_mhz the lowest differential loop crossover.
let pm_dm_deg   = $pm_dm_worst
let pm_cm_deg   = $pm_cm_worst
let ugf_dm_mhz  = $ugf_worst
let loop_dm_mhz = $loop_worst
print pm_dm_deg pm_cm_deg
print ugf_dm_mhz loop_dm_mhz
.endc
.end
