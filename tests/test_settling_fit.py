# ----------------------------------------------------------------------------
# test_settling_fit.py  tone fits over windows that open before settling
# ----------------------------------------------------------------------------

import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import ladder_design
import mismatch_post
import response_bench
import response_post
from signals import CLOCK, fine_time, write_record

PERIOD = 1.0 / CLOCK
CASES = Path(__file__).resolve().parent / "cases"
ROOT = ladder_design.ROOT
CAPS = ROOT / ladder_design.CAPS_FILE
TONES = (2e3, 8e3)


def tones_in(time):
    return 0.424 * np.sin(2 * np.pi * 2e3 * time) + 0.424 * np.sin(2 * np.pi * 8e3 * time)


def ladder_output(coefficients, source):
    """V3 of the ladder equations, one value a clock period, from rest."""
    c = coefficients
    first = second = third = 0.0
    output = []
    for value in source:
        second = second + c["c_12"] * first + c["c_32"] * third
        first = (1 + c["c_11"]) * first + c["c_in1"] * value + c["c_21"] * second
        third = (1 + c["c_33"]) * third + c["c_23"] * second
        output.append(third)
    return np.array(output)


def ladder_record(coefficients, periods=257):
    """Tones switched on at zero, output held for a clock period, with an
    offset and a half-clock chopper ripple."""
    time = fine_time((periods - 0.05) * PERIOD)
    index = np.floor(time / PERIOD + 1e-9).astype(int)
    output = ladder_output(coefficients, tones_in(np.arange(periods) * PERIOD))
    held = output[index] + 2e-3 + 1e-3 * (-1.0) ** index
    source = tones_in(time)
    return {"time": time, "v(srcp)": 1.5 + source / 2, "v(srcn)": 1.5 - source / 2,
            "v(outp)": 1.5 + held / 2, "v(outn)": 1.5 - held / 2}


def nominal_db(coefficients):
    return 20 * np.log10(np.abs(ladder_design.node_gains(coefficients, TONES)[2]))


def drawn():
    return ladder_design.coefficients_from_caps(ladder_design.read_caps(CAPS))


# ----------------------------------------------------------------------------
# Ladder poles
# ----------------------------------------------------------------------------

def test_poles_of_the_drawn_ladder_are_those_designed():
    poles = response_post.ladder_poles(CAPS)
    designed = 1 / np.roots(ladder_design.ldi_denominator()[::-1])
    assert np.all(np.abs(poles) < 1)
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(designed), abs=2e-3)


def test_complex_pair_decays_with_97_us():
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(np.abs(poles.imag))]
    assert -PERIOD / math.log(abs(pair)) == pytest.approx(97e-6, rel=0.02)


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def test_fit_reads_the_ladder_gains_from_period_72():
    coefficients = drawn()
    record = ladder_record(coefficients)
    poles = response_post.ladder_poles(CAPS)
    fitted = response_post.gains(record, CLOCK, TONES, 72 * PERIOD, 200 * PERIOD, 0.4, poles)
    assert [fitted[tone] for tone in TONES] == pytest.approx(nominal_db(coefficients), abs=1e-6)


def test_without_the_fit_period_72_is_too_early():
    record = ladder_record(drawn())
    plain = response_post.gains(record, CLOCK, TONES, 72 * PERIOD, 200 * PERIOD, 0.4)
    late = response_post.gains(record, CLOCK, TONES, 128 * PERIOD, 256 * PERIOD, 0.4)
    assert abs(plain[8e3] - late[8e3]) > 0.05


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_fit_holds_with_poles_off_nominal(scale):
    coefficients = {name: value * scale for name, value in drawn().items()}
    coefficients["c_in1"] = drawn()["c_in1"]
    record = ladder_record(coefficients)
    poles = response_post.ladder_poles(CAPS)
    fitted = response_post.gains(record, CLOCK, TONES, 72 * PERIOD, 200 * PERIOD, 0.4, poles)
    assert [fitted[tone] for tone in TONES] == pytest.approx(nominal_db(coefficients), abs=0.005)


# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------

def settling_supply_record(level, hold_phase):
    """Offset settling through the ladder modes as a staircase with a
    within-period shape, and a tone from period 20 to 84."""
    time = fine_time(150 * PERIOD)
    poles = response_post.ladder_poles(CAPS)
    real, pair = poles[np.argmin(np.abs(poles.imag))].real, poles[np.argmax(poles.imag)]
    index = np.maximum(np.floor(time / PERIOD - hold_phase + 1e-9), 0)
    trend = 2e-3 * (1 - 0.6 * real ** index - 0.4 * np.real(pair ** index * (1 + 0.8j)))
    chopper = (-1.0) ** np.floor(time / PERIOD + 1e-9)
    trend *= 1 + 0.3 * np.sin(2 * np.pi * time / PERIOD) ** 3 + 0.2 * chopper
    onset, length = 20 * PERIOD, 64 * PERIOD
    inside = (time >= onset) & (time < onset + length)
    tone = np.where(inside, level * np.sin(2 * np.pi * 20e3 * (time - onset)), 0.0)
    return time, trend + tone


@pytest.mark.parametrize("hold_phase", [0.0, 0.37, 0.8])
def test_rejection_fit_removes_the_settling_trend(hold_phase):
    time, difference = settling_supply_record(5e-6, hold_phase)
    poles = response_post.ladder_poles(CAPS)
    start, stop = 20 * PERIOD, 84 * PERIOD
    fitted = mismatch_post.rejection_db(time, difference, 20e3, 0.05, start, stop, poles)
    plain = mismatch_post.rejection_db(time, difference, 20e3, 0.05, start, stop)
    assert fitted == pytest.approx(20 * math.log10(0.05 / 5e-6), abs=1e-6)
    assert abs(plain - fitted) > 1


def test_rejection_fit_equals_the_plain_tone_once_settled():
    time = fine_time(70 * PERIOD)
    difference = 1e-3 + 20e-6 * np.sin(2 * np.pi * 20e3 * time + 0.4)
    poles = response_post.ladder_poles(CAPS)
    fitted = mismatch_post.rejection_db(time, difference, 20e3, 0.05, 0, 64 * PERIOD, poles)
    plain = mismatch_post.rejection_db(time, difference, 20e3, 0.05, 0, 64 * PERIOD)
    assert fitted == pytest.approx(plain, abs=1e-6)


def test_fitted_offset_is_the_settled_level():
    time = fine_time(70 * PERIOD)
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    ringing = 1e-3 * np.real(pair ** index * (1 - 0.5j))
    difference = -0.2e-3 + ringing + 1.2e-3 * (-1.0) ** index
    fitted = mismatch_post.offset_mv(time, difference, CLOCK, 2 * PERIOD, 32, poles)
    plain = mismatch_post.offset_mv(time, difference, CLOCK, 2 * PERIOD, 32)
    assert fitted == pytest.approx(0.2, abs=1e-6)
    assert abs(plain - fitted) > 0.1


# ----------------------------------------------------------------------------
# Transistor records at tt
# ----------------------------------------------------------------------------

def held_response_case():
    """Record rebuilt from the held output samples and the bench's tones."""
    output = np.loadtxt(CASES / "response_tt_held.csv", delimiter=",", comments="#", skiprows=3)[:, 1]
    time = fine_time(len(output) * PERIOD)
    held = output[np.minimum(np.floor(time / PERIOD + 1e-9).astype(int), len(output) - 1)]
    source = tones_in(time)
    return {"time": time, "v(srcp)": 1.5 + source / 2, "v(srcn)": 1.5 - source / 2,
            "v(outp)": 1.5 + held / 2, "v(outn)": 1.5 - held / 2}


def test_short_window_fit_agrees_with_the_long_record():
    record = held_response_case()
    poles = response_post.ladder_poles(CAPS)
    short = response_post.gains(record, CLOCK, TONES, 72 * PERIOD, 200 * PERIOD, 0.4, poles)
    long_fit = response_post.gains(record, CLOCK, TONES, 128 * PERIOD, 256 * PERIOD, 0.4, poles)
    long_plain = response_post.gains(record, CLOCK, TONES, 128 * PERIOD, 256 * PERIOD, 0.4)
    short_plain = response_post.gains(record, CLOCK, TONES, 72 * PERIOD, 200 * PERIOD, 0.4)
    for tone in TONES:
        assert short[tone] == pytest.approx(long_fit[tone], abs=0.001)
        assert short[tone] == pytest.approx(long_plain[tone], abs=0.02)
    assert abs(short_plain[8e3] - long_plain[8e3]) > 0.1


def mismatch_case():
    output = np.loadtxt(CASES / "mismatch_tt_sample1.csv", comments="#", skiprows=4)
    return np.arange(len(output)) * PERIOD / 16, output


def test_fitted_offset_of_a_ringing_window_matches_the_late_mean():
    time, difference = mismatch_case()
    poles = response_post.ladder_poles(CAPS)
    early = mismatch_post.offset_mv(time, difference, CLOCK, 102 * PERIOD, 32, poles)
    early_plain = mismatch_post.offset_mv(time, difference, CLOCK, 102 * PERIOD, 32)
    late_plain = mismatch_post.offset_mv(time, difference, CLOCK, 228 * PERIOD, 32)
    assert early == pytest.approx(late_plain, abs=0.02)
    assert early_plain - late_plain > 1


@pytest.mark.parametrize("level", [2e-6, 50e-6])
def test_tone_added_to_the_power_up_ringing_is_recovered(level):
    time, difference = mismatch_case()
    poles = response_post.ladder_poles(CAPS)
    start, stop = 20 * PERIOD, 84 * PERIOD
    held = np.floor(time / PERIOD + 1e-9) * PERIOD
    inside = (held >= start) & (held < stop)
    tone = np.where(inside, level * np.sin(2 * np.pi * 20e3 * (held - start)), 0.0)
    exact = mismatch_post.rejection_db(time, tone, 20e3, 0.05, start, stop)
    fitted = mismatch_post.rejection_db(time, difference + tone, 20e3, 0.05, start, stop, poles)
    plain = mismatch_post.rejection_db(time, difference + tone, 20e3, 0.05, start, stop)
    assert fitted == pytest.approx(exact, abs=0.2)
    assert abs(plain - exact) > 10


# ----------------------------------------------------------------------------
# Bench entries
# ----------------------------------------------------------------------------

def post_command(bench):
    config = tomllib.loads((ROOT / "signoff/baritone.toml").read_text())
    entry = next(item for item in config["bench"] if item["name"] == bench)
    if "post" in entry:
        words = shlex.split(entry["post"])
    else:
        # a command bench that runs its post script itself
        assert entry["command"] == "python3 scripts/response_bench.py"
        words = list(response_bench.POST)
    options = {word[2:]: float(value) for word, value in zip(words, words[1:]) if word.startswith("--")}
    return [sys.executable] + words[1:], options


def deck_stop(bench):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+(\S+?)m\s", text, re.MULTILINE).group(1)
    return float(stop) * 1e-3


def deck_periods(bench, name):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    return int(re.search(rf"^\.param\s+{name}\s*=\s*{{(\d+)\*period}}", text, re.MULTILINE).group(1))


def run_post(command, record):
    done = subprocess.run(command + ["--record", str(record)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.split("\n") if " = " in line)}


def test_response_entry_reads_a_ladder_record(tmp_path):
    command, options = post_command("response")
    assert options["stop"] - options["start"] == pytest.approx(128 * PERIOD)
    assert deck_stop("response") >= options["stop"]
    record = ladder_record(drawn(), periods=202)
    write_record(tmp_path / "response.txt", record)
    figures = run_post(command, tmp_path / "response.txt")
    assert figures["gain_2k_err_db"] == pytest.approx(0, abs=1e-4)
    assert figures["atten_8k_db"] == pytest.approx(-np.diff(nominal_db(drawn()))[0], abs=1e-4)


def test_mismatch_entry_matches_the_deck_and_reads_a_record(tmp_path):
    command, options = post_command("mismatch")
    for option, name in (("vdd-start", "vdd_start"), ("gnd-start", "gnd_start"), ("offset-start", "offset_start")):
        assert options[option] == pytest.approx(deck_periods("mismatch", name) * PERIOD)
    assert deck_stop("mismatch") >= options["offset-start"] + options["offset-periods"] * PERIOD

    time = fine_time(deck_stop("mismatch"))
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    difference = 0.2e-3 + 50e-3 * np.real(pair ** index * (1 - 0.5j)) + 1.2e-3 * (-1.0) ** index
    length = options["tone-periods"] / 20e3
    for start, level in ((options["vdd-start"], 20e-6), (options["gnd-start"], 2e-6)):
        inside = (time >= start) & (time < start + length)
        difference += np.where(inside, level * np.sin(2 * np.pi * 20e3 * (time - start)), 0.0)
    write_record(tmp_path / "mismatch.txt", {"time": time, "v(outp)": 1.5 + difference / 2,
                                             "v(outn)": 1.5 - difference / 2})
    figures = run_post(command, tmp_path / "mismatch.txt")
    assert figures["offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["psrr_vdd_db"] == pytest.approx(20 * math.log10(0.05 / 20e-6), abs=0.01)
    assert figures["psrr_gnd_db"] == pytest.approx(20 * math.log10(0.05 / 2e-6), abs=0.01)
