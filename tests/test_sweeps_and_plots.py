# ----------------------------------------------------------------------------
# test_sweeps_and_plots.py  sweep records and datasheet curves
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import datasheet_plots
import model_run
import model_sweeps
from signals import fine_time, write_record


# ----------------------------------------------------------------------------
# Full-scale spectrum
# ----------------------------------------------------------------------------

def test_spectrum_puts_a_known_harmonic_at_its_level(tmp_path):
    time = fine_time(1.504e-3, points_per_clock=16)
    tone = 1.4 * np.sin(2 * np.pi * 1e3 * time)
    third = 1.4e-3 * np.sin(2 * np.pi * 3e3 * time + 0.4)
    write_record(tmp_path / "fullscale.txt", {"time": time, "v(outp)": 1.5 + (tone + third) / 2,
                                              "v(outn)": 1.5 - (tone + third) / 2})
    frequency, level = datasheet_plots.spectrum_db(tmp_path / "fullscale.txt")
    assert level[np.argmin(abs(frequency - 1e3))] == pytest.approx(0.0, abs=1e-6)
    assert level[np.argmin(abs(frequency - 3e3))] == pytest.approx(-60.0, abs=0.01)
    assert level[np.argmin(abs(frequency - 5e3))] < -120


def test_transistor_points_follow_the_rows():
    values = {"gain_2k": {"tt": 0.1}, "stopband": {"tt": 16.0}}
    points = datasheet_plots.transistor_points(values)
    nominal = datasheet_plots.ladder_design.nominal_gain_db(2e3)
    assert points == [("tt", 2e3, pytest.approx(nominal + 0.1)),
                      ("tt", 8e3, pytest.approx(nominal + 0.1 - 16.0))]


# ----------------------------------------------------------------------------
# Sweep records
# ----------------------------------------------------------------------------

def test_one_percent_level_interpolates_in_log_thd():
    rows = [(1.0, 0.1), (1.2, 0.5), (1.4, 2.0)]
    share = math.log(1 / 0.5) / math.log(2.0 / 0.5)
    assert model_sweeps.one_percent_level(rows) == pytest.approx(1.2 + 0.2 * share)
    assert model_sweeps.one_percent_level([(1.0, 0.1), (1.2, 0.5)]) is None


def test_spectrum_figures_fail_without_the_post_log(tmp_path):
    assert "error" in model_sweeps.spectrum_figures(tmp_path)


def test_spectrum_figures_fail_on_an_unparsed_line(tmp_path):
    log = tmp_path / "spec" / "fullscale" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("thd_pct = 0.0255\nh2_pct = garbled\n")
    assert "error" in model_sweeps.spectrum_figures(tmp_path)
    log.write_text("thd_pct = 0.0255\nh2_pct = 0.006\n")
    assert model_sweeps.spectrum_figures(tmp_path) == {"thd_pct": 0.0255, "h2_pct": 0.006}


def test_parameters_read_back_as_written(tmp_path):
    written = {"A0": 9549.9, "GBW_HZ": 8.7e6, "VOS": -2.5e-13, "READY_EDGES": 10}
    path = model_run.write_parameters(written, tmp_path)
    assert model_run.read_parameters(path) == pytest.approx(written)
    path.write_text(".A0(1e4),\n.UNKNOWN(1)\n")
    with pytest.raises(ValueError):
        model_run.read_parameters(path)
