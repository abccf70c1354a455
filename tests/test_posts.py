# ----------------------------------------------------------------------------
# test_posts.py  bench post scripts against known signals
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import fullscale_post
import mismatch_post
import response_post
import waveform
import wakeup_post
from signals import CLOCK, fine_time, staircase, write_record

PERIOD = 1.0 / CLOCK


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def response_record(gain_2k, gain_8k, held_in_p1=True):
    time = fine_time(1e-3)
    tone_2k = lambda t: 0.4 * np.sin(2 * np.pi * 2e3 * t)
    tone_8k = lambda t: 0.4 * np.sin(2 * np.pi * 8e3 * t + 0.3)
    held = staircase(time, lambda t: gain_2k * tone_2k(t) + gain_8k * tone_8k(t))
    high_half = (time / PERIOD) % 1.0 < 0.5
    output = np.where(high_half == held_in_p1, held, 0.0)
    source = tone_2k(time) + tone_8k(time)
    return {"time": time, "v(srcp)": 1.5 + source / 2, "v(srcn)": 1.5 - source / 2,
            "v(outp)": 1.5 + output / 2, "v(outn)": 1.5 - output / 2}


def test_response_reads_both_tones():
    record = response_record(0.9, 0.12)
    result = response_post.gains(record, CLOCK, (2e3, 8e3), 0.5e-3, 1e-3, 0.4)
    assert result[2e3] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert result[8e3] == pytest.approx(20 * math.log10(0.12), abs=0.01)


def test_response_samples_the_held_half():
    record = response_record(0.9, 0.12, held_in_p1=False)
    with pytest.raises(waveform.MeasurementError):
        response_post.gains(record, CLOCK, (2e3, 8e3), 0.5e-3, 1e-3, 0.4)


def test_response_window_must_hold_whole_periods():
    record = response_record(0.9, 0.12)
    with pytest.raises(waveform.MeasurementError, match="whole number"):
        response_post.gains(record, CLOCK, (2e3, 8e3), 0.5e-3, 0.9e-3, 0.4)


# ----------------------------------------------------------------------------
# Full scale
# ----------------------------------------------------------------------------

def fullscale_time():
    return fine_time(1.5e-3)


def sine(t, order=1, level=1.0):
    return level * math.sqrt(2) * np.sin(2 * np.pi * 1e3 * order * t)


def test_staircase_of_pure_sine_reads_below_0p01_percent():
    time = fullscale_time()
    output = staircase(time, sine)
    result = fullscale_post.distortion(time, output, 1e3, CLOCK, 0.5e-3, 1.5e-3)
    assert result["thd_pct"] < 0.01
    assert result["image_max_pct"] > 0.2


def test_third_harmonic_of_one_percent_reads_one_percent():
    time = fullscale_time()
    output = staircase(time, lambda t: sine(t) + sine(t, 3, 0.01))
    result = fullscale_post.distortion(time, output, 1e3, CLOCK, 0.5e-3, 1.5e-3)
    assert result["thd_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["h3_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["h2_pct"] < 0.01


def test_thd_is_rss_of_harmonics():
    time = fullscale_time()
    output = sine(time) + sine(time, 2, 0.003) + sine(time, 10, 0.004)
    result = fullscale_post.distortion(time, output, 1e3, CLOCK, 0.5e-3, 1.5e-3)
    assert result["thd_pct"] == pytest.approx(0.5, abs=0.005)


def test_chopper_ripple_is_a_spur_not_distortion():
    time = fullscale_time()
    ripple = 0.02 * np.sign(np.sin(2 * np.pi * CLOCK / 2 * time + 0.1))
    result = fullscale_post.distortion(time, sine(time) + ripple, 1e3, CLOCK, 0.5e-3, 1.5e-3)
    assert result["thd_pct"] < 0.01
    assert result["chopper_ripple_pct"] == pytest.approx(100 * 0.02 * 4 / math.pi / math.sqrt(2), rel=0.05)
    assert result["fundamental_vrms"] == pytest.approx(1.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Offset and supply rejection
# ----------------------------------------------------------------------------

def chopped_offset(time, offset, ripple):
    state = np.floor(time / PERIOD + 1e-9) % 2
    return offset + ripple * (2 * state - 1)


def offset_mv(time, difference, start, periods):
    fit = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(start, periods)])
    return 1e3 * abs(fit["level"])


def test_offset_averages_out_the_chopper_ripple():
    time = fine_time(80 * PERIOD)
    difference = chopped_offset(time, 2e-3, 10e-3)
    assert offset_mv(time, difference, 4 * PERIOD, 64) == pytest.approx(2.0, abs=1e-3)


def test_offset_is_a_magnitude():
    time = fine_time(80 * PERIOD)
    difference = chopped_offset(time, -2.5e-3, 10e-3)
    assert offset_mv(time, difference, 4 * PERIOD, 64) == pytest.approx(2.5, abs=1e-3)


def test_offset_under_the_supply_tone_is_the_mean():
    time = fine_time(80 * PERIOD)
    difference = chopped_offset(time, 0.7e-3, 10e-3) + 0.3e-3 * np.sin(2 * np.pi * 20e3 * time + 1.0)
    assert offset_mv(time, difference, 4 * PERIOD, 64) == pytest.approx(0.7, abs=1e-3)


def test_window_must_be_even():
    time = fine_time(80 * PERIOD)
    with pytest.raises(waveform.MeasurementError, match="whole number of chopper periods"):
        offset_mv(time, chopped_offset(time, 0, 1e-3), 4 * PERIOD, 63)


def test_window_must_hold_whole_tone_periods():
    time = fine_time(80 * PERIOD)
    with pytest.raises(waveform.MeasurementError, match="whole number"):
        offset_mv(time, chopped_offset(time, 0, 1e-3), 4 * PERIOD, 62)


@pytest.mark.parametrize("first, second", [(0.5e-3, 0.05e-3), (0.05e-3, 0.5e-3)])
def test_rejection_reads_each_window(first, second):
    time = fine_time(128 * PERIOD)
    tone = lambda t, level: level * np.sin(2 * np.pi * 20e3 * t)
    difference = np.where(time < 64 * PERIOD, tone(time, first), tone(time, second))
    fit = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(0.0, 64), (64 * PERIOD, 64)])
    vdd, gnd = (mismatch_post.rejection_db(response, 0.05) for response in fit["tones"])
    assert vdd == pytest.approx(20 * math.log10(0.05 / first), abs=0.01)
    assert gnd == pytest.approx(20 * math.log10(0.05 / second), abs=0.01)


def test_windows_must_not_overlap():
    time = fine_time(128 * PERIOD)
    with pytest.raises(waveform.MeasurementError, match="opens before"):
        mismatch_post.supply_fit(time, np.zeros_like(time), 20e3, CLOCK, [(0.0, 64), (62 * PERIOD, 64)])


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def test_wake_time_of_a_step():
    release = 10e-6
    time = fine_time(150e-6)
    common = np.where(time < release + 20 * PERIOD, 1.6, 1.5)
    wake, final = wakeup_post.wake_time(time, common, CLOCK, release, 10e-3)
    assert wake == pytest.approx(20 * PERIOD, abs=1e-9)
    assert final == pytest.approx(1.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_time_of_a_decay(sign):
    release = 10e-6
    tau = 8e-6
    time = fine_time(160e-6)
    elapsed = np.clip(time - release, 0, None)
    common = 1.5 + sign * 0.2 * np.exp(-elapsed / tau)
    wake, _ = wakeup_post.wake_time(time, common, CLOCK, release, 10e-3)
    exact = tau * math.log(0.2 / 10e-3)
    assert exact - 2 * PERIOD < wake < exact + 2 * PERIOD


def test_wake_time_fails_while_still_moving():
    release = 10e-6
    time = fine_time(100e-6)
    common = 1.5 + 2e3 * np.clip(time - release, 0, None)
    with pytest.raises(waveform.MeasurementError):
        wakeup_post.wake_time(time, common, CLOCK, release, 10e-3)


def test_wakeup_record_without_outputs_fails(tmp_path):
    time = fine_time(100e-6)
    write_record(tmp_path / "wakeup.txt", {"time": time, "v(outp)": time})
    with pytest.raises(waveform.MeasurementError, match="no column"):
        waveform.read_wrdata(tmp_path / "wakeup.txt", ["v(outp)", "v(outn)"])
