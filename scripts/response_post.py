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


# ----------------------------------------------------------------------------
# Natural modes of the nominal ladder
# ----------------------------------------------------------------------------

def ladder_poles(caps_path, order=ladder_design.ORDER, clock=ladder_design.CLOCK_HZ):
    """Poles in z of the ideal ladder with the drawn capacitors.

    The output transfer function N(w)/D(w), w = 1/z, is fitted to the ladder
    equations at a few frequencies with D monic of the ladder's order, which
    is exact for exact data.
    """
    coefficients = ladder_design.coefficients_from_caps(ladder_design.read_caps(caps_path))
    frequency = np.linspace(0.0, 0.45, 4 * (order + 1)) * clock
    gain = ladder_design.node_gains(coefficients, frequency, clock)[2]
    w = np.exp(-2j * np.pi * frequency / clock)
    powers = np.vander(w, order + 1, increasing=True)
    matrix = np.hstack([powers, -gain[:, None] * powers[:, :order]])
    target = gain * w ** order
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    if np.max(np.abs(matrix @ solution - target)) > 1e-9 * np.max(np.abs(target)):
        raise waveform.MeasurementError(f"{caps_path}: the ladder response is not of order {order}")
    denominator = np.concatenate([solution[order + 1:], [1.0]])
    return 1.0 / np.roots(denominator[::-1])


def mode_columns(poles, periods):
    """Real basis of the decaying modes z**periods, time in clock periods.

    A conjugate pair gives two columns, a real pole one.
    """
    columns = []
    for pole in poles:
        if pole.imag < -1e-12:
            continue
        term = np.exp(np.log(complex(pole)) * periods)
        columns.append(term.real)
        if pole.imag > 1e-12:
            columns.append(term.imag)
    return columns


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "response.txt")
    parser.add_argument("--caps", default="spice/ladder_caps.spice")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--phase", type=float, default=0.4, help="sampling instant as a share of the clock period after CLK rises")
    parser.add_argument("--no-modes", action="store_true", help="take the tones alone, for a window after full settling")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(srcp)", "v(srcn)", "v(outp)", "v(outn)"])
    poles = () if arguments.no_modes else ladder_poles(arguments.caps, clock=arguments.clock)
    measured = gains(record, arguments.clock, (2e3, 8e3), arguments.start, arguments.stop, arguments.phase, poles)
    nominal_2k = ladder_design.nominal_gain_db(2e3, arguments.caps)
    waveform.report({
        "gain_2k_db": measured[2e3],
        "gain_8k_db": measured[8e3],
        "nominal_2k_db": nominal_2k,
        "gain_2k_err_db": measured[2e3] - nominal_2k,
        "atten_8k_db": measured[2e3] - measured[8e3],
        "fit_residual_uv": 1e6 * measured["residual"],
    })


if __name__ == "__main__":
    waveform.run(main)
