# baritone-filter datasheet

baritone-filter is a hard macro for the receive path of the POTS line codec on a VoIP access-gateway chip. It is a fully differential switched-capacitor lowpass on IHP SG13G2 (sg13_hv MOS, cap_cmim): a third-order Chebyshev LDI ladder with 0.1 dB ripple and a 3400 Hz passband edge, clocked at 256 kHz. The first stage of each of its three op-amps is chopped at 128 kHz, half the clock, which moves the op-amp's 1/f noise and offset out of the voice band. The analog core runs from VDD (3.0 to 3.6 V), and a small control block, which divides the clock, sequences power-down and reports READY, runs from VDDD (1.08 to 1.32 V).

Every figure in this datasheet names the run that made it and its source: the transistors (the schematic of every block, with the drawn op-amp and CMFB simulated from their extracted layout), the behavioural model, or an estimate. Section 11 lists the runs. In the run of section 11 every configuration ended in SIGNOFF PASS. The stretch goal on chopper noise is not met, and section 10 lists it with the other open cases.

## 1. Block diagram

The signal flows from left to right.

```
            +---------------------- ladder (3 bottom-plate integrators) ------------------+
 INP/INN -->| branch -> [int1] <-> [int2] <-> [int3] -> OUTP/OUTN (5 pF each to ground)   |
            |           opamp+cmfb  opamp+cmfb  opamp+cmfb                                |
            +----------------^-------------------------^-----------------------^----------+
                             | phases, chopper         | 10 uA each            | VCM
 CLK, PD -->[ctrl, VDDD]--->[clkgen: level shift, non-overlap, drivers]   [bias <- IBIAS]
            READY <--+
```

Each integrator holds a two-stage Miller op-amp with an input chopper ahead of the input pair and an output chopper between stage 1 and stage 2, and a switched-capacitor CMFB that acts on the stage-2 current sources. The branches are bottom-plate switched, and every summing-junction switch opens on an early phase.

## 2. Pins

The macro has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | VDD | Differential input at 1.5 V common mode, 1.0 Vrms differential full scale |
| OUTP, OUTN | output | VDD | Differential output at VCM, each loaded by 5 pF to ground |
| VCM | input | VDD | 1.5 V reference for the output and op-amp input common mode |
| IBIAS | input | VDD | 10 uA reference current sunk into the macro |
| CLK | input | VDDD | 256 kHz filter clock, 50% duty cycle |
| PD | input | VDDD | Power-down, active high, asynchronous |
| READY | output | VDDD | High from the 10th CLK rising edge after PD falls |
| VDD | supply | | Analog supply |
| VDDD | supply | | Logic supply |
| VSS | supply | | Common ground |

## 3. Operating conditions

The macro is specified over the conditions below. The three corners of section 4 take process, supply and temperature together: tt (3.3 V, 1.2 V, 27 C), ss_cold (slow MOS, worst-case resistors and capacitors, 3.0 V, 1.08 V, -40 C) and ff_hot (fast MOS, best-case passives, 3.6 V, 1.32 V, 85 C).

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 256 | | kHz |
| CLK and PD edges (bench) | | 2 | | ns |
| VCM | | 1.5 | | V |
| IBIAS, sunk into the pin | | 10 | | uA |
| Input common mode | | 1.5 | | V |
| Load on each output | | 5 | | pF |

## 4. Electrical characteristics

The table below holds every row of the specification at each corner where it runs, with the limit and the margin to it at the worst corner. Mismatch rows give the worst of 8 fixed-seed samples at tt.

| Parameter | Limit | tt | ss_cold | ff_hot | Margin | Source |
|---|---|---|---|---|---|---|
| Gain error at 2 kHz against the nominal ladder | within ±0.3 dB | 0.0015 dB | -0.0010 dB | 0.0038 dB | 0.296 dB | transistors |
| Attenuation at 8 kHz relative to 2 kHz | at least 15 dB | 16.71 dB | 16.72 dB | 16.70 dB | 1.70 dB | transistors |
| THD at 1 kHz, 1.0 Vrms differential output | at most 1 % | pending | | | | transistors, tt only (section 7) |
| Dynamic range at 1% THD, with the inputs beyond the rails (section 7) | at least 74 dB | 89.5 dB | 89.8 dB | 89.3 dB | 15.3 dB | model and noise estimate |
| Chopper-on input noise below chopper-off at 1 kHz (stretch) | at least 20 dB | 18.3 dB | 18.6 dB | 18.0 dB | -2.0 dB | estimate from .noise |
| Offset, differential output, worst sample | at most 3 mV | 0.21 mV | | | 2.79 mV | transistors, mismatch |
| PSRR from VDD at 20 kHz, worst sample | at least 46 dB | 65.3 dB | | | 19.3 dB | transistors, mismatch |
| PSRR from ground at 20 kHz, worst sample | at least 46 dB | 80.9 dB | | | 34.9 dB | transistors, mismatch |
| Wake-up, PD release to output CM within 10 mV | at most 50 us | 7.8 us | 19.5 us | 15.6 us | 30.5 us | transistors |
| Active current, VDD, VDDD and IBIAS | at most 1.0 mA | 0.442 mA | | | 0.558 mA | transistors, tt only |
| Power-down current at 85 C, clock running | at most 1 uA | 0.085 uA | 0.020 uA | 0.459 uA | 0.541 uA | transistors |
| Power-down current of the macro's own pins at 85 C, ctrl's left out (project row) | at most 1 uA | 0.0094 uA | 0.0016 uA | 0.059 uA | 0.941 uA | transistors |
| Differential loop phase margin, worst integrator, chopper state and phase | at least 60 deg | 71.6 deg | 82.4 deg | 62.8 deg | 2.8 deg | transistors |
| Common-mode loop phase margin, worst integrator, chopper state and phase | at least 45 deg | 72.2 deg | 72.7 deg | 73.7 deg | 27.2 deg | transistors |
| Model against transistors, gain at 2 kHz | at most 0.2 dB | 0.0049 dB | 0.0001 dB | 0.0101 dB | 0.190 dB | model and transistors |

The specification's stretch goals of 60 dB PSRR are met (65.3 dB from VDD and 80.9 dB from ground). All 8 mismatch samples ran through in the run of section 11. The worst offset is 0.214 mV and the worst PSRR from VDD 65.31 dB (both sample 3), and the worst PSRR from ground 80.94 dB (sample 6). Each mismatch figure comes from a fit of the ladder's decaying modes that was repeated with the poles moved by 0.5% each way, and moved by at most 0.043% (offset) and 0.0009 dB (PSRR). The phase margins are taken with CMC at the CMFB's own equilibrium, in both chopper states and in each integrator's integrating and hold phase. The gain error is taken against the z-domain response of the ideal ladder with the drawn capacitors, which is 0.09 dB below DC at 2 kHz. THD is the RSS of harmonics 2 to 10. The clock images and the chopper ripple land on the same grid but are reported apart (section 6).

## 5. Power-down and wake-up

PD clears every register of the control block at once. In PD the phases stop in a fixed state, the bias is off, OUTP, OUTN and every summing junction are tied to VCM, and the CMFB's control node is tied to the rail that turns the stage-2 current sources off, so no node floats and nothing toggles. After PD falls, the sequence counts CLK rising edges as follows.

| Edge | Event |
|---|---|
| 2 | The two-flop synchronizer releases the bias and the phases, with the integrators still in reset and the stage-2 driver gates held at the stage-1 common mode |
| 2 to 4 | The CMFB sense capacitors are precharged with the bias live |
| 4 | The hold ends and the integrators are released together, so each op-amp leaves the hold into its own feedback loop |
| 10 | READY rises (36.6 us at 256 kHz) |

The wake-up figures below come from the wakeup bench (active for 40 us, 20 us in PD, then 150 us).

| Quantity | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| Wake-up, PD release to output CM within 10 mV | 7.8 us | 19.5 us | 15.6 us | at most 50 us |
| READY after PD release | 36.6 us | 36.6 us | 36.6 us | at most 50 us |
| READY after the output CM has settled | 28.8 us | 17.0 us | 20.9 us | after wake-up |
| Output CM less VCM when the integrators are released | 2.1 mV | 28.8 mV | 13.6 mV | at most 75 mV |
| Lowest output after PD release | 1.18 V | 1.14 V | 1.22 V | at least 0.5 V |
| Highest output after PD release | 1.77 V | 1.76 V | 1.78 V | at most 2.5 V |

From the release of the bias until CLK edge 4, where the reset switches open, a hold line ties each stage-2 driver gate to the stage-1 common mode, so the drivers mirror the stage-1 loads while the sources, the VCMB replica and the CMFB settle, and the reset switches hold the outputs near VCM. The output common mode is back within 10 mV of VCM well ahead of READY at every corner.

## 6. Typical curves

The curves below are generated by scripts/datasheet_plots.py from the runs of section 11 and say so on each plot.

The frequency response of the nominal ladder, the model at each corner and the transistor points at 2 kHz and 8 kHz:

![Frequency response](response.png)

The spectrum of the differential output at 1 kHz and 1.0 Vrms (transistors, tt, the fullscale deck run for 2.134 ms outside CI, two tone periods from clock period 34 less the fitted decaying modes, 0.5 kHz bins). The harmonics lie 98 dB and more below the tone (THD 0.0013 %, H3 0.0012 %), the clock images at 256 kHz and 512 kHz reach 0.41 %, and the chopper ripple at 128 kHz reads 0.00002 % in this run, which has no mismatch, so no op-amp has an offset to chop:

![Full-scale spectrum](spectrum.png)

On a chip each op-amp's offset is chopped to the output as a component at 128 kHz, which this spectrum does not show. No figure of this datasheet gives that component, since the mismatch runs of section 4 fit a level of their own at each sampling point of the chopper period and report the mean over the period.

The wake-up at tt (transistors): PD falls at time zero, after 40 us active and 20 us in PD:

![Wake-up](wakeup.png)

The op-amp's input-referred noise with the chopper held, from .noise, and with the chopper running, from the folding estimate (tt):

![Noise estimate](noise.png)

## 7. Noise and dynamic range

Dynamic range is the full-scale output at 1% THD over the in-band output noise from 20 Hz to 4 kHz. Both are estimates. The full scale comes from the behavioural model at 1 kHz, with the op-amp's gain, bandwidth and output range taken from block runs at the same corner. The noise comes from .noise of the op-amp with the chopper held, folded around the odd harmonics of 128 kHz, each integrator's share carried through its noise gain to the output, the op-amp's wideband noise that each integrating phase samples (its white floor times pi beta GBW / fs), and the kT/C noise of every switched capacitor. ngspice has no periodic noise analysis, so no figure here is a simulation of the switched circuit's noise.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Op-amp input noise at 1 kHz, chopper held | 249 nV/rtHz | 218 nV/rtHz | 270 nV/rtHz |
| Op-amp input noise at 1 kHz, chopped | 30.2 nV/rtHz | 25.5 nV/rtHz | 34.0 nV/rtHz |
| Output noise, 20 Hz to 4 kHz | 79.6 uVrms | 69.6 uVrms | 89.6 uVrms |
| of which kT/C | 61.6 uVrms | 51.8 uVrms | 70.8 uVrms |
| of which the op-amps in band | 6.3 uVrms | 5.3 uVrms | 7.1 uVrms |
| of which the op-amps' sampled wideband noise | 50.1 uVrms | 46.2 uVrms | 54.3 uVrms |
| Full scale at 1% THD (model) | 2.38 Vrms | 2.16 Vrms | 2.60 Vrms |
| THD at 1.0 Vrms (model) | 0.0026 % | 0.0026 % | 0.0027 % |
| Dynamic range | 89.5 dB | 89.8 dB | 89.3 dB |

This full scale lies beyond the inputs' range. At tt it needs 1.703 V peak on either input about the 1.5 V common mode (transistors, make fullscale-check at commit 7b90835, table below), so each input pin swings from -0.20 V to 3.20 V, below VSS, at 2.4 times the 1.0 Vrms differential full scale of section 2; at ss_cold the 1.541 V peak takes each input from -0.04 V to 3.04 V, beyond both rails. At that 1.0 Vrms full scale, over the noise estimate of the table above (CI run at commit 7b90835), the dynamic range is 82.0, 83.1 and 81.0 dB at tt, ss_cold and ff_hot, which still meets the 74 dB limit.

The model's full scale was checked on transistors (make fullscale-check at commit 7b90835, schematic with the extracted op-amp and CMFB, 2.134 ms records read over two tone periods). The table below gives the transistor figures beside the model's at the model's 1% input.

| Quantity | tt | ss_cold |
|---|---|---|
| Input peak on either input | 1.703 V | 1.541 V |
| Output, model and transistors | 2.380 and 2.380 Vrms | 2.156 and 2.155 Vrms |
| THD, model and transistors | 0.996 and 1.006 % | 0.889 and 0.880 % |
| H3 on transistors | 0.544 % | 0.466 % |

At ss_cold the full scale is confirmed. At tt the transistors read 0.006 points above 1%, so the full scale lies a little below the model's 2.38 Vrms, and the dynamic range at tt is overstated by that difference, which was not measured. At 1.0 Vrms the transistors read 0.0013 % THD at tt on the same 2.134 ms record (section 6), which the sign-off record of one tone period cannot give (thd_1k is pending).

## 8. Behavioural model

The model (model/baritone_model.sv, real-number SystemVerilog in Icarus) steps the ladder's charge equations once per phase, with the op-amp's finite gain, its settling from the unity-gain frequency and the feedback factor of each integrator, a smooth output limit, the chopped offset and the CMFB's refresh, and it holds the control block for the power-down sequence. Its parameters come from block runs at each corner, which the model bench and the response bench both make.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Op-amp DC gain (A0) | 79.6 dB | 81.6 dB | 77.2 dB |
| Unity-gain frequency in place (GBW_HZ) | 9.00 MHz | 11.02 MHz | 8.10 MHz |
| Output range, half-gain points | 0.49 to 2.83 V | 0.46 to 2.57 V | 0.53 to 3.06 V |
| CMFB share of the CM error removed per refresh | 0.498 | 0.498 | 0.498 |

The model's gain at 2 kHz lies within 0.010 dB of the transistors' at every corner (section 4), and its attenuation at 8 kHz within 0.01 dB. The long sweeps of the model (frequency response from 100 Hz to 127 kHz and THD against level at each corner) are recorded, with the long transistor record, in doc/sweeps.rst.

## 9. Control logic and layout

The control block (rtl/baritone_ctrl.sv) goes through the kit's stock OpenROAD flow for ihp-sg13g2 with the slow and fast Liberty corners, and is timed after routing with its extracted parasitics and a 5% derate. The table below gives its figures.

| Quantity | Value |
|---|---|
| Worst setup slack, slow and fast | 19.81 ns |
| Worst hold slack, slow and fast | 0.102 ns |
| Violations left after detailed routing | 0 |
| Cells, area | 65, 1003 um2 |

Its self-checking testbench, the reset test (which fails on any unknown output) and the testbench of the power-down sequence around the model read 0 failures.

The op-amp and its CMFB are drawn by one KLayout script from the kit's PCells, with the two halves of the op-amp mirrored, matched MIM units with dummies and supply spines sized from the kit's current-density rules. The op-amp cell measures 187.1 x 214.0 um and the CMFB 88.8 x 111.0 um. Both cells are DRC-clean and LVS-matched, and the phase margin of the extracted op-amp with its CMFB in int3 with 5 pF, worst of both chopper states and both phases, reads 71.6, 82.4 and 62.8 deg at tt, ss_cold and ff_hot and 63.2 deg at fast silicon, 3.0 V and 85 C.

![Core layout](core_layout.png)

## 10. Application information

- VDDD must be up no later than VDD and stay up while VDD is. PD reaches the core from the control block on VDDD through level shifters, so with VDD up and VDDD down the core is not powered down, whatever PD is: it stays biased with its phases stopped. PD must be high while the supplies ramp, so that the control block starts from its cleared state. It may be released once VDD, VDDD, VCM, IBIAS and CLK are stable.
- IBIAS expects a 10 uA current sunk into the pin from a mirror on VDD. PD opens the IBIAS path, so the source must tolerate its output going open.
- VCM must hold 1.5 V at the macro and carries the reset and precharge currents at each PD release.
- CLK must run during PD release and wake-up, since the sequence counts its edges. The current in PD was measured with CLK running.
- READY can be taken as the point from which the output is valid.

The rows not met, and the cases left open, are listed below.

| Item | Figure | Status |
|---|---|---|
| Chopper noise reduction (stretch) | 18.0 to 18.6 dB | stretch goal of 20 dB not met. The stage-1 1/f noise still dominates at 128 kHz |
| Differential phase margin at ff_hot | 62.8 deg | met with 2.8 deg to spare, and 63.2 deg at fast silicon, 3.0 V and 85 C |
| THD at 1 kHz and 1.0 Vrms | pending | the one-period fit of the sign-off record fails its pole check (section 7) |
| CPU of the whole CI run | 263.6 CPU minutes of ngspice at commit 4f2a8ff, 331.6 at 137032d and 317.5 at 9361bd1, the last two on slower spells of the host | within the budget of 300 minutes in the fastest of the three runs only; 6.7 to 8.8 s a clock period at the response bench (README, section 8) |

## 11. Runs

The figures above come from the runs below.

| Run | Figures |
|---|---|
| Fresh-clone CI run at commit 7b90835 (`.ci/run`, 2026-12-25, HOME empty: `signoff run` on signoff/baritone.toml, signoff/core.toml and signoff/crossings.toml) | every figure of sections 4 to 9, the three mismatch rows included (all 8 samples ran through), and the plots of section 6 other than the spectrum (`make sweeps` and `make datasheet-plots` on that run) |
| `signoff sim signoff/extra/fullscale_check.toml fullscale_long --corner tt` at commit c09ae50 (the fullscale deck at 1.0 Vrms for 2.134 ms, outside CI) | the spectrum of section 6 and the THD of 0.0013 % at 1.0 Vrms |
| `make fullscale-check` at commit 7b90835 (doc/fullscale_check.rst) | the transistor figures at the model's full scale in section 7 |
