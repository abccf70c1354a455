#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup_post.py  output common-mode settling after PD release
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import numpy as np

import waveform


def wake_time(time, common, clock, release, tolerance, final_periods=8):
    """PD release to the end of the last clock period whose mean common mode
    lies outside the tolerance of the final value."""
    period = 1.0 / clock
    count = int((time[-1] - release) / period + 1e-9)
    if count <= final_periods:
        raise waveform.MeasurementError("the record ends too soon after PD release")
    means = waveform.period_means(time, common, period, release, count)
    final = means[-final_periods:].mean()
    if np.ptp(means[-final_periods:]) > tolerance:
        raise waveform.MeasurementError("the common mode is still moving at the end of the record")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    settled = 0 if len(outside) == 0 else outside[-1] + 1
    if settled >= count - final_periods:
        raise waveform.MeasurementError("the common mode settles only inside the final window")
    return settled * period, final


def first_crossing(time, value, level, start, rising):
    """Time at which value first crosses level after start, interpolated."""
    after = time >= start
    above = value > level
    edges = np.nonzero(after[1:] & (above[1:] == rising) & (above[:-1] != rising))[0]
    if len(edges) == 0:
        raise waveform.MeasurementError("no %s crossing of %.3g V after %.3g s"
                                        % ("rising" if rising else "falling", level, start))
    index = edges[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sequence(record, release, vcm, ready_level, reset_level):
    """READY and rst times after PD release, the output common-mode error at
    rst release, and the output range from PD release onwards."""
    time = record["time"]
    outp, outn = record["v(outp)"], record["v(outn)"]
    ready = first_crossing(time, record["v(ready)"], ready_level, release, True)
    reset = first_crossing(time, record["v(xdut.rst)"], reset_level, release, False)
    common = (outp + outn) / 2
    after = time >= release
    return {
        "ready_us": 1e6 * (ready - release),
        "rst_us": 1e6 * (reset - release),
        "cm_rst_err_mv": 1e3 * abs(np.interp(reset, time, common) - vcm),
        "out_min_v": float(min(outp[after].min(), outn[after].min())),
        "out_max_v": float(max(outp[after].max(), outn[after].max())),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "wakeup.txt")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--release", type=float, required=True, help="time at which PD falls")
    parser.add_argument("--tolerance", type=float, default=10e-3)
    parser.add_argument("--vcm", type=float, default=1.5)
    parser.add_argument("--ready-level", type=float, default=0.6, help="half the logic supply")
    parser.add_argument("--reset-level", type=float, default=1.5, help="half the analog supply")
    arguments = parser.parse_args()

    record = waveform.read_wrdata(arguments.record, ["v(outp)", "v(outn)", "v(ready)", "v(xdut.rst)"])
    common = (record["v(outp)"] + record["v(outn)"]) / 2
    wake, final = wake_time(record["time"], common, arguments.clock, arguments.release, arguments.tolerance)
    figures = {"wake_us": 1e6 * wake, "final_cm_v": final}
    figures.update(sequence(record, arguments.release, arguments.vcm,
                            arguments.ready_level, arguments.reset_level))
    figures["ready_margin_us"] = figures["ready_us"] - figures["wake_us"]
    waveform.report(figures)


if __name__ == "__main__":
    waveform.run(main)
