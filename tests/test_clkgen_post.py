# ----------------------------------------------------------------------------
# test_clkgen_post.py  phase and chopper timing figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import clkgen_post
import waveform
from signals import write_record

PERIOD = 1 / 256e3
VDD = 3.3
RAMP = 2e-9
NS = 1e-9
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "clkgen_post.py"


def square(times, start_high):
    """Corners of a 0..VDD wave that toggles at each time, with 2 ns ramps."""
    level = VDD if start_high else 0.0
    corners = [(0.0, level)]
    for t in sorted(times):
        corners.append((t - RAMP / 2, level))
        level = VDD - level
        corners.append((t + RAMP / 2, level))
    return corners


def phases(periods=10, gap12=30 * NS, gap21=20 * NS, lead1=5 * NS, lead2=8 * NS,
           chop_delay=4 * NS, bbm=6 * NS, chop_periods=None):
    """Record with known timing. P2 falls at every k T, P1 rises gap21 later
    and falls at k T + T/2, P2 rises gap12 after that. The chopper moves in
    each window from P2 falling to P1 rising, CH1 first."""
    p1, p2, p1e, p2e = [], [], [], []
    for k in range(1, periods + 1):
        base = k * PERIOD
        p1 += [base + gap21, base + PERIOD / 2]
        p1e += [base + gap21, base + PERIOD / 2 - lead1]
        p2 += [base, base + PERIOD / 2 + gap12]
        p2e += [base - lead2, base + PERIOD / 2 + gap12]
    ch1, ch2 = [], []
    for k in chop_periods if chop_periods is not None else range(2, periods + 1):
        first, second = k * PERIOD + chop_delay, k * PERIOD + chop_delay + bbm
        # CH1 falls first when it is high, so the break comes before the make
        if len(ch1) % 2 == 0:
            ch1.append(first)
            ch2.append(second)
        else:
            ch2.append(first)
            ch1.append(second)
    waves = {
        "v(p1)": square(p1, False), "v(p2)": square(p2, True),
        "v(p1e)": square(p1e, False), "v(p2e)": square(p2e, True),
        "v(ch1)": square(ch1, True), "v(ch1b)": square([t + 0.5 * NS for t in ch1], False),
        "v(ch2)": square(ch2, False), "v(ch2b)": square([t + 0.5 * NS for t in ch2], True),
    }
    stop = (periods + 1) * PERIOD
    time = np.unique(np.concatenate([[t for t, _ in corners] for corners in waves.values()] + [[stop]]))
    record = {"time": time}
    for name, corners in waves.items():
        x, y = zip(*corners)
        record[name] = np.interp(time, x, y)
    return record


def run_figures(record):
    return clkgen_post.figures(record, VDD)


def write_probed(path, record):
    """The record under the names that the bench probes inside the macro."""
    write_record(path, {name.replace("v(", "v(xdut."): values for name, values in record.items()})


def test_known_timing():
    result = run_figures(phases())
    assert result["gap_min_ns"] == pytest.approx(20.0, abs=0.01)
    assert result["lead_min_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["gap_lead_max_ns"] == pytest.approx(35.0, abs=0.01)
    assert result["chop_margin_min_ns"] == pytest.approx(4.0, abs=0.01)
    assert result["chop_bbm_min_ns"] == pytest.approx(6.0, abs=0.01)
    assert result["chop_missed"] == 0
    assert result["periods"] == 10
    assert result["chopped"] == 9


def test_worst_case_in_both_orders():
    swapped = run_figures(phases(gap12=20 * NS, gap21=30 * NS, lead1=8 * NS, lead2=5 * NS,
                                 chop_delay=4 * NS, bbm=17 * NS))
    assert swapped["gap_min_ns"] == pytest.approx(20.0, abs=0.01)
    assert swapped["lead_min_ns"] == pytest.approx(5.0, abs=0.01)
    assert swapped["gap_lead_max_ns"] == pytest.approx(35.0, abs=0.01)
    # The late chopper edge at 21 ns leaves 9 ns to P1 rising at 30 ns.
    assert swapped["chop_margin_min_ns"] == pytest.approx(4.0, abs=0.01)
    late = run_figures(phases(chop_delay=8 * NS, bbm=9 * NS))
    assert late["chop_margin_min_ns"] == pytest.approx(20.0 - 17.5, abs=0.01)


def test_chopper_edge_after_p1_rises():
    result = run_figures(phases(chop_delay=4 * NS, bbm=20 * NS))
    assert result["chop_margin_min_ns"] == pytest.approx(-4.5, abs=0.01)
    assert result["chop_missed"] == 9


def test_skipped_period_is_missed():
    skipped = run_figures(phases(chop_periods=[2, 3, 5, 6, 7, 8, 9, 10]))
    assert skipped["chop_missed"] == 1


def test_overlap_reads_negative():
    record = phases()
    # Delay every CH1 falling edge by 8 ns, past CH2 rising 6 ns after it.
    time = record["time"]
    record["v(ch1)"] = np.interp(time - 8 * NS, time, record["v(ch1)"])
    result = run_figures(record)
    assert result["chop_bbm_min_ns"] < 0


def test_missing_column_fails(tmp_path):
    record = phases(periods=9)
    del record["v(ch2b)"]
    write_probed(tmp_path / "clkgen.txt", record)
    done = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"),
                           "--vdd", "3.3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no column v(xdut.ch2b)" in done.stdout


def test_garbled_record_fails(tmp_path):
    write_probed(tmp_path / "clkgen.txt", phases(periods=9))
    lines = (tmp_path / "clkgen.txt").read_text().split("\n")
    lines[30] = lines[30].replace("e", "x", 1)
    (tmp_path / "clkgen.txt").write_text("\n".join(lines))
    with pytest.raises(waveform.MeasurementError, match="not a number"):
        waveform.read_wrdata(tmp_path / "clkgen.txt", ["v(xdut.p1)"])
    done = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"),
                           "--vdd", "3.3"], capture_output=True, text=True)
    assert done.returncode != 0


def test_short_record_fails(tmp_path):
    write_probed(tmp_path / "clkgen.txt", phases(periods=5))
    done = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"),
                           "--vdd", "3.3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "fewer than 8 whole periods" in done.stdout


def test_late_chopper_fails(tmp_path):
    write_probed(tmp_path / "clkgen.txt", phases(chop_periods=range(6, 11)))
    done = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"),
                           "--vdd", "3.3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "fewer than 8 chopper periods" in done.stdout


def test_script_prints_figures(tmp_path):
    write_probed(tmp_path / "clkgen.txt", phases())
    done = subprocess.run([sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"),
                           "--vdd", "3.3"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["gap_min_ns"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["chop_missed"]) == 0


def test_start_drops_power_up_edges(tmp_path):
    sparse = phases()
    time = np.union1d(sparse["time"], np.linspace(0, PERIOD, 1001))
    record = {name: np.interp(time, sparse["time"], values) for name, values in sparse.items()}
    # A stray CH1 pulse before the first window, as ctrl powers up
    stray = (time > 0.2 * PERIOD) & (time < 0.3 * PERIOD)
    record["v(ch1)"] = np.where(stray, 0.0, record["v(ch1)"])
    write_probed(tmp_path / "clkgen.txt", record)
    command = [sys.executable, str(SCRIPT), "--record", str(tmp_path / "clkgen.txt"), "--vdd", "3.3"]
    whole = subprocess.run(command, capture_output=True, text=True)
    assert "chop_margin_min_ns = -" in whole.stdout
    judged = subprocess.run(command + ["--start", str(0.5 * PERIOD)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in judged.stdout.split("\n") if " = " in line)
    assert float(figures["chop_margin_min_ns"]) == pytest.approx(4.0, abs=0.01)
