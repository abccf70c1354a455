# baritone-filter

baritone-filter is a hard macro for the receive path of the POTS line codec on a VoIP access-gateway chip. It is a fully differential, chopper-stabilized switched-capacitor lowpass on IHP SG13G2 (sg13_hv MOS, cap_cmim): a third-order Chebyshev LDI ladder with 0.1 dB ripple and a 3400 Hz passband edge, clocked at 256 kHz. The first stage of each op-amp is chopped at 128 kHz. The analog core runs from VDD (3.0 to 3.6 V), and a small control block runs from VDDD (1.08 to 1.32 V).

## 1. Block diagram

The signal flows from left to right.

```
            +----------------------- ladder (3 bottom-plate integrators) -----------------+
 INP/INN -->| branch -> [int1] <-> [int2] <-> [int3] -> OUTP/OUTN (5 pF each to ground)   |
            |           opamp+cmfb  opamp+cmfb  opamp+cmfb   (drawn, doc/core_layout.png) |
            +----------------^-------------------------^-----------------------^----------+
                             | phases, chopper         | 10 uA each            | VCM
 CLK, PD -->[ctrl, VDDD]--->[clkgen: level shift, non-overlap, drivers]   [bias <- IBIAS]
            READY <--+
```

## 2. Results

The table below gives each row of the specification's locked limits and the project's own rows as `signoff run signoff/baritone.toml` measured them in the fresh-clone CI run at commit 4f2a8ff (`.ci/run`, 2026-12-25, HOME empty), which ended in SIGNOFF OPEN, with thd_1k on the pending list and nothing else failed; the CI run at commit 7b90835, from which the datasheet's plots were drawn, gave the same figures. The transistor figures come from the schematic of every block with the drawn op-amp and CMFB simulated from their extracted layout (the project's own extraction, capacitance only, parallel fingers merged). The model rows come from the behavioural model with its parameters from block runs at the same corner, the noise is an estimate from .noise, and the flow rows come from the routed control block. All 8 mismatch samples ran through, and the three mismatch rows give the worst of them. The power-down rows are read at 85 C at each corner. The datasheet (doc/datasheet.md) gives the same figures with margins and curves.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| gain_2k (gain error at 2 kHz against nominal) | within ±0.3 dB | 0.0015 dB | -0.0010 dB | 0.0038 dB | transistors | met |
| stopband (8 kHz below 2 kHz) | at least 15 dB | 16.71 dB | 16.72 dB | 16.70 dB | transistors | met |
| thd_1k (1 kHz, 1.0 Vrms out) | at most 1 % | no figure | | | transistors | pending: the one-period fit fails its pole check (0.098 % with a spread of 0.0031 %) |
| dynamic_range (1% THD over in-band noise; the inputs go beyond the rails at that level, datasheet section 7) | at least 74 dB | 89.5 dB | 89.8 dB | 89.3 dB | model and estimate | met |
| chopper_noise (stretch, chopper off less on at 1 kHz) | at least 20 dB | 18.3 dB | 18.6 dB | 18.0 dB | estimate | stretch not met |
| offset (worst of 8 samples) | at most 3 mV | 0.21 mV | | | transistors, mismatch | met |
| psrr_vdd (worst of 8 samples, 20 kHz) | at least 46 dB | 65.3 dB | | | transistors, mismatch | met, stretch 60 dB met |
| psrr_gnd (worst of 8 samples, 20 kHz) | at least 46 dB | 80.9 dB | | | transistors, mismatch | met, stretch 60 dB met |
| wakeup (PD release to CM within 10 mV) | at most 50 us | 7.8 us | 19.5 us | 15.6 us | transistors | met |
| idd_active | at most 1.0 mA | 0.442 mA | | | transistors | met, tt only by the limits |
| idd_pd (85 C, after an active stretch) | at most 1 uA | 0.085 uA | 0.020 uA | 0.459 uA | transistors | met |
| stability_dm (worst integrator, state and phase) | at least 60 deg | 71.6 deg | 82.4 deg | 62.8 deg | transistors | met |
| stability_cm (worst integrator, state and phase) | at least 45 deg | 72.2 deg | 72.7 deg | 73.7 deg | transistors | met |
| model_gain (model against transistors at 2 kHz) | at most 0.2 dB | 0.0049 dB | 0.0001 dB | 0.0101 dB | model and transistors | met |
| logic_bench | 0 failures | 0 | | | RTL and model | met |
| slack_setup (slow and fast, 5% derate) | at least 0 ns | 19.81 ns | | | routed logic | met |
| slack_hold (slow and fast, 5% derate) | at least 0 ns | 0.102 ns | | | routed logic | met |
| route_drc | 0 violations | 0 | | | routed logic | met |
| clk_gap (project) | at least 10 ns | 59.5 ns | 64.5 ns | 54.1 ns | transistors | met |
| clk_lead (project) | at least 3 ns | 8.6 ns | 8.5 ns | 8.0 ns | transistors | met |
| clk_gap_lead (project) | at most 150 ns | 68.1 ns | 73.0 ns | 62.1 ns | transistors | met |
| chop_in_gap (project) | at least 0 ns | 2.9 ns | 3.0 ns | 2.7 ns | transistors | met |
| chop_missed (project) | 0 | 0 | 0 | 0 | transistors | met |
| pd_entry_states (project, CH1 step between the two PD entries, 85 C) | at least 1.5 V | 3.3 V | 3.0 V | 3.6 V | transistors | met |
| ipd_macro (project, PD current of the macro's own pins, 85 C) | at most 1 uA | 0.0094 uA | 0.0016 uA | 0.059 uA | transistors | met |
| ipd_bias (project, IBIAS current of the bias block in PD, 85 C) | at most 0.1 uA | 0.00002 uA | 0.000005 uA | 0.00007 uA | transistors | met |
| wake_out_low (project, lowest output after PD release) | at least 0.5 V | 1.18 V | 1.14 V | 1.22 V | transistors | met |
| wake_out_high (project) | at most 2.5 V | 1.77 V | 1.76 V | 1.78 V | transistors | met |
| wake_cm_at_reset (project, CM less VCM when rst falls) | at most 75 mV | 2.1 mV | 28.8 mV | 13.6 mV | transistors | met |
| ready_time (project) | at most 50 us | 36.6 us | 36.6 us | 36.6 us | transistors | met |
| ready_after_wake (project) | at least 3.9 us | 28.8 us | 17.0 us | 20.9 us | transistors | met |

The fullscale post fits the ladder's decaying modes over one period of the 1 kHz tone, and on transistors that fit cannot separate the modes from the harmonics: with the poles moved by 0.5% the THD moved by 0.0031%, three times its bound, so thd_1k has no figure and stands on the pending list (doc/failures/fullscale_one_period.rst). The dynamic range takes the model's full scale, 2.38, 2.16 and 2.60 Vrms at tt, ss_cold and ff_hot, over the estimated in-band noise of 79.6, 69.6 and 89.6 uVrms, which now includes the op-amps' sampled wideband noise (doc/failures/model_sampled_noise.rst). `make fullscale-check` at the same commit ran the fullscale deck on transistors for 2.134 ms at the model's 1% level: at ss_cold the transistors read 0.880% THD at 2.155 Vrms (model 0.889%), and at tt 1.006% at 2.380 Vrms (model 0.996%), 0.006 points above 1%, so the full scale is confirmed at ss_cold and lies a little below the model's at tt (doc/fullscale_check.rst). The same deck at 1.0 Vrms at tt (signoff sim of the check's bench at commit c09ae50, outside CI) read 0.0013% THD with a pole spread of 0.000001%, the figure that thd_1k would carry from a two-period record.

Both stability benches hold CMC at the CMFB's own equilibrium, VCMB + (output CM - VCM), and void a run unless CMC lies within 1 mV of it. Every loop is measured in both chopper states and in its integrating and its hold phase, and the worst case is the figure (doc/failures/stability_cmfb_equilibrium.rst). The differential margin leaves 2.8 deg above the 60 deg limit at ff_hot, and the row core_pm_dm of the core configuration (int3 alone, extracted core) reads 71.6, 82.4, 62.8 and 63.2 deg at tt, ss_cold, ff_hot and the fast silicon, 3.0 V, 85 C crossing, 2.8 deg or more above its limit at each. The common-mode margin leaves 27.2 deg.

The supply bench runs three decks and adds them: the macro with the co-simulated ctrl, and ctrl mapped to kit cells on its own, once active and once held in PD (doc/failures/supply_timestep.rst gives why). Since PD sets or clears every register of ctrl, its PD current is taken from a deck that holds PD from time zero, which runs through at every corner and agrees within 1% with the earlier deck where both ran. Each pin current counts by its magnitude. The bias fault (tests/faults/bias_pd_switch.patch, the IBIAS switch's gate on PDHB) is caught by ipd_bias on the bias block alone, which read 10.01 to 10.04 uA with the fault over the three corners in the fault run of the CI run of this section. The second circuit fault (tests/faults/ladder_unit_small.patch, the ladder's unit capacitor written two decades small) is caught by dynamic_range, which read 71.2 to 72.2 dB with the fault, and the logic fault (tests/faults/ctrl_chop_clear.patch) by the logic bench, which counted 877 failures, both in the same run.

## 3. Pins

The macro has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | VDD | Differential input at 1.5 V common mode, 1.0 Vrms differential full scale |
| OUTP, OUTN | output | VDD | Differential output at VCM, each loaded by 5 pF to ground |
| VCM | input | VDD | 1.5 V reference for the output and op-amp input common mode |
| IBIAS | input | VDD | 10 uA reference current sunk into the macro |
| CLK | input | VDDD | 256 kHz filter clock, 50% duty cycle |
| PD | input | VDDD | Power-down, active high, asynchronous. PD must be high while the supplies ramp, with VDDD up no later than VDD (datasheet, section 10) |
| READY | output | VDDD | High from the 10th CLK rising edge after PD falls (36.6 us at 256 kHz) |
| VDD, VDDD, VSS | supply | | Analog supply, logic supply and common ground |

## 4. Drawn core

The op-amp and its CMFB are drawn by one KLayout script (layout/core.py) from the kit's PCells. The op-amp's rows are, from the bottom: the resistors (R1 and R2 as nine rhigh segments each, R3 and R4 of one length set at the top of the script); the hold and power-down switches, the stage-1 loads in common-centroid order and the stage-2 NMOS interleaved in two-finger units; the output and input chopper switches; the input pair as a common-centroid quad with a dummy at each end; and the stage-2 PMOS interleaved, with the bias devices. Every net that leaves its channel runs on a Metal4 spine. The spines of one half mirror those of the other, with ground spines between the gate, stage-1 and stage-2 gate spines, and the clock spines stand left of every signal spine, so each clock track crosses both halves alike. In each channel a group of P tracks is followed by its N twins, with ground tracks between groups. The Miller capacitors are four MIM units each and the CMFB capacitors two units each, in common-centroid columns with a dummy on VSS at each end, and the two 4 x 4 um bypass capacitors of the CM sense resistors (C3 and C4) sit in a column of their own between dummies. The VDD spines and the VSS port spine are 0.8 um of Metal4 with two Via3 cuts a pad, a tenth of the limit in section 2.15 of the SG13G2 process specification. The op-amp cell measures 187.1 x 214.0 um and the CMFB 88.8 x 111.0 um.

The build extracts both cells with Magic (capacitance only), merges parallel fingers and drops shorted dummies (scripts/extract_core.py), so the whole filter keeps 310 MOS. doc/core_coupling.rst lists the extracted coupling of the two halves side by side, generated by scripts/coupling_table.py; mirrored couplings of the two halves differ by at most 0.53 fF (D1A and D1B to CMS, in the wiring of the bypass capacitors), and the two chopper states give the same differential phase margin within 0.005 deg at every corner of the core configuration (core_stability in the CI run of section 2, extracted layout; doc/failures/chopper_state_margin.rst). signoff/core.toml holds DRC, LVS and the extracted netlist, with one row on the core alone at four corners, and every whole-filter bench of signoff/baritone.toml simulates the extracted core. The layout is shown in doc/core_layout.png (generated by layout/render.py).

## 5. Model and control logic

The behavioural model (model/baritone_model.sv) is real-number SystemVerilog that runs in Icarus. It steps the ladder's charge equations once per phase, with the op-amp's finite gain, its settling from the unity-gain frequency and each integrator's feedback factor, its gain against differential output level, the chopped offset and the CMFB's refresh, and it holds baritone_ctrl for the power-down sequence. The model bench (scripts/model_bench.py) takes the model's parameters from block runs at each corner: the extracted op-amp with its CMFB in int3 with its real load (AC for the gain and unity-gain frequency, a sweep of both outputs at one level for each output's half-gain points, a sweep of the differential output for the gain table, .noise with the chopper held), each in both chopper states with the worse state taken, and with CMC held at the CMFB's own equilibrium as in the stability benches and every ladder capacitor at the corner. The model's output follows the measured gain table (output_gain.csv in the run folder) out to the first level where the op-amp's gain falls below 1, where one output stands at a supply rail, and stops there with no gain. The bench estimates the in-band noise from .noise with chopper folding, the op-amp's wideband noise that each integrating phase samples (its white floor times pi beta GBW / fs, printed per integrator as noise_factor_int1 to int3) and the kT/C of every switched capacitor, finds the full scale at 1% THD on the model, and prints dr_db, chop_gain_db, fullscale_vrms, fullscale_in_peak_v (the peak on either input) and the model's THD at 1.0 Vrms (thd_1vrms_pct). The response bench runs the same block runs and the model with the transistor record's tones and prints model_err_db. `make sweeps` records the model's frequency response and THD against level at the three corners, with the longest transistor record of the same run, in doc/sweeps.rst, and `make datasheet-plots` draws the datasheet's curves.

baritone_ctrl goes through the kit's stock OpenROAD flow for ihp-sg13g2 by flow/flow.py (CORNERS slow and fast, the kit's own Liberty), and OpenSTA then times the routed netlist with the flow's extracted parasitics at each corner alone with a 5% derate. baritone_ctrl drives the filter clock, the chopper, rst, pda and a hold line. The hold line is high in PD and from PD release until CLK edge 4, where it falls together with rst. Through its own level shifter it ties each op-amp's stage-2 driver gates to the stage-1 common mode (switches M26 and M27), so the drivers mirror the stage-1 loads while the bias and the common-mode loops start. The logic bench runs three Icarus testbenches: the self-checking testbench of baritone_ctrl, the reset test, which fails on any unknown output from the first PD assertion through PD pulses at both CLK levels, both chopper states and down to 1 ns, and the power-down testbench around the model, which checks chop static, READY low and the outputs at VCM in PD, and READY only after the model's outputs have settled.

## 6. Sign-off

The project needs the `signoff` command, which judges every figure against the specification's locked limits (signoff/baritone.limits.toml) and lists what is still open from signoff/pending. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands on the pending list. In the CI run of section 2, signoff/baritone.toml ended in SIGNOFF OPEN and signoff/core.toml and signoff/crossings.toml in SIGNOFF PASS, with all four faults caught. signoff/pending holds one row, thd_1k, whose one-period fit fails its pole check (doc/failures/fullscale_one_period.rst). The stretch row chopper_noise (18.0 to 18.6 dB against 20 dB) is printed unmet and gates nothing.

The main job runs the response bench at the typical corner:

    make response

The tests (script tests, then `signoff run` on every configuration in signoff/) run with:

    make test

`.ci/run` installs the pinned Python packages and calls `make test`. Outside CI, `make crossing-runs` runs the short benches at the crossings of the ranges and writes doc/crossing_runs.rst, `make sweeps RUN_DIR=... RUN_NAME=...` runs the model's long sweeps with the parameters of a whole sign-off run and writes doc/sweeps.rst, and `make datasheet-plots` with the same variables draws the datasheet's curves (doc/*.png other than the layout). `make fullscale-check` runs the model bench at tt and ss_cold, then the fullscale deck on transistors at each corner's 1% input level (`signoff sim --at amplitude=...`, about an hour of CPU a corner, two runs at once unless FULLSCALE_JOBS says otherwise), and writes both THD figures beside the model's in doc/fullscale_check.rst. The record keeps failures, and the target fails after writing it when a run failed or a transistor THD lies above 1%. The transistor run is the fullscale deck with its record extended to 2.134 ms, two periods of the tone after its lead-in, because over the one period of the sign-off record the fit cannot tell the ladder's decaying modes from the harmonics of so large an output, and a run whose post script fails its fit check counts as failed. The first run, at commit 24819c8 and on the one-period record, printed 8.5% and 7.3% THD at the model's 2.31 Vrms (tt) and 2.09 Vrms (ss_cold) while its post script failed that check (spread 0.095% and 0.083% against 0.001%), so those figures measure nothing (failure note "Model output stopped short of the rails").

## 7. Crossing runs

`make crossing-runs` runs the wakeup, supply, bias_pd, stability and clkgen benches at six crossings of the ranges that the locked corners do not take: slow silicon at 3.0 V and -40 C with typical passives, fast silicon at 3.0 V and 85 C, sf and fs at 3.0 V and -40 C, fast MOS with worst-case passives and slow MOS with best-case passives at 3.3 V and 27 C. doc/crossing_runs.rst holds its table from the run at commit 0e0a860, on the circuit of section 2 (extracted core), and the run ended in SIGNOFF PASS: every row held at all six crossings, with stability_dm at least 63.20 deg (fast silicon, 3.0 V, 85 C), stability_cm at least 69.29 deg, wake_out_low at least 1.14 V and idd_pd at most 0.43 uA. The level shifters' crossings at VDD 3.6 V with VDDD 1.08 V run in CI through signoff/crossings.toml, on the whole filter with the clkgen bench.

## 8. Devices and simulation cost

The whole filter holds 310 sg13_hv MOS (ladder 186, clkgen 113, bias 11), the drawn core included after its fingers are merged, and in the co-simulated view of ctrl six sg13g2_buf_2 cells with 24 sg13_lv MOS, against a budget of 360 devices (`python3 scripts/device_count.py baritone build/xschem/*.spice spice/*.spice`). The mapped view of ctrl that the supply bench uses holds 45 kit cells.

The records follow section 6 of the plan as cut under the fit check: response 140 clock periods at each corner (window from period 12), fullscale 290 (window from period 34), mismatch 140 a sample (VDD window from period 12, ground window from period 76), wakeup 56 and the supply macro deck 55. Every deck of the whole filter solves with KLU (doc/failures/cost_per_period.rst). The CPU figures below come from the fresh-clone CI run at commit 4f2a8ff (`.ci/run`, 2026-12-25, HOME empty), which had the machine to itself and ran eight simulations side by side on eight cores, one thread each. Each time is the span of the run's folder, from the deck's writing to its last output, which for a single-thread run is its CPU time; the ngspice figure inside each span is within 2% of it, except the response bench, whose span also holds the block runs of the model.

| Bench | Runs | Time a run | Per clock period | CPU, all runs | CPU, all runs, at 9361bd1 | Time-out a run |
|---|---|---|---|---|---|---|
| response | tt, ss_cold, ff_hot | 1101 to 1121 s | 6.7 to 7.1 s | 55.4 min | 69.0 min | 70 min |
| fullscale | tt | 2025 s | 7.0 s | 33.7 min | 40.7 min | 110 min |
| mismatch | each of 8 samples | 881 to 942 s | 6.3 to 6.7 s | 121.8 min | 146.5 min | 70 min |
| wakeup | tt, ss_cold, ff_hot | 294 to 312 s | 5.2 to 5.6 s | 15.3 min | 16.9 min | 40 min |
| supply (three decks) | tt at 27 C and 85 C, ss_cold and ff_hot at 85 C | 180 to 253 s | | 13.5 min | 15.6 min | 30 min |
| model | tt, ss_cold, ff_hot | 125 to 170 s | | 7.4 min | 9.9 min | 10 min |
| clkgen | tt, ss_cold, ff_hot | 56 to 61 s | | 3.0 min | 3.6 min | 30 min |
| stability | tt, ss_cold, ff_hot | 20 to 25 s | | 1.1 min | 1.2 min | 30 min (signoff's default) |
| bias_pd | tt, ss_cold, ff_hot at 85 C | 1 s | | 0.04 min | 0.05 min | 30 min (signoff's default) |
| faults (model at three corners, bias_pd, logic) | | 137 to 172 s (model) | | 8.0 min | 8.4 min | as their benches |
| core_stability (signoff/core.toml) | 4 corners | 4 to 6 s | | 0.3 min | 0.4 min | 30 min (signoff's default) |
| clkgen crossings (signoff/crossings.toml) | 4 corners | 57 to 63 s | | 4.1 min | 5.2 min | 30 min (signoff's default) |
| all | | | | 263.6 min | 317.5 min | |

The whole run took 263.6 CPU minutes of ngspice against the budget of 300, and 40.4 minutes of wall time (2426 s), so a host twice as slow would take about 81 minutes against CI's limit of 120, with its longest run, fullscale, at 68 minutes. Every time-out is at least 2.5 times its run's CPU time in that run, fullscale's 110 minutes by the least margin (3.3 times).

The column at 9361bd1 comes from the fresh-clone CI run at that commit (`.ci/run`, 2026-12-25, HOME empty, the machine to itself), measured the same way: 317.5 CPU minutes, over the budget of 300, and 48.5 minutes of wall time. Its runs took response 1346 to 1400 s (8.6 to 8.8 s a clock period in the response deck), fullscale 2441 s, mismatch 1008 to 1201 s and the model bench 178 to 217 s, so every time-out stayed at least 2.5 times its run's CPU, fullscale's by the least (2.7 times), and the model bench's at 2.8 times. The same benches cost about a quarter more in the fresh-clone CI run at commit 137032d, which ran alone for all but its last 11 minutes: 331.6 CPU minutes, with response 8.9 to 9.2 s and mismatch 7.5 to 9.1 s a clock period, and the model bench's time-out at 2.6 times its 231 s. No setting that bears on the cost differed among the three runs (every whole-filter deck of the run at 9361bd1 logged KLU as its solver), so the host's own speed moved by about that much, and the budget holds only at the fastest of the three. The CI run at commit 7b90835, which shared the cores with three long runs of the full-scale check, took 426.9 CPU minutes and is not a measurement. KLU cut the cost of a clock period by about a tenth in runs side by side (doc/failures/cost_per_period.rst) and the clkgen runs from 219 to 255 s (CI run at commit 4231956) to 56 to 61 s, and the cut lead-ins took 180 response, 95 fullscale and 320 mismatch periods out against that run. Raising chgtol, the one setting found that halves the cost, stops the full records. The block runs of the op-amp in the model bench, its fault reruns and the response bench take about 22 minutes together and are the next place to cut. A 2-core machine remains out of reach until the cost per clock period falls: the same run would need at least 132 minutes of wall time there.

## 9. Repository

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics (tgate, opamp, cmfb, lshift, nonoverlap, bias) and symbols |
| spice/ | Hand-written levels (branch, integrator, ladder, clkgen, baritone, the ctrl cosimulation view) and the generated capacitor sizes |
| layout/ | The core's KLayout script and its renderer |
| rtl/ | baritone_ctrl, its self-checking testbench, the reset test and their make rules |
| model/ | The real-number SystemVerilog model of the filter, its testbenches and make rules |
| flow/ | The OpenROAD flow configuration, constraints, flow script and timing script of baritone_ctrl |
| benches/ | ngspice decks and the shared bench fixture |
| scripts/ | Ladder design, core extraction, measurement, device-count and table scripts |
| tests/ | Script tests, test inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | Configurations (the filter, the core, the clock crossings), the shared library and short benches (signoff/common/), the project's rows (signoff/rows/), the crossing runs outside CI (signoff/extra/), the copy of the locked limits, and the pending list |
| doc/ | The datasheet and its plots, the design review table, design-failure notes, the schematic redraw record, the crossing-run table, the long sweeps, the nominal ladder response and the layout plot |
