#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_post.py  offset and supply rejection of one sample
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import numpy as np

import waveform
from response_post import ladder_poles, mode_columns, tone_fit


# The chopper flips every clock period, so the output's waveform repeats over
# two clock periods, and the trend is fitted with a free waveform of that span.
CHOPPER_PERIODS = 2
POINTS_PER_PERIOD = 64


def trend_fit(values, poles):
    """Fit of the constant and the decaying ladder modes, each times a free
    waveform of one chopper period, to uniform samples over whole chopper
    periods. Returns the coefficients (a row per term, a column per sampling
    phase) and what the fit leaves."""
    span = CHOPPER_PERIODS * POINTS_PER_PERIOD
    if len(values) % span:
        raise waveform.MeasurementError("the window is not a whole number of chopper periods")
    blocks = np.reshape(values, (-1, span))
    elapsed = CHOPPER_PERIODS * np.arange(len(blocks))
    basis = np.column_stack([np.ones(len(blocks))] + mode_columns(poles, elapsed))
    coefficients, *_ = np.linalg.lstsq(basis, blocks, rcond=None)
    return coefficients, (blocks - basis @ coefficients).ravel()


def offset_mv(time, difference, clock, start, periods, poles=()):
    """Mean output over whole chopper periods, or with poles, the level that
    the fitted ladder modes settle to."""
    if periods % CHOPPER_PERIODS:
        raise waveform.MeasurementError(f"the offset window holds {periods} clock periods, not an even number")
    if not len(poles):
        means = waveform.period_means(time, difference, 1.0 / clock, start, periods)
        return 1e3 * abs(means.mean())
    samples = waveform.uniform(time, difference, start, start + periods / clock, POINTS_PER_PERIOD * periods)
    coefficients, _ = trend_fit(samples, poles)
    return 1e3 * abs(coefficients[0].mean())


def rejection_db(time, difference, tone, amplitude, start, stop, poles=(), clock=256e3):
    """Supply tone over its trace at the output, in dB.

    With poles, the ladder's decaying modes are fitted along with the tone, so
    the ringing from power-up and the tail of the previous tone stay out of
    the tone's bin. The trend is projected out of the samples and the tone's
    columns alike, which gives the joint least-squares fit.
    """
    cycles = waveform.whole_periods(tone, start, stop)
    periods = waveform.whole_periods(clock, start, stop)
    points = POINTS_PER_PERIOD * periods
    samples = waveform.uniform(time, difference, start, stop, points)
    if not len(poles):
        (response,), _ = tone_fit(samples, [cycles], [])
        return waveform.db(amplitude / abs(response))

    angle = 2 * np.pi * cycles * np.arange(points) / points
    columns = [trend_fit(column, poles)[1] for column in (np.cos(angle), np.sin(angle))]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), trend_fit(samples, poles)[1], rcond=None)
    return waveform.db(amplitude / np.hypot(*solution))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "mismatch.txt")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--offset-start", type=float, required=True)
    parser.add_argument("--offset-periods", type=int, required=True)
    parser.add_argument("--tone", type=float, default=20e3)
    parser.add_argument("--amplitude", type=float, default=0.05)
    parser.add_argument("--vdd-start", type=float, required=True)
    parser.add_argument("--gnd-start", type=float, required=True)
    parser.add_argument("--tone-periods", type=int, required=True)
    parser.add_argument("--caps", default="spice/ladder_caps.spice")
    parser.add_argument("--no-modes", action="store_true", help="no trend fit: plain tone bins and offset mean")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(outp)", "v(outn)"])
    time, difference = record["time"], record["v(outp)"] - record["v(outn)"]
    length = arguments.tone_periods / arguments.tone
    waveform.whole_periods(arguments.clock, 0, length)
    poles = () if arguments.no_modes else ladder_poles(arguments.caps, clock=arguments.clock)
    rejection = {}
    for name, start in (("vdd", arguments.vdd_start), ("gnd", arguments.gnd_start)):
        rejection[name] = rejection_db(time, difference, arguments.tone, arguments.amplitude,
                                       start, start + length, poles, arguments.clock)
    waveform.report({
        "offset_mv": offset_mv(time, difference, arguments.clock, arguments.offset_start, arguments.offset_periods, poles),
        "psrr_vdd_db": rejection["vdd"],
        "psrr_gnd_db": rejection["gnd"],
    })


if __name__ == "__main__":
    waveform.run(main)
