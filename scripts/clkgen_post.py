#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clkgen_post.py  phase gap, lead and chopper timing figures
# ----------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

import waveform

LINES = ("p1", "p2", "p1e", "p2e", "ch1", "ch1b", "ch2", "ch2b")
CHOPPER = ("ch1", "ch1b", "ch2", "ch2b")
# The lines are probed inside the macro of the bench's fixture.
INSTANCE = "xdut"


def crossings(time, value, level):
    """Rising and falling crossing times of value through level, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return at[rising], at[~rising]


def next_after(times, t):
    later = times[times > t]
    return later[0] if later.size else None


def last_before(times, t):
    earlier = times[times < t]
    return earlier[-1] if earlier.size else None


def figures(record, vdd):
    """Timing figures in seconds (bbm and margins) from one record."""
    time = record["time"]
    level = vdd / 2.0
    edges = {line: crossings(time, record["v(%s)" % line], level) for line in LINES}

    gaps, leads, totals = [], [], []
    for late, early, other in (("p1", "p1e", "p2"), ("p2", "p2e", "p1")):
        for fall in edges[late][1]:
            rise = next_after(edges[other][0], fall)
            lead_fall = last_before(edges[early][1], fall)
            if rise is None or lead_fall is None:
                continue
            gaps.append(rise - fall)
            leads.append(fall - lead_fall)
            totals.append(rise - lead_fall)
    if not gaps:
        raise waveform.MeasurementError("no complete phase period in the record")

    # Chopper windows run from each P2 fall to the next P1 rise.
    windows = []
    for fall in edges["p2"][1]:
        rise = next_after(edges["p1"][0], fall)
        if rise is not None:
            windows.append((fall, rise))
    starts = np.array([w[0] for w in windows])
    if not windows:
        raise waveform.MeasurementError("no window from P2 falling to P1 rising")

    margins = []
    chop_edges = np.sort(np.concatenate([np.concatenate(edges[line]) for line in CHOPPER]))
    for t in chop_edges:
        if t < starts[0]:
            margins.append(t - starts[0])
            continue
        start, stop = windows[np.nonzero(starts <= t)[0][-1]]
        margins.append(min(t - start, stop - t))

    # Count periods from the first chopper edge on. A period is missed when
    # a line does not move exactly once inside its window, or when any
    # chopper edge lies between the window's end and the next window.
    missed = 0
    judged = 0
    first = chop_edges[0] if chop_edges.size else None
    if first is None:
        missed = len(windows)
    for number, (start, stop) in enumerate(windows):
        if first is None or stop < first:
            continue
        following = windows[number + 1][0] if number + 1 < len(windows) else time[-1]
        bad = False
        for line in CHOPPER:
            moves = np.concatenate(edges[line])
            inside = np.count_nonzero((moves >= start) & (moves <= stop))
            outside = np.count_nonzero((moves > stop) & (moves < following))
            if inside != 1 or outside:
                bad = True
        missed += bad
        judged += 1

    # Break-before-make between the two chopper phases
    bbms = []
    for falling, rising in (("ch1", "ch2"), ("ch2", "ch1")):
        for fall in edges[falling][1]:
            rise = next_after(edges[rising][0], fall)
            if rise is not None and rise - fall < 1e-6:
                bbms.append(rise - fall)
            overlap = last_before(edges[rising][0], fall)
            if overlap is not None and fall - overlap < 1e-6:
                bbms.append(overlap - fall)

    if not bbms:
        raise waveform.MeasurementError("the chopper never changes state")
    return {
        "gap_min_ns": min(gaps) * 1e9,
        "lead_min_ns": min(leads) * 1e9,
        "gap_lead_max_ns": max(totals) * 1e9,
        "chop_margin_min_ns": min(margins) * 1e9,
        "chop_missed": missed,
        "chop_bbm_min_ns": min(bbms) * 1e9,
        "chop_bbm_max_ns": max(bbms) * 1e9,
        "periods": len(gaps) // 2,
        "chopped": judged,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "clkgen.txt")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--periods", type=int, default=8, help="fewest whole periods to judge")
    parser.add_argument("--start", type=float, default=0.0, help="time from which edges are judged")
    arguments = parser.parse_args()
    if arguments.vdd is None:
        raise waveform.MeasurementError("no supply voltage (SIGNOFF_VDD or --vdd)")

    columns = {"v(%s)" % line: "v(%s.%s)" % (INSTANCE, line) for line in LINES}
    stored = waveform.read_wrdata(arguments.record, list(columns.values()))
    record = {"time": stored["time"]}
    record.update({name: stored[column] for name, column in columns.items()})
    # The record ahead of start holds the power-up state of ctrl, which is
    # not a chopper edge.
    kept = record["time"] >= arguments.start
    if np.count_nonzero(kept) < 16:
        raise waveform.MeasurementError("the record ends before %g s" % arguments.start)
    record = {name: values[kept] for name, values in record.items()}
    result = figures(record, float(arguments.vdd))
    if result.pop("periods") < arguments.periods:
        raise waveform.MeasurementError("fewer than %d whole periods in the record" % arguments.periods)
    if result.pop("chopped") < arguments.periods:
        raise waveform.MeasurementError("fewer than %d chopper periods in the record" % arguments.periods)
    waveform.report(result)


if __name__ == "__main__":
    waveform.run(main)
