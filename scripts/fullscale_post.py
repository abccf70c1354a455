#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fullscale_post.py  THD and spurs at full scale
# ----------------------------------------------------------------------------

import argparse
import math
import os
from pathlib import Path

import numpy as np

import waveform
from ladder_modes import CHOPPER_PERIODS, block_fit, check_spreads, ladder_poles, pole_spread

POINTS_PER_CLOCK = 64
ORDERS = range(1, 11)

# Largest change of thd_pct when the poles move in the fit's check: a
# thousandth of thd_1k's 1.0 % limit, so the poles' uncertainty cannot move
# the figure by anything that the limit can see.
THD_SPREAD_BOUND_PCT = 0.001


# ----------------------------------------------------------------------------
# Spectrum of the settled record
# ----------------------------------------------------------------------------

def settled_samples(time, value, tone, clock, start, stop, poles=()):
    """Window at POINTS_PER_CLOCK a clock period less the ladder's decaying
    modes, fitted along with harmonics 1 to 10 of the tone, and the rms of
    what the fit leaves."""
    cycles = waveform.whole_periods(tone, start, stop)
    periods = waveform.whole_periods(clock, start, stop)
    samples = waveform.uniform(time, value, start, stop, periods * POINTS_PER_CLOCK)
    blocks = periods // CHOPPER_PERIODS
    fit = block_fit(samples, POINTS_PER_CLOCK, poles, [(0, blocks, cycles, ORDERS)])
    return fit["settled"], float(np.sqrt(np.mean(fit["residual"] ** 2)))


def distortion(time, value, tone, clock, start, stop, poles=()):
    """THD over harmonics 2 to 10, and the clock images and chopper ripple apart."""
    cycles = waveform.whole_periods(tone, start, stop)
    samples, residual = settled_samples(time, value, tone, clock, start, stop, poles)
    bins = np.abs(np.fft.rfft(samples)) / len(samples) * 2
    base = 1.0 / (stop - start)
    fundamental = bins[cycles]
    if fundamental <= 0:
        raise waveform.MeasurementError("no fundamental in the record")
    harmonics = [bins[cycles * order] for order in range(2, 11)]
    thd = math.sqrt(sum(level ** 2 for level in harmonics)) / fundamental
    images = []
    for multiple in range(1, POINTS_PER_CLOCK // 2):
        for side in (-1, 1):
            index = round((multiple * clock + side * tone) / base)
            if 0 < index < len(bins):
                images.append(bins[index])
    chopper = bins[round(clock / 2 / base)]
    return {
        "thd_pct": 100 * thd,
        "fundamental_vrms": fundamental / math.sqrt(2),
        "image_max_pct": 100 * max(images) / fundamental,
        "chopper_ripple_pct": 100 * chopper / fundamental,
        "h2_pct": 100 * harmonics[0] / fundamental,
        "h3_pct": 100 * harmonics[1] / fundamental,
        "residual": residual,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def fitted_figures(time, value, start, stop, poles, tone=1e3, clock=256e3):
    """Figures at the nominal poles, the THD's spread over the shifted poles,
    and the residual of the nominal fit."""
    nominal, spread = pole_spread(lambda moved: distortion(time, value, tone, clock, start, stop, moved), poles)
    residual = nominal.pop("residual")
    return dict(nominal, thd_fit_spread_pct=spread["thd_pct"], fit_residual_uv=1e6 * residual)


def check(result):
    check_spreads([("thd_pct", result["thd_fit_spread_pct"], THD_SPREAD_BOUND_PCT, "%")])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "fullscale.txt")
    parser.add_argument("--tone", type=float, default=1e3)
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--caps", default="spice/ladder_caps.spice")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(outp)", "v(outn)"])
    difference = record["v(outp)"] - record["v(outn)"]
    poles = ladder_poles(arguments.caps, clock=arguments.clock)
    result = fitted_figures(record["time"], difference, arguments.start, arguments.stop, poles,
                            arguments.tone, arguments.clock)
    waveform.report(result)
    check(result)


if __name__ == "__main__":
    waveform.run(main)
