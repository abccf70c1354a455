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

import fullscale_post
import ladder_design
import ladder_modes
import mismatch_post
import model_run
import response_bench
import response_post
import waveform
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


def psrr_db(time, difference, start, poles=()):
    fit = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(start, 64)], poles)
    return mismatch_post.rejection_db(fit["tones"][0], 0.05)


@pytest.mark.parametrize("hold_phase", [0.0, 0.37, 0.8])
def test_rejection_fit_removes_the_settling_trend(hold_phase):
    time, difference = settling_supply_record(5e-6, hold_phase)
    poles = response_post.ladder_poles(CAPS)
    fitted = psrr_db(time, difference, 20 * PERIOD, poles)
    plain = psrr_db(time, difference, 20 * PERIOD)
    assert fitted == pytest.approx(20 * math.log10(0.05 / 5e-6), abs=1e-6)
    assert abs(plain - fitted) > 1


def test_rejection_fit_equals_the_plain_tone_once_settled():
    time = fine_time(70 * PERIOD)
    difference = 1e-3 + 20e-6 * np.sin(2 * np.pi * 20e3 * time + 0.4)
    poles = response_post.ladder_poles(CAPS)
    assert psrr_db(time, difference, 0, poles) == pytest.approx(psrr_db(time, difference, 0), abs=1e-6)


def test_fitted_offset_is_the_settled_level():
    time = fine_time(70 * PERIOD)
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    ringing = 1e-3 * np.real(pair ** index * (1 - 0.5j))
    tone = 30e-6 * np.sin(2 * np.pi * 20e3 * (time - 2 * PERIOD))
    difference = -0.2e-3 + ringing + 1.2e-3 * (-1.0) ** index + tone
    fitted = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(2 * PERIOD, 64)], poles)
    plain = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(2 * PERIOD, 64)])
    assert fitted["level"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert abs(fitted["tones"][0]) == pytest.approx(30e-6, rel=1e-6)
    assert abs(plain["level"] - fitted["level"]) > 0.05e-3


# ----------------------------------------------------------------------------
# Full scale
# ----------------------------------------------------------------------------

def model_fullscale(folder, periods):
    """Model record at the fullscale deck's amplitude, each line held from the
    CLK rise before it (the model's clock rises at half periods), at 64 points
    a period."""
    text = (ROOT / "benches/fullscale.sp").read_text()
    amplitude = float(re.search(r"^\.param\s+amplitude\s*=\s*(\S+)", text, re.MULTILINE).group(1))
    record = model_run.run_tones({}, folder, [(1e3, 2 * amplitude)], periods)
    difference = record["outp"] - record["outn"]
    time = np.arange(64 * periods) * PERIOD / 64
    line = np.clip(np.floor(time / PERIOD - 0.5 + 1e-9).astype(int), 0, periods - 1)
    return time, difference[line]


def test_model_record_reads_its_settled_thd_from_the_bench_window(tmp_path):
    _, options = post_command("fullscale")
    time, held = model_fullscale(tmp_path, 1280)
    poles = response_post.ladder_poles(CAPS)

    def window(start, poles=()):
        return fullscale_post.distortion(time, held, 1e3, CLOCK, start, start + 256 * PERIOD, poles)

    nominal, spread = ladder_modes.pole_spread(lambda moved: window(options["start"], moved), poles)
    settled = window(1024 * PERIOD)["thd_pct"]
    assert nominal["thd_pct"] == pytest.approx(settled, abs=0.001)
    assert spread["thd_pct"] < fullscale_post.THD_SPREAD_BOUND_PCT
    assert window(128 * PERIOD)["thd_pct"] > 0.02
    assert window(options["start"])["thd_pct"] > 0.5


# ----------------------------------------------------------------------------
# Schematic records at tt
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
    early = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(70 * PERIOD, 64)], poles)
    early_plain = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(70 * PERIOD, 64)])
    late_plain = difference[(time >= 228 * PERIOD) & (time < 260 * PERIOD)].mean()
    assert 1e3 * early["level"] == pytest.approx(1e3 * late_plain, abs=0.02)
    assert 1e3 * abs(early_plain["level"] - late_plain) > 1


@pytest.mark.parametrize("level", [2e-6, 50e-6])
def test_tone_added_to_the_power_up_ringing_is_recovered(level):
    time, difference = mismatch_case()
    poles = response_post.ladder_poles(CAPS)
    start, stop = 20 * PERIOD, 84 * PERIOD
    held = np.floor(time / PERIOD + 1e-9) * PERIOD
    inside = (held >= start) & (held < stop)
    tone = np.where(inside, level * np.sin(2 * np.pi * 20e3 * (held - start)), 0.0)
    exact = psrr_db(time, tone, start)
    fitted = psrr_db(time, difference + tone, start, poles)
    plain = psrr_db(time, difference + tone, start)
    assert fitted == pytest.approx(exact, abs=0.2)
    assert abs(plain - exact) > 10


# ----------------------------------------------------------------------------
# Extracted-core records at tt
# ----------------------------------------------------------------------------

def case_values(name):
    lines = [line for line in (CASES / name).read_text().split("\n") if line and not line.startswith("#")]
    return np.array([float(line.split(",")[-1]) for line in lines[1:]])


def mismatch_record(lead, sample):
    output = case_values(f"mismatch_tt_lead{lead}_sample{sample}.csv")
    return np.arange(len(output)) * PERIOD / 16, output


def quiet_level(time, difference, start, periods):
    """Settled level of a stretch without tones, from a fit of the constant
    and the plain ladder modes at each sampling phase. With the ringing down
    to about a millivolt the modes' first-order terms are not needed, and in
    so short a stretch they would take up part of the level."""
    poles = response_post.ladder_poles(CAPS)
    samples = waveform.uniform(time, difference, start, start + periods * PERIOD, 64 * periods)
    blocks = samples.reshape(-1, 128)
    elapsed = 2 * np.arange(len(blocks))
    real, pair = poles[np.argmin(np.abs(poles.imag))].real, poles[np.argmax(poles.imag)]
    basis = np.column_stack([np.ones(len(blocks)), real ** elapsed, (pair ** elapsed).real, (pair ** elapsed).imag])
    coefficients, *_ = np.linalg.lstsq(basis, blocks, rcond=None)
    return coefficients[0].mean()


def mismatch_figures(lead, sample):
    time, difference = mismatch_record(lead, sample)
    poles = response_post.ladder_poles(CAPS)
    return mismatch_post.fitted_figures(time, difference, lead * PERIOD, (lead + 64) * PERIOD, 64, poles)


@pytest.mark.parametrize("sample", [1, 2])
def test_mismatch_lead_in_passes_the_check_and_agrees_with_later_windows(sample):
    lead = deck_periods("mismatch", "vdd_start")
    figures = mismatch_figures(lead, sample)
    mismatch_post.check(figures)

    # the quiet stretch after the ground window, and the record whose tones start at period 20
    time, difference = mismatch_record(12, sample)
    quiet = 1e3 * abs(quiet_level(time, difference, 140 * PERIOD, 32))
    later = mismatch_figures(20, sample)
    assert figures["offset_mv"] == pytest.approx(quiet, rel=mismatch_post.OFFSET_SPREAD_BOUND_PCT / 100)
    for name in ("psrr_vdd_db", "psrr_gnd_db"):
        assert figures[name] == pytest.approx(later[name], abs=mismatch_post.PSRR_SPREAD_BOUND_DB)


@pytest.mark.parametrize("sample", [1, 2])
def test_quiet_stretches_of_both_records_agree(sample):
    levels = []
    for lead in (12, 20):
        time, difference = mismatch_record(lead, sample)
        levels.append(quiet_level(time, difference, (lead + 128) * PERIOD, 32))
    assert levels[0] == pytest.approx(levels[1], abs=1e-6)


def test_offset_from_the_vdd_window_alone_misses_the_quiet_level():
    time, difference = mismatch_record(12, 1)
    poles = response_post.ladder_poles(CAPS)
    alone = mismatch_post.supply_fit(time, difference, 20e3, CLOCK, [(12 * PERIOD, 64)], poles)
    quiet = quiet_level(time, difference, 140 * PERIOD, 32)
    assert abs(alone["level"] - quiet) > 0.05 * abs(quiet)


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


def run_post(command, record, passes=True):
    done = subprocess.run(command + ["--record", str(record)], capture_output=True, text=True, cwd=ROOT)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.split("\n") if " = " in line)}
    return figures, done.stdout


def test_response_lead_in_passes_the_check_on_the_recorded_case():
    """The bench's window, from its shortened lead-in, read on the recorded
    tt case: each tone's spread over the shifted poles stays within the
    bound, and the gains agree with a window that starts at period 128."""
    _, options = post_command("response")
    record = held_response_case()
    poles = response_post.ladder_poles(CAPS)
    nominal, spread = ladder_modes.pole_spread(
        lambda moved: response_post.gains(record, CLOCK, TONES, options["start"], options["stop"], 0.4, moved),
        poles)
    later = response_post.gains(record, CLOCK, TONES, 128 * PERIOD, 256 * PERIOD, 0.4, poles)
    for tone in TONES:
        assert spread[tone] < response_post.SPREAD_BOUND_DB
        assert nominal[tone] == pytest.approx(later[tone], abs=response_post.SPREAD_BOUND_DB)


def test_response_entry_reads_a_ladder_record(tmp_path):
    command, options = post_command("response")
    assert options["stop"] - options["start"] == pytest.approx(128 * PERIOD)
    assert options["stop"] <= deck_stop("response") < options["stop"] + PERIOD
    record = ladder_record(drawn(), periods=math.ceil(deck_stop("response") / PERIOD))
    write_record(tmp_path / "response.txt", record)
    figures, _ = run_post(command, tmp_path / "response.txt")
    assert figures["gain_2k_err_db"] == pytest.approx(0, abs=1e-4)
    assert figures["atten_8k_db"] == pytest.approx(-np.diff(nominal_db(drawn()))[0], abs=1e-4)
    assert figures["gain_2k_fit_spread_db"] < 0.01
    assert figures["atten_8k_fit_spread_db"] < 0.01


def test_mismatch_entry_matches_the_deck_and_reads_a_record(tmp_path):
    command, options = post_command("mismatch")
    length = options["tone-periods"] / 20e3
    assert length == pytest.approx(64 * PERIOD)
    assert options["vdd-start"] == pytest.approx(deck_periods("mismatch", "vdd_start") * PERIOD)
    assert options["gnd-start"] == pytest.approx(deck_periods("mismatch", "gnd_start") * PERIOD)
    assert options["gnd-start"] == pytest.approx(options["vdd-start"] + length)
    assert options["gnd-start"] + length <= deck_stop("mismatch") < options["gnd-start"] + length + PERIOD

    time = fine_time(deck_stop("mismatch"))
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    difference = 0.2e-3 + 1e-3 * np.real(pair ** index * (1 - 0.5j)) + 1.2e-3 * (-1.0) ** index
    for start, level in ((options["vdd-start"], 20e-6), (options["gnd-start"], 2e-6)):
        inside = (time >= start) & (time < start + length)
        difference += np.where(inside, level * np.sin(2 * np.pi * 20e3 * (time - start)), 0.0)
    write_record(tmp_path / "mismatch.txt", {"time": time, "v(outp)": 1.5 + difference / 2,
                                             "v(outn)": 1.5 - difference / 2})
    figures, _ = run_post(command, tmp_path / "mismatch.txt")
    assert figures["offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["psrr_vdd_db"] == pytest.approx(20 * math.log10(0.05 / 20e-6), abs=0.01)
    assert figures["psrr_gnd_db"] == pytest.approx(20 * math.log10(0.05 / 2e-6), abs=0.01)


def test_fullscale_entry_matches_the_deck_and_reads_a_record(tmp_path):
    command, options = post_command("fullscale")
    assert options["stop"] - options["start"] == pytest.approx(256 * PERIOD)
    assert options["stop"] <= deck_stop("fullscale") < options["stop"] + PERIOD

    time = fine_time(deck_stop("fullscale"))
    poles = response_post.ladder_poles(CAPS)
    pair = poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    tone = np.sqrt(2) * np.sin(2 * np.pi * 1e3 * index * PERIOD)
    third = 1e-4 * np.sqrt(2) * np.sin(2 * np.pi * 3e3 * index * PERIOD)
    difference = tone + third + 20e-3 * np.real(pair ** index * (1 - 0.5j))
    write_record(tmp_path / "fullscale.txt", {"time": time, "v(outp)": 1.5 + difference / 2,
                                              "v(outn)": 1.5 - difference / 2})
    figures, _ = run_post(command, tmp_path / "fullscale.txt")
    assert figures["thd_pct"] == pytest.approx(0.01, abs=5e-4)
    assert figures["fundamental_vrms"] == pytest.approx(1.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Pole check
# ----------------------------------------------------------------------------

def off_nominal_ringing(time, amplitude, shift=0.01):
    """Power-up ringing of the ladder with every pole moved to z**(1 + shift)."""
    poles = ladder_modes.shifted_poles(response_post.ladder_poles(CAPS), shift)
    real, pair = poles[np.argmin(np.abs(poles.imag))].real, poles[np.argmax(poles.imag)]
    index = np.floor(time / PERIOD + 1e-9)
    return amplitude * (0.3 * real ** index + np.real(pair ** index * (-0.2 - 1j)))


def test_shifted_poles_scale_decay_and_frequency_together():
    poles = response_post.ladder_poles(CAPS)
    moved = ladder_modes.shifted_poles(poles, 0.005)
    assert np.log(np.abs(moved)) == pytest.approx(1.005 * np.log(np.abs(poles)), rel=1e-12)
    assert np.angle(moved) == pytest.approx(1.005 * np.angle(poles), rel=1e-12)


def test_mismatch_post_fails_with_poles_off_by_one_percent(tmp_path):
    command, options = post_command("mismatch")
    length = options["tone-periods"] / 20e3
    time = fine_time(options["gnd-start"] + length)
    index = np.floor(time / PERIOD + 1e-9)

    # about ten times the power-up ringing of the recorded samples, over an offset of 10 uV
    difference = 10e-6 + off_nominal_ringing(time, 1.0) + 1e-3 * (-1.0) ** index
    for start, level in ((options["vdd-start"], 20e-6), (options["gnd-start"], 2e-6)):
        inside = (time >= start) & (time < start + length)
        difference += np.where(inside, level * np.sin(2 * np.pi * 20e3 * (time - start)), 0.0)
    write_record(tmp_path / "mismatch.txt", {"time": time, "v(outp)": 1.5 + difference / 2,
                                             "v(outn)": 1.5 - difference / 2})
    figures, output = run_post(command, tmp_path / "mismatch.txt", passes=False)
    assert "offset_mv moves by" in output
    assert "psrr" not in output.split("Error:")[1]
    assert abs(figures["offset_mv"] - 0.01) > 0.05 * 0.01


def test_check_names_the_figure_its_spread_and_its_bound():
    with pytest.raises(waveform.MeasurementError, match="psrr_gnd_db moves by 1.2 dB against a bound of 1 dB"):
        ladder_modes.check_spreads([("psrr_vdd_db", 0.3, 1.0, "dB"), ("psrr_gnd_db", 1.2, 1.0, "dB")])
    with pytest.raises(waveform.MeasurementError, match="offset_mv"):
        ladder_modes.check_spreads([("offset_mv", float("nan"), 5.0, "%")])
    ladder_modes.check_spreads([("gain_2k_err_db", 0.01, 0.01, "dB")])
