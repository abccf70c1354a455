#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# record_case.py  test case cut from a transistor record
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import waveform

COMMAND = "python3 scripts/record_case.py"


def held_output(time, difference, clock, phase, periods):
    """Differential output at the given share of each clock period."""
    instants = (np.arange(periods) + phase) / clock
    if instants[-1] > time[-1]:
        raise waveform.MeasurementError(f"the record ends before clock period {periods - 1}")
    return np.interp(instants, time, difference)


def uniform_output(time, difference, clock, points, periods):
    """Differential output at points a clock period from time zero to the
    end of the last period.

    ngspice's first time point lies a few picoseconds after zero, so the
    first sample takes that point's value."""
    instants = np.arange(points * periods + 1) / (points * clock)
    if instants[-1] > time[-1]:
        raise waveform.MeasurementError(f"the record ends before clock period {periods}")
    return np.interp(instants, time, difference)


def render(values, header, column, index_name=None):
    lines = [f"# {line}" for line in header] + [f"# made by {COMMAND}"]
    if index_name:
        lines.append(f"{index_name},{column}")
        lines += [f"{index},{value:.9e}" for index, value in enumerate(values)]
    else:
        lines.append(column)
        lines += [f"{value:.9e}" for value in values]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--clock", type=float, default=256e3)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--points", type=int, help="uniform samples a clock period from time zero")
    parser.add_argument("--phase", type=float, help="one sample a clock period at this share of it")
    parser.add_argument("--header", action="append", required=True, help="a comment line naming bench, corner, sample and run")
    arguments = parser.parse_args(argv)
    if (arguments.points is None) == (arguments.phase is None):
        parser.error("give exactly one of --points and --phase")

    record = waveform.read_wrdata(arguments.record, ["v(outp)", "v(outn)"])
    time, difference = record["time"], record["v(outp)"] - record["v(outn)"]
    if arguments.phase is not None:
        values = held_output(time, difference, arguments.clock, arguments.phase, arguments.periods)
        sys.stdout.write(render(values, arguments.header, "output_v", "period"))
    else:
        values = uniform_output(time, difference, arguments.clock, arguments.points, arguments.periods)
        sys.stdout.write(render(values, arguments.header, "output_v"))


if __name__ == "__main__":
    waveform.run(main)
