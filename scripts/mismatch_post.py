#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_post.py  offset and supply rejection of one sample
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import numpy as np

import waveform
from ladder_modes import CHOPPER_PERIODS, block_fit, check_spreads, ladder_poles, pole_spread

POINTS_PER_PERIOD = 64

# Largest change of a figure when the poles move in the fit's check
PSRR_SPREAD_BOUND_DB = 1.0
OFFSET_SPREAD_BOUND_PCT = 5.0


# ----------------------------------------------------------------------------
# Window fit
# ----------------------------------------------------------------------------

def supply_fit(time, difference, tone, clock, windows, poles=()):
    """Tone in each window, settled level, and the rms residual in each window.

    One fit spans the first window's start to the last one's end. It takes a
    constant, the ladder's decaying modes and each window's tone, with a
    coefficient of its own per sampling phase of the chopper period, so the
    power-up ringing, the tones' onsets and tails and the chopper ripple stay
    out of the tones and the level. The level is averaged over both chopper
    states. Windows are (start, clock periods).
    """
    origin = windows[0][0]
    end = windows[-1][0] + windows[-1][1] / clock
    for (start, periods), (after, _) in zip(windows, windows[1:]):
        if after < start + (periods - 1e-6) / clock:
            raise waveform.MeasurementError(f"the window at {after:g} s opens before the one at {start:g} s ends")
    total = waveform.whole_periods(clock, origin, end)
    tones = []
    for start, periods in windows:
        first = (start - origin) * clock
        if periods % CHOPPER_PERIODS or abs(first - round(first)) > 1e-6 or round(first) % CHOPPER_PERIODS:
            raise waveform.MeasurementError(f"the window at {start:g} s of {periods} clock periods "
                                            "does not hold a whole number of chopper periods")
        cycles = waveform.whole_periods(tone, start, start + periods / clock)
        tones.append((round(first) // CHOPPER_PERIODS, periods // CHOPPER_PERIODS, cycles, (1,)))
    if total % CHOPPER_PERIODS:
        raise waveform.MeasurementError(f"the windows span {total} clock periods, not an even number")

    samples = waveform.uniform(time, difference, origin, end, POINTS_PER_PERIOD * total)
    fit = block_fit(samples, POINTS_PER_PERIOD, poles, tones)
    residuals = [float(np.sqrt(np.mean(fit["residual"][first:first + blocks] ** 2)))
                 for first, blocks, _, _ in tones]
    return {"tones": [found[0] for found in fit["amplitudes"]], "level": fit["level"], "residuals": residuals}


def rejection_db(response, amplitude):
    """Supply tone over its trace at the output, in dB."""
    return waveform.db(amplitude / abs(response))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def fitted_figures(time, difference, vdd_start, gnd_start, periods, poles, tone=20e3, amplitude=0.05, clock=256e3):
    """Figures at the nominal poles, their spreads over the shifted poles,
    and the residual of each window. Each window holds periods clock
    periods."""
    vdd_window, gnd_window = (vdd_start, periods), (gnd_start, periods)

    # Each tone comes from its own window's fit, whose free modes also take up
    # the previous tone's tail. The offset comes from one fit over both
    # windows, because the VDD window alone left it several microvolts off
    # under the power-up ringing.
    def measure(moved):
        vdd, gnd, both = (supply_fit(time, difference, tone, clock, windows, moved)
                          for windows in ([vdd_window], [gnd_window], [vdd_window, gnd_window]))
        return {"offset_mv": 1e3 * abs(both["level"]),
                "psrr_vdd_db": rejection_db(vdd["tones"][0], amplitude),
                "psrr_gnd_db": rejection_db(gnd["tones"][0], amplitude),
                "vdd_residual": vdd["residuals"][0],
                "gnd_residual": gnd["residuals"][0]}

    nominal, spread = pole_spread(measure, poles)
    return {
        "offset_mv": nominal["offset_mv"],
        "psrr_vdd_db": nominal["psrr_vdd_db"],
        "psrr_gnd_db": nominal["psrr_gnd_db"],
        "offset_fit_spread_pct": 100 * spread["offset_mv"] / nominal["offset_mv"],
        "psrr_vdd_fit_spread_db": spread["psrr_vdd_db"],
        "psrr_gnd_fit_spread_db": spread["psrr_gnd_db"],
        "vdd_fit_residual_uv": 1e6 * nominal["vdd_residual"],
        "gnd_fit_residual_uv": 1e6 * nominal["gnd_residual"],
    }


def check(result):
    check_spreads([
        ("offset_mv", result["offset_fit_spread_pct"], OFFSET_SPREAD_BOUND_PCT, "%"),
        ("psrr_vdd_db", result["psrr_vdd_fit_spread_db"], PSRR_SPREAD_BOUND_DB, "dB"),
        ("psrr_gnd_db", result["psrr_gnd_fit_spread_db"], PSRR_SPREAD_BOUND_DB, "dB"),
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "mismatch.txt")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--tone", type=float, default=20e3)
    parser.add_argument("--amplitude", type=float, default=0.05)
    parser.add_argument("--vdd-start", type=float, required=True)
    parser.add_argument("--gnd-start", type=float, required=True, help="at or after the end of the VDD window")
    parser.add_argument("--tone-periods", type=int, required=True)
    parser.add_argument("--caps", default="spice/ladder_caps.spice")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(outp)", "v(outn)"])
    difference = record["v(outp)"] - record["v(outn)"]
    periods = waveform.whole_periods(arguments.clock, 0, arguments.tone_periods / arguments.tone)
    poles = ladder_poles(arguments.caps, clock=arguments.clock)
    result = fitted_figures(record["time"], difference, arguments.vdd_start, arguments.gnd_start, periods, poles,
                            arguments.tone, arguments.amplitude, arguments.clock)
    waveform.report(result)
    check(result)


if __name__ == "__main__":
    waveform.run(main)
