#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# response_post.py  passband gain and stopband attenuation
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import numpy as np

import ladder_design
import waveform
from ladder_modes import check_spreads, ladder_poles, mode_columns, pole_spread

# Largest change of either figure when the poles move in the fit's check
SPREAD_BOUND_DB = 0.01


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def tone_fit(values, cycles, extra_columns):
    """Complex amplitude (peak) of each tone, fitted jointly with extra columns.

    The tones sit on whole-cycle bins of the window, so without extra columns
    the result equals the DFT bins.
    """
    count = len(values)
    angle = 2 * np.pi * np.arange(count) / count
    columns = []
    for cycle in cycles:
        columns += [np.cos(cycle * angle), np.sin(cycle * angle)]
    columns += [np.ones(count)] + list(extra_columns)
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    amplitudes = [complex(solution[2 * k], -solution[2 * k + 1]) for k in range(len(cycles))]
    return amplitudes, float(np.sqrt(np.mean(residual ** 2)))


# ----------------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------------

def gains(record, clock, tones, start, stop, sample_phase, poles=()):
    """Output sampled once a clock period over input tone, in dB, per tone.

    With poles, the ladder's decaying modes and the chopper's half-clock term
    are fitted along with the tones, so the window can open before the
    power-up transient has died out.
    """
    difference_in = record["v(srcp)"] - record["v(srcn)"]
    difference_out = record["v(outp)"] - record["v(outn)"]
    periods = waveform.whole_periods(clock, start, stop)
    offset = sample_phase / clock
    sampled = waveform.uniform(record["time"], difference_out, start + offset, stop + offset, periods)
    cycles = [waveform.whole_periods(tone, start, stop) for tone in tones]

    extra = []
    if len(poles):
        index = np.arange(periods)
        extra = mode_columns(poles, index) + [(-1.0) ** index]
    amplitudes, residual = tone_fit(sampled, cycles, extra)

    result = {}
    for tone, amplitude in zip(tones, amplitudes):
        amplitude_in = abs(waveform.phasor(record["time"], difference_in, tone, start, stop))
        result[tone] = waveform.db(abs(amplitude) / amplitude_in)
    result["residual"] = residual
    return result


def fitted_figures(record, start, stop, poles, nominal_2k, phase=0.4, clock=256e3):
    """Figures at the nominal poles, their spreads over the shifted poles,
    and the residual of the nominal fit."""
    def measure(moved):
        measured = gains(record, clock, (2e3, 8e3), start, stop, phase, moved)
        return {"gain_2k_db": measured[2e3],
                "gain_8k_db": measured[8e3],
                "gain_2k_err_db": measured[2e3] - nominal_2k,
                "atten_8k_db": measured[2e3] - measured[8e3],
                "residual": measured["residual"]}

    nominal, spread = pole_spread(measure, poles)
    return {
        "gain_2k_db": nominal["gain_2k_db"],
        "gain_8k_db": nominal["gain_8k_db"],
        "nominal_2k_db": nominal_2k,
        "gain_2k_err_db": nominal["gain_2k_err_db"],
        "atten_8k_db": nominal["atten_8k_db"],
        "gain_2k_fit_spread_db": spread["gain_2k_err_db"],
        "atten_8k_fit_spread_db": spread["atten_8k_db"],
        "fit_residual_uv": 1e6 * nominal["residual"],
    }


def check(result):
    check_spreads([
        ("gain_2k_err_db", result["gain_2k_fit_spread_db"], SPREAD_BOUND_DB, "dB"),
        ("atten_8k_db", result["atten_8k_fit_spread_db"], SPREAD_BOUND_DB, "dB"),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "response.txt")
    parser.add_argument("--caps", default="spice/ladder_caps.spice")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--phase", type=float, default=0.4, help="sampling instant as a share of the clock period after CLK rises")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(srcp)", "v(srcn)", "v(outp)", "v(outn)"])
    poles = ladder_poles(arguments.caps, clock=arguments.clock)
    nominal_2k = ladder_design.nominal_gain_db(2e3, arguments.caps)
    result = fitted_figures(record, arguments.start, arguments.stop, poles, nominal_2k, arguments.phase, arguments.clock)
    waveform.report(result)
    check(result)


if __name__ == "__main__":
    waveform.run(main)
