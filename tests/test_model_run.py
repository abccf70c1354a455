# ----------------------------------------------------------------------------
# test_model_run.py  model runner, tone fit and THD
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ladder_design
import model_run

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 256e3


def synthetic(samples, components, tones, offset=0.0, ripple=0.0, start=2.953125e-6):
    """Record one sample a CLK period whose differential output holds the
    given (frequency, amplitude, phase) sines, a DC offset and a half-clock
    ripple, split about 1.5 V."""
    time_s = start + np.arange(samples) / CLOCK_HZ
    differential = offset + ripple * (-1.0) ** np.arange(samples)
    for frequency, amplitude, phase in components:
        differential = differential + amplitude * np.sin(2 * np.pi * frequency * time_s + phase)
    return {"time": time_s, "outp": 1.5 + differential / 2, "outn": 1.5 - differential / 2,
            "tones": np.array(tones, dtype=float)}


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def test_gain_of_a_known_tone():
    record = synthetic(600, [(2e3, 0.45, 0.3), (8e3, 0.02, 1.0)], [2e3, 8e3],
                       offset=0.01, ripple=2e-3)
    assert model_run.tone_gain_db(record, 2e3, 0.5, 0.5e-3) == pytest.approx(
        20 * np.log10(0.9), abs=1e-9)
    assert model_run.tone_gain_db(record, 8e3, 0.5, 0.5e-3) == pytest.approx(
        20 * np.log10(0.04), abs=1e-9)


def test_window_starts_at_start():
    record = synthetic(600, [(2e3, 0.5, 0.0)], [2e3])
    # A transient before the window must not reach the fit.
    record["outp"][:100] += 0.3
    assert model_run.tone_gain_db(record, 2e3, 0.5, 100 / CLOCK_HZ) == pytest.approx(0.0, abs=1e-9)


def test_window_too_short():
    record = synthetic(300, [(1e3, 0.5, 0.0)], [1e3])
    with pytest.raises(ValueError):
        model_run.tone_gain_db(record, 1e3, 0.5, 0.5e-3)


def test_thd_of_known_harmonics():
    harmonics = [(2e3, 3e-3, 0.2), (3e3, 4e-3, 1.1), (10e3, 1e-3, 2.0)]
    record = synthetic(800, [(1e3, 1.0, 0.4)] + harmonics, [1e3], offset=-0.02, ripple=1e-3)
    expected = 100 * np.sqrt(3e-3 ** 2 + 4e-3 ** 2 + 1e-3 ** 2)
    assert model_run.thd_pct(record, 1e3, 0.5e-3) == pytest.approx(expected, rel=1e-9)


def test_thd_ignores_the_eleventh_harmonic():
    record = synthetic(800, [(1e3, 1.0, 0.0), (11e3, 0.1, 0.0)], [1e3])
    assert model_run.thd_pct(record, 1e3, 0.5e-3) < 1e-9


def test_thd_refuses_a_second_tone_on_a_harmonic():
    record = synthetic(800, [(1e3, 1.0, 0.0), (4e3, 0.1, 0.0)], [1e3, 4e3])
    with pytest.raises(ValueError):
        model_run.thd_pct(record, 1e3, 0.5e-3)


def test_thd_refuses_harmonics_past_half_the_clock():
    record = synthetic(800, [(20e3, 1.0, 0.0)], [20e3])
    with pytest.raises(ValueError):
        model_run.thd_pct(record, 20e3, 0.0)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameter_file(tmp_path):
    path = model_run.write_parameters({"A0": 1e4, "READY_EDGES": 10, "VOS": 0}, tmp_path)
    assert path == tmp_path / "model_params.svh"
    assert path.read_text() == ".A0(10000.0),\n.READY_EDGES(10),\n.VOS(0.0)\n"
    assert model_run.write_parameters({}, tmp_path).read_text() == "\n"


def test_table_parameter_round_trip(tmp_path):
    table = "-2.9 0.0291 -1 0.93 0 1 2.5 0.27"
    path = model_run.write_parameters({"A0": 9594.0, "OUTPUT_GAIN": table}, tmp_path)
    assert '.OUTPUT_GAIN("-2.9 0.0291 -1 0.93 0 1 2.5 0.27")' in path.read_text()
    params = model_run.read_parameters(path)
    assert params == {"A0": 9594.0, "OUTPUT_GAIN": table}
    assert model_run.table_pairs(params["OUTPUT_GAIN"])[1] == (-1.0, 0.93)


def test_table_parameter_refuses_a_lone_level(tmp_path):
    with pytest.raises(ValueError, match="pairs"):
        model_run.write_parameters({"OUTPUT_GAIN": "-2.0 1.0 2.0"}, tmp_path)
    with pytest.raises(ValueError, match="numbers"):
        model_run.write_parameters({"OUTPUT_GAIN": "-2.0 1.0 2.0 x"}, tmp_path)
    (tmp_path / "model_params.svh").write_text('.A0("9594")\n')
    with pytest.raises(ValueError, match="kind"):
        model_run.read_parameters(tmp_path / "model_params.svh")


def test_parameter_file_refuses_unknown_names(tmp_path):
    with pytest.raises(ValueError):
        model_run.write_parameters({"A1": 1e4}, tmp_path)
    with pytest.raises(ValueError):
        model_run.write_parameters({"GBW_HZ": float("nan")}, tmp_path)


def test_defaults_match_the_model_and_the_drawn_caps():
    text = (ROOT / "model/baritone_model.sv").read_text()
    defaults = dict(re.findall(r"parameter\s+(?:real|int|string)\s+(\w+)\s*=\s*"
                               r"([-+0-9.eE]+|\"[^\"]*\")", text))
    assert set(defaults) == set(model_run.PARAMETERS)
    for name, (_, value) in model_run.PARAMETERS.items():
        if isinstance(value, str):
            assert defaults[name] == f'"{value}"', name
        else:
            assert float(defaults[name]) == value, name
    caps = ladder_design.read_caps(ROOT / ladder_design.CAPS_FILE)
    for name, value in caps.items():
        assert model_run.PARAMETERS[name.upper()][1] == pytest.approx(value, rel=1e-6), name


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def test_ideal_model_matches_the_nominal_response(tmp_path):
    ideal = {"A0": 1e9, "GBW_HZ": 1e12, "VOS": 0.0}
    record = model_run.run_tones(ideal, tmp_path, [(2e3, 0.5), (8e3, 0.5)], 400)
    assert len(record["time"]) == 400
    for frequency in (2e3, 8e3):
        gain = model_run.tone_gain_db(record, frequency, 0.5, 1e-3)
        assert gain == pytest.approx(ladder_design.nominal_gain_db(frequency), abs=0.05)


@pytest.mark.parametrize("table", ["2.0 1.0 -2.0 1.0", "-2.0 1.0 2.0 0.0", "0.5 1.0 2.0 1.0"])
def test_failed_run_raises(tmp_path, table):
    # Levels that fall, a share at zero and a table that misses zero output
    with pytest.raises(RuntimeError, match="OUTPUT_GAIN"):
        model_run.run_tones({"OUTPUT_GAIN": table}, tmp_path, [(1e3, 0.1)], 20)


def test_output_stops_at_the_end_of_the_table(tmp_path):
    record = model_run.run_tones({"OUTPUT_GAIN": "-1.0 1.0 0.8 1.0"}, tmp_path, [(1e3, 2.0)], 600)
    differential = record["outp"] - record["outn"]
    assert differential.max() == pytest.approx(0.8, abs=1e-6)
    assert differential.min() == pytest.approx(-1.0, abs=1e-6)
    assert model_run.thd_pct(record, 1e3, 1e-3) > 5.0


def test_a_flat_share_scales_the_gain(tmp_path):
    # A share of 0.01 everywhere is an op-amp of a hundredth of A0.
    params = {"A0": 1e4, "GBW_HZ": 1e12, "VOS": 0.0, "OUTPUT_GAIN": "-3.0 0.01 3.0 0.01"}
    record = model_run.run_tones(params, tmp_path, [(2e3, 0.5), (8e3, 0.5)], 400)
    for frequency in (2e3, 8e3):
        gain = model_run.tone_gain_db(record, frequency, 0.5, 1e-3)
        assert gain == pytest.approx(finite_gain_db(frequency, 100.0), abs=2e-3)


def finite_gain_db(frequency, gain):
    """Ideal ladder of the drawn caps with an op-amp gain in each integrator.

    A transfer ends with v_out (1 + 1 / (A0 beta)) = v_old (1 + 1 / A0) plus
    the branch charge over CI, beta being CI over CI and its branches.
    """
    caps = ladder_design.read_caps(ROOT / ladder_design.CAPS_FILE)
    c = ladder_design.coefficients_from_caps(caps)
    fed = {"ci1": ("c_in1", "c_11", "c_21"), "ci2": ("c_12", "c_32"), "ci3": ("c_23", "c_33")}
    start = {name: 1 + (caps[name] + sum(caps[b] for b in branches)) / (caps[name] * gain)
             for name, branches in fed.items()}
    hold = 1 + 1 / gain
    w = np.exp(-2j * np.pi * frequency / CLOCK_HZ)
    matrix = np.array([
        [start["ci1"] - (hold + c["c_11"]) * w, -c["c_21"], 0],
        [-w * c["c_12"], start["ci2"] - hold * w, -w * c["c_32"]],
        [0, -c["c_23"], start["ci3"] - (hold + c["c_33"]) * w]])
    nodes = np.linalg.solve(matrix, [c["c_in1"], 0, 0])
    return 20 * np.log10(abs(nodes[2]))


def test_finite_gain_matches_the_charge_equations(tmp_path):
    record = model_run.run_tones({"A0": 100.0, "GBW_HZ": 1e12, "VOS": 0.0}, tmp_path,
                                 [(2e3, 0.5), (8e3, 0.5)], 400)
    for frequency in (2e3, 8e3):
        gain = model_run.tone_gain_db(record, frequency, 0.5, 1e-3)
        assert gain == pytest.approx(finite_gain_db(frequency, 100.0), abs=2e-3)
        assert gain < ladder_design.nominal_gain_db(frequency) - 0.3


def test_offset_is_chopped(tmp_path):
    record = model_run.run_tones({"VOS": 5e-3}, tmp_path, [(1e3, 0.0)], 300)
    differential = (record["outp"] - record["outn"])[200:]
    alternating = differential * (-1.0) ** np.arange(len(differential))
    assert abs(differential.mean()) < 1e-5
    assert 1e-3 < abs(alternating.mean()) < 20e-3


def test_power_down_and_wake_up(tmp_path):
    (tmp_path / "model_params.svh").write_text("")
    sources = [ROOT / name for name in ("model/baritone_model.sv", "rtl/baritone_ctrl.sv",
                                        "model/tb_model_power.sv")]
    executable = tmp_path / "tb_model_power.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(executable),
                    "-s", "tb_model_power"] + [str(path) for path in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(executable)], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    assert result.stdout.strip().splitlines()[-1] == "failures = 0", result.stdout
