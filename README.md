# baritone-filter

baritone-filter is a hard macro for the receive path of the POTS line codec on a VoIP access-gateway chip. It is a fully differential, chopper-stabilized switched-capacitor lowpass on IHP SG13G2 (sg13_hv MOS, cap_cmim): a third-order Chebyshev LDI ladder with 0.1 dB ripple and a 3400 Hz passband edge, clocked at 256 kHz. The first stage of each op-amp is chopped at 128 kHz. The analog core runs from VDD (3.0 to 3.6 V), and a small control block runs from VDDD (1.08 to 1.32 V).

## 1. Block diagram

The signal flows from left to right.

```
            +----------------------- ladder (3 bottom-plate integrators) -----------------+
 INP/INN -->| branch -> [int1] <-> [int2] <-> [int3] -> OUTP/OUTN (5 pF each to ground)   |
            |           opamp+cmfb  opamp+cmfb  opamp+cmfb                                |
            +----------------^-------------------------^-----------------------^----------+
                             | phases, chopper         | 10 uA each            | VCM
 CLK, PD -->[ctrl, VDDD]--->[clkgen: level shift, non-overlap, drivers]   [bias <- IBIAS]
            READY <--+
```

## 2. Results

The table below gives each row of the specification's locked limits and the project's own rows as `signoff run signoff/baritone.toml` measured them in a fresh-clone CI run (`.ci/run` at commit 3ce330a, 2026-12-23, HOME empty), except the supply rows: in that run the supply decks could not open the compiled ctrl (doc/failures/cosim_path_case.rst), so their figures come from the supply runs of a second fresh-clone CI run after the fix (`.ci/run` at commit cbe3a7a, HOME empty), which read the same values at tt as `signoff sim` had. Every figure comes from the schematic (xschem leaves and hand-written SPICE levels, with estimated wire loads), and none from an extracted layout or the model. The mismatch rows take the worst of 8 fixed-seed samples at tt. "not measured" means that ngspice stopped with "timestep too small" before the run could print the figure. That failure is open, and signoff/pending lists it.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gain_2k (gain at 2 kHz against nominal) | within ±0.3 dB | -0.0073 dB | -0.0083 dB | -0.0063 dB | met |
| stopband (8 kHz below 2 kHz) | at least 15 dB | 16.72 dB | 16.73 dB | 16.71 dB | met |
| thd_1k (1 kHz, 1.0 Vrms out) | at most 1 % | 0.025 % | | | met, tt only by the limits |
| offset (worst of 8 samples) | at most 3 mV | samples 1 to 7: 0.80 to 2.67 mV | | | not measured, sample 8 stopped |
| psrr_vdd (worst of 8 samples) | at least 46 dB | samples 1 to 7: 54.0 to 69.8 dB | | | not measured, sample 8 stopped |
| psrr_gnd (worst of 8 samples) | at least 46 dB | samples 1 to 7: 74.8 to 91.6 dB | | | not measured, sample 8 stopped |
| wakeup (PD release to CM within 10 mV) | at most 50 us | 7.8 us | 19.5 us | 15.6 us | met |
| idd_active | at most 1.0 mA | 0.441 mA | | | met, tt only by the limits |
| idd_pd (85 C, after an active stretch) | at most 1 uA | 0.087 uA | not measured | 0.475 uA | open at ss_cold |
| stability_dm (worst integrator) | at least 60 deg | 67.8 deg | 76.8 deg | 60.7 deg | met |
| stability_cm (worst integrator) | at least 45 deg | 67.5 deg | 61.7 deg | 74.4 deg | met |
| logic_bench | 0 failures | 0 | | | met |
| clk_gap (project) | at least 10 ns | 59.5 ns | 64.5 ns | 54.1 ns | met |
| clk_lead (project) | at least 3 ns | 8.8 ns | 8.7 ns | 8.2 ns | met |
| clk_gap_lead (project) | at most 150 ns | 68.3 ns | 73.2 ns | 62.2 ns | met |
| chop_in_gap (project) | at least 0 ns | 4.4 ns | 5.0 ns | 3.8 ns | met |
| chop_missed (project) | 0 | 0 | 0 | 0 | met |
| pd_entry_states (project, CH1 step between the two PD entries) | at least 1.5 V | 3.3 V | not measured | 3.6 V | open at ss_cold |

The supply bench adds two decks: the macro with the co-simulated ctrl, and ctrl mapped to kit cells on its own, from the same CLK and PD (doc/failures/supply_timestep.rst gives why). Of the PD current at ff_hot, 0.423 uA is the mapped ctrl's leakage and 0.051 uA the macro's; the current out of VCM in PD is 0.0003 uA at tt and 85 C. At ss_cold the mapped ctrl stops ngspice at a CLK edge, so that corner has no supply figure. The rows of the model (dynamic_range, model_gain, chopper_noise) and of the logic flow (slack_setup, slack_hold, route_drc) have no bench yet. The clock rows also held at the four crossing corners of signoff/crossings.toml in the same CI run (smallest gap 43.2 ns at sf_cold_hv, SIGNOFF PASS).

## 3. Pins

The macro has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | VDD | Differential input at 1.5 V common mode, 1.0 Vrms differential full scale |
| OUTP, OUTN | output | VDD | Differential output at VCM, each loaded by 5 pF to ground |
| VCM | input | VDD | 1.5 V reference for the output and op-amp input common mode |
| IBIAS | input | VDD | 10 uA reference current sunk into the macro |
| CLK | input | VDDD | 256 kHz filter clock, 50% duty cycle |
| PD | input | VDDD | Power-down, active high, asynchronous. PD must be high while the supplies ramp |
| READY | output | VDDD | High 16 CLK rising edges after PD falls |
| VDD, VDDD, VSS | supply | | Analog supply, logic supply and common ground |

## 4. Sign-off

The project needs the `signoff` command, which judges every figure against the specification's locked limits (signoff/baritone.limits.toml) and lists what is still open from signoff/pending. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands on the pending list. The CI run of section 2 ended in SIGNOFF FAIL (the bias fault could catch nothing while idd_pd has no figure at ss_cold), so the macro is not signed off.

The main job runs the response bench at the typical corner:

    make response

The tests (script tests, then `signoff run` on every configuration in signoff/) run with:

    make test

`.ci/run` installs the pinned Python packages and calls `make test`.

## 5. Devices and simulation cost

The whole filter holds 296 sg13_hv MOS (ladder 180, clkgen 105, bias 11) and, in the co-simulated view of ctrl, five sg13g2_buf_2 cells with 20 sg13_lv MOS, against a budget of 360 devices. The count comes from `python3 scripts/device_count.py baritone build/xschem/*.spice spice/*.spice` on the built netlists. The mapped view of ctrl that the supply bench uses holds 44 kit cells, the five output buffers among them.

In the CI run of section 2, signoff ran eight simulations side by side on the eight cores. The response run at tt (257 clock periods, 201,498 timepoints) took 29 minutes on one thread, 6.8 s a clock period against the 3 s budget, with 784 timepoints a period. The budget is not met, and doc/failures/transient_cost.rst gives the cause found so far. The other whole-filter runs took 28 to 30 minutes (response at ss_cold and ff_hot, each mismatch sample) and 5 to 6 minutes (wakeup); the supply bench took 171 s for its macro deck (55 periods, 3.1 s a period, PD periods included) and 146 s for its ctrl deck at tt, in the second CI run named above. The spec check of the CI run took 66 minutes of wall time, while one supply run hung until its 30-minute time-out, and the whole CI run 74 minutes (439 CPU minutes), within the 120-minute limit but over the 30-minute aim.

## 6. Repository

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics (tgate, opamp, cmfb, lshift, nonoverlap, bias) and symbols |
| spice/ | Hand-written levels (branch, integrator, ladder, clkgen, baritone, the ctrl cosimulation view) and the generated capacitor sizes |
| rtl/ | baritone_ctrl, its self-checking testbench and its make rules |
| benches/ | ngspice decks and the shared bench fixture |
| scripts/ | Ladder design, measurement and device-count scripts |
| tests/ | Script tests, and the planted faults in tests/faults/ |
| signoff/ | Configurations, the copy of the locked limits, the project's clock rows (signoff/rows/clock.toml), and the pending list |
| doc/ | Design review table, design-failure notes and the nominal ladder response |
