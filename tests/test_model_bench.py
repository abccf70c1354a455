# ----------------------------------------------------------------------------
# test_model_bench.py  noise folding, noise sum and run reading of the model bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import ladder_design
import model_bench
from model_bench import BenchError

CAPS = ladder_design.read_caps(ladder_design.ROOT / ladder_design.CAPS_FILE)
FREQUENCY = np.logspace(0, 7, 141)
CHOP_HZ = 128e3


def white(level):
    return np.full_like(FREQUENCY, level)


# ----------------------------------------------------------------------------
# Chopper folding
# ----------------------------------------------------------------------------

def test_white_noise_comes_back_unchanged():
    folded = model_bench.chopped_density(FREQUENCY, white(20e-9), [1e3, 3e3])
    assert np.sqrt(folded) == pytest.approx([20e-9, 20e-9], rel=1e-9)


def test_flicker_below_the_chopper_is_removed():
    # 1/f corner at 1 kHz: twice the white power at 1 kHz with the chopper
    # held, and the white power plus about 1% from 127 and 129 kHz with it on.
    density = 20e-9 * np.sqrt(1 + 1e3 / FREQUENCY)
    folded = model_bench.chopped_density(FREQUENCY, density, 1e3)[0]
    expected = (20e-9) ** 2 * (1 + (2 / math.pi) ** 2 * (1e3 / 127e3 + 1e3 / 129e3))
    assert folded == pytest.approx(expected, rel=2e-3)


def test_first_harmonic_weight_is_four_over_pi_squared():
    # Noise only around 128 kHz: 10x the white power in a band that holds
    # f_chop - 1 kHz and f_chop + 1 kHz alike.
    density = white(1e-9)
    bump = (FREQUENCY > 100e3) & (FREQUENCY < 160e3)
    density[bump] = math.sqrt(10) * 1e-9
    folded = model_bench.chopped_density(FREQUENCY, density, 1e3)[0]
    first = 2 * (2 / math.pi) ** 2
    assert folded == pytest.approx(1e-18 * (1 + 9 * first), rel=0.02)


def test_folding_needs_a_spectrum_past_the_chopper():
    with pytest.raises(ValueError):
        model_bench.chopped_density(np.logspace(0, 5, 51), np.full(51, 1e-8), 1e3)


def test_density_below_the_spectrum_fails():
    with pytest.raises(ValueError):
        model_bench.density_at(FREQUENCY, white(1e-8), 0.5)


# ----------------------------------------------------------------------------
# Noise sum
# ----------------------------------------------------------------------------

def test_injection_into_int1_matches_the_ladder_input():
    coefficients = ladder_design.coefficients_from_caps(CAPS)
    frequency = np.array([100.0, 2e3, 8e3])
    gains = model_bench.injection_gains(coefficients, frequency)
    ladder = ladder_design.node_gains(coefficients, frequency)[2]
    assert gains[0] * coefficients["c_in1"] == pytest.approx(ladder, rel=1e-9)


def test_injection_gains_solve_the_ladder_equations():
    c = ladder_design.coefficients_from_caps(CAPS)
    frequency = np.array([50.0, 3e3, 30e3])
    gains = model_bench.injection_gains(c, frequency)
    for index, f in enumerate(frequency):
        w = np.exp(-2j * np.pi * f / 256e3)
        matrix = np.array([[1 - (1 + c["c_11"]) * w, -c["c_21"], 0],
                           [-w * c["c_12"], 1 - w, -w * c["c_32"]],
                           [0, -c["c_23"], 1 - (1 + c["c_33"]) * w]])
        expected = np.linalg.inv(matrix)[2]
        assert gains[:, index] == pytest.approx(expected, rel=1e-9)


def test_ktc_density_by_hand():
    caps = dict(CAPS)
    fed = caps["c_in1"] + caps["c_11"] + caps["c_21"]
    expected = 4 * 1.380649e-23 * 300 * fed / caps["ci1"] ** 2 * 2 / 256e3
    assert model_bench.ktc_densities(caps, 300)[0] == pytest.approx(expected, rel=1e-12)


def test_ktc_scales_with_temperature_and_inverse_capacitance():
    smaller = {name: value / 10 for name, value in CAPS.items()}
    base = model_bench.ktc_densities(CAPS, 300)
    assert model_bench.ktc_densities(CAPS, 600) == pytest.approx(2 * base)
    assert model_bench.ktc_densities(smaller, 300) == pytest.approx(10 * base)


def test_output_power_of_int1_near_dc_is_the_input_path():
    # The ladder's DC gain is unity, so a unit injection into int1 reaches
    # the output as 1 / a_in.
    a_in = CAPS["c_in1"] / CAPS["ci1"]
    density = 1e-15

    def injected(frequency):
        rows = np.zeros((3, len(frequency)))
        rows[0] = density
        return rows

    power = model_bench.output_power(CAPS, injected, band=(20.0, 40.0))
    assert power == pytest.approx(density * 20 / a_in ** 2, rel=5e-3)


def test_opamp_factor_at_dc_is_the_branch_sum():
    factors = model_bench.opamp_factors(CAPS, np.array([0.0]))[:, 0]
    sums = [(CAPS["c_in1"] + CAPS["c_11"] + CAPS["c_21"]) / CAPS["ci1"],
            (CAPS["c_12"] + CAPS["c_32"]) / CAPS["ci2"],
            (CAPS["c_23"] + CAPS["c_33"]) / CAPS["ci3"]]
    assert factors == pytest.approx(np.square(sums), rel=1e-12)


def test_noise_powers_add_op_amps_and_ktc():
    quiet, none, thermal = model_bench.noise_powers(CAPS, lambda f: np.zeros_like(f), 300)
    assert quiet == 0 and none == 0
    loud, _, same = model_bench.noise_powers(CAPS, lambda f: np.full_like(f, 1e-15), 300)
    twice, _, _ = model_bench.noise_powers(CAPS, lambda f: np.full_like(f, 2e-15), 300)
    assert same == thermal
    assert twice == pytest.approx(2 * loud)


# ----------------------------------------------------------------------------
# Sampled wideband noise
# ----------------------------------------------------------------------------

def sampled_white_rise(pole_hz, clock_hz, steps, clocks, seed, band=(20.0, 4000.0), chunk=4096):
    """In-band density of a unit white noise run through a single pole and
    sampled once a clock, over the density of the noise itself.

    The noise is simulated on a grid of steps points a clock. Each clock's
    samples reach the pole's state at the clock's end through fixed weights,
    so they are summed as one product per chunk of clocks."""
    rng = np.random.default_rng(seed)
    step_s = 1 / (clock_hz * steps)
    decay = math.exp(-2 * math.pi * pole_hz * step_s)
    weights = ((1 - decay) * decay ** np.arange(steps - 1, -1, -1)).astype(np.float32)
    drive = np.concatenate([rng.standard_normal((chunk, steps), dtype=np.float32) @ weights
                            for _ in range(clocks // chunk)]).astype(float)
    drive *= math.sqrt(1 / (2 * step_s))

    carry = decay ** steps
    samples = np.empty_like(drive)
    state = 0.0
    for index, value in enumerate(drive):
        state = carry * state + value
        samples[index] = state

    density = 2 * np.abs(np.fft.rfft(samples)) ** 2 / (len(samples) * clock_hz)
    frequency = np.fft.rfftfreq(len(samples), 1 / clock_hz)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.mean(density[inside]))


def test_sampled_factor_matches_a_sampled_single_pole():
    # int3 at 8.7 MHz, about 7.3 MHz closed loop. 2^19 clocks hold about
    # 8,000 bins in band, so the estimate scatters by about 1%.
    gbw = 8.7e6
    pole = model_bench.feedback_factors(CAPS)[2] * gbw
    factor = model_bench.sampled_factors(CAPS, gbw)[2]
    assert factor == pytest.approx(math.pi * pole / 256e3, rel=1e-12)
    assert 80 < factor < 100
    rise = sampled_white_rise(pole, 256e3, 512, 2 ** 19, seed=1)
    assert rise == pytest.approx(factor, rel=0.05)


def test_feedback_factors_are_ci_over_the_junction():
    beta = model_bench.feedback_factors(CAPS)
    third = CAPS["ci3"] / (CAPS["ci3"] + CAPS["c_23"] + CAPS["c_33"])
    assert beta[2] == pytest.approx(third, rel=1e-12)
    assert np.all((beta > 0.7) & (beta < 0.95))


def test_sampled_densities_add_the_images_only():
    added = model_bench.sampled_densities([1.0, 11.0, 90.0], 20e-9)
    assert added == pytest.approx([0.0, 10 * 4e-16, 89 * 4e-16], rel=1e-12)


def test_estimate_adds_the_sampled_term():
    # With a white chopped floor, adding factor - 1 times it at every
    # integrator multiplies the op-amp power by the factor.
    floor = 20e-9
    white_floor = lambda f: np.full_like(f, floor ** 2)
    baseband, none, thermal = model_bench.noise_powers(CAPS, white_floor, 300)
    assert none == 0
    opamp, sampled, same = model_bench.noise_powers(
        CAPS, white_floor, 300, model_bench.sampled_densities([50.0, 50.0, 50.0], floor))
    assert opamp == baseband and same == thermal
    assert opamp + sampled == pytest.approx(50 * baseband, rel=1e-9)


def test_sampled_term_of_one_integrator():
    floor = 20e-9
    zero = lambda f: np.zeros_like(f)
    _, third, _ = model_bench.noise_powers(CAPS, zero, 300, [0.0, 0.0, floor ** 2])
    expected = model_bench.output_power(
        CAPS, lambda f: model_bench.opamp_factors(CAPS, f) * np.array([[0.0], [0.0], [floor ** 2]]))
    assert third == pytest.approx(expected, rel=1e-12) and third > 0


def test_white_floor_is_read_above_the_flicker():
    # A 1/f corner at 10 kHz leaves 0.3% at 3 MHz, the band's median.
    density = 20e-9 * np.sqrt(1 + 1e4 / FREQUENCY)
    assert model_bench.white_floor(FREQUENCY, density) == pytest.approx(20e-9, rel=0.005)
    with pytest.raises(BenchError, match="white floor"):
        model_bench.white_floor(np.logspace(0, 5.5, 60), np.full(60, 2e-8))


# ----------------------------------------------------------------------------
# Reading the op-amp run
# ----------------------------------------------------------------------------

def sweep_log(levels, gains):
    lines = ["Circuit: model_opamp", "Note: Starting dynamic gmin stepping"]
    for level, gain in zip(levels, gains):
        lines.append(f"cm_op {level} {level + 0.01} {level - 0.01}")
        lines.append("No. of Data Rows : 1")
        lines.append(f"cm_gain {level} {gain}")
    return "\n".join(lines) + "\n"


def test_sweep_reads_pairs():
    rows = model_bench.sweep(sweep_log([0.5, 1.0, 1.5, 2.0, 2.5], [10, 20, 30, 20, 10]), "cm")
    assert rows.shape == (5, 4)
    assert rows[2].tolist() == pytest.approx([1.5, 1.51, 1.49, 30])


def test_sweep_garbled_fails():
    log = sweep_log([0.5, 1.0, 1.5, 2.0, 2.5], [10, 20, 30, 20, 10])
    with pytest.raises(BenchError, match="not a number"):
        model_bench.sweep(log.replace("cm_gain 1.5 30", "cm_gain 1.5 3xNote"), "cm")


def test_sweep_gain_without_point_fails():
    log = sweep_log([0.5, 1.0, 1.5, 2.0, 2.5], [10, 20, 30, 20, 10])
    with pytest.raises(BenchError, match="no operating point"):
        model_bench.sweep(log.replace("cm_op 1.5", "cm_op 1.55"), "cm")


def test_sweep_too_short_or_not_finite_fails():
    with pytest.raises(BenchError, match="holds 2 points"):
        model_bench.sweep(sweep_log([1.0, 1.5], [10, 20]), "cm")
    with pytest.raises(BenchError, match="not finite"):
        model_bench.sweep(sweep_log([0.5, 1.0, 1.5, 2.0, 2.5], [10, 20, float("nan"), 20, 10]), "cm")


def triangle(peak_level, low_end, high_end):
    levels = np.round(np.arange(0.2, 3.01, 0.05), 3)
    gains = np.where(levels <= peak_level,
                     1000 * (levels - low_end) / (peak_level - low_end),
                     1000 * (high_end - levels) / (high_end - peak_level))
    return np.column_stack([levels, levels, levels, np.maximum(gains, 1.0)])


def test_swing_limits_of_a_triangle():
    low, high = model_bench.swing_limits(triangle(2.0, 0.2, 3.0), share=0.5)
    assert low == pytest.approx(1.1, abs=1e-9)
    assert high == pytest.approx(2.5, abs=1e-9)


def test_swing_limits_either_order_of_rows():
    rows = triangle(1.2, 0.4, 3.0)
    forward = model_bench.swing_limits(rows)
    backward = model_bench.swing_limits(rows[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((0.8, 2.1), abs=1e-9)


def test_swing_limits_need_both_sides():
    rows = triangle(2.0, 0.2, 3.0)
    with pytest.raises(BenchError, match="both sides"):
        model_bench.swing_limits(rows[rows[:, 0] >= 1.6])


def differential_rows(levels, outputs, gains):
    """(level, outp, outn, gain) rows about 1.5 V."""
    outputs = np.asarray(outputs, dtype=float)
    return np.column_stack([levels, 1.5 + outputs / 2, 1.5 - outputs / 2, gains])


def test_lower_differential_keeps_the_smaller_output_and_gain():
    levels = [-3.0, 0.0, 3.0]
    first = differential_rows(levels, [-2.9, 0.0, 2.95], [50.0, 9600.0, 40.0])
    second = differential_rows(levels, [-2.95, 0.0, 2.9], [45.0, 9590.0, 60.0])
    rows = model_bench.lower_differential(first, second)
    assert rows[:, 0] == pytest.approx([-2.9, 0.0, 2.9])
    assert rows[:, 1] == pytest.approx([45.0, 9590.0, 40.0])
    with pytest.raises(BenchError, match="levels"):
        model_bench.lower_differential(first, second[:2])


def test_output_gain_table_ends_where_the_gain_is_gone():
    rows = np.array([[-3.3, 0.01], [-3.289, 0.55], [-3.246, 32.7], [-3.0, 228.0], [-1.0, 8942.0],
                     [0.0, 9594.0], [1.0, 9204.0], [3.0, 230.0], [3.246, 32.8], [3.289, 0.55],
                     [3.2898, 0.034]])
    levels, shares = model_bench.output_gain_table(rows, 9594.0)
    assert levels == pytest.approx([-3.289, -3.246, -3.0, -1.0, 0.0, 1.0, 3.0, 3.246, 3.289])
    assert shares[4] == pytest.approx(1.0)
    assert shares[0] == pytest.approx(0.55 / 9594.0)
    assert shares[-1] == pytest.approx(0.034 / 9594.0)


def test_output_gain_table_leaves_out_a_level_without_gain():
    rows = np.array([[-3.0, 228.0], [0.0, 9594.0], [3.0, 230.0], [3.29, 0.0]])
    levels, shares = model_bench.output_gain_table(rows, 9594.0)
    assert levels == pytest.approx([-3.0, 0.0, 3.0])
    assert min(shares) > 0


def test_output_gain_table_merges_stalled_points_with_the_lower_gain():
    rows = np.array([[-2.0, 5000.0], [0.0, 9594.0], [2.0, 6000.0], [2.0004, 5000.0],
                     [2.5, 2000.0]])
    levels, shares = model_bench.output_gain_table(rows, 9594.0)
    assert levels == pytest.approx([-2.0, 0.0, 2.0, 2.5])
    assert shares[2] == pytest.approx(5000.0 / 9594.0)


def test_output_gain_table_checks_its_centre():
    with pytest.raises(BenchError, match="against A0"):
        model_bench.output_gain_table(np.array([[-1.0, 900.0], [0.0, 1000.0], [1.0, 900.0]]), 9594.0)
    with pytest.raises(BenchError, match="near zero"):
        model_bench.output_gain_table(np.array([[-1.0, 9000.0], [1.0, 9000.0]]), 9594.0)
    with pytest.raises(BenchError, match="one side"):
        model_bench.output_gain_table(np.array([[-1.0, 0.5], [0.0, 9594.0], [1.0, 9000.0]]), 9594.0)


def test_share_outside_the_table_is_zero():
    levels, shares = np.array([-3.0, 0.0, 2.5]), np.array([0.1, 1.0, 0.3])
    assert model_bench.share_at(levels, shares, 1.25) == pytest.approx(0.65)
    assert model_bench.share_at(levels, shares, 2.6) == 0.0
    assert model_bench.share_at(levels, shares, -3.0) == pytest.approx(0.1)


def test_nominal_point():
    log = "nominal 1.49996 1.49996 6.90222E-10 6.61942E-06 2.2497\n"
    point = model_bench.nominal_point(log)
    assert point["vod"] == pytest.approx(6.61942e-6)
    assert point["vid"] == pytest.approx(6.90222e-10)
    with pytest.raises(BenchError):
        model_bench.nominal_point("nominal 1.49996 1.49996 6.9E-10\n")
    with pytest.raises(BenchError):
        model_bench.nominal_point("a0_db = 79.6\n")


# ----------------------------------------------------------------------------
# Noise results
# ----------------------------------------------------------------------------

def flicker(level=25e-9, corner=100e3):
    return level * np.sqrt(1 + corner / FREQUENCY)


def test_a_plausible_spectrum_passes():
    model_bench.check_noise(FREQUENCY, flicker(), 1.2 * flicker())


@pytest.mark.parametrize("value", [-1e-9, 0.0, float("nan")])
def test_a_bad_point_fails(value):
    density = flicker()
    density[70] = value
    with pytest.raises(BenchError):
        model_bench.check_noise(FREQUENCY, density, flicker())


def test_a_spectrum_without_flicker_fails():
    with pytest.raises(BenchError, match="1/f"):
        model_bench.check_noise(FREQUENCY, white(25e-9), white(25e-9))


def test_an_implausible_floor_fails():
    with pytest.raises(BenchError, match="floor"):
        model_bench.check_noise(FREQUENCY, flicker(level=1e-12), flicker())


def test_a_short_spectrum_fails():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(BenchError, match="1 Hz"):
        model_bench.check_noise(frequency, np.full(51, 3e-8), np.full(51, 3e-8))


def test_read_noise(tmp_path):
    path = tmp_path / "noise_off.txt"
    rows = [f"{f:.6e} {d:.6e} {f:.6e} {1.1 * d:.6e}" for f, d in zip(FREQUENCY, flicker())]
    path.write_text("\n".join(rows) + "\n")
    frequency, density, output = model_bench.read_noise(path)
    assert density == pytest.approx(flicker(), rel=1e-6)
    assert output == pytest.approx(1.1 * flicker(), rel=1e-6)
    path.write_text("\n".join(rows[:10]) + "\n")
    with pytest.raises(BenchError):
        model_bench.read_noise(path)
    path.write_text("frequency inoise\n1 x\n")
    with pytest.raises(BenchError):
        model_bench.read_noise(path)
    with pytest.raises(BenchError):
        model_bench.read_noise(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Netlist, header and full scale
# ----------------------------------------------------------------------------

CMFB = """* cmfb
.subckt cmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B RST RSTB PDH PDHB VDD VSS
X2 a_1 a_2 cap_cmim l=13u w=13u
X5 CMC OUTP cap_cmim l=13u w=13u
X12 CMC OUTN cap_cmim l=13u w=13u
X15 a_3 a_4 cap_cmim l=13u w=13u
C18 CMC OUTP {coupling}
C113 CMC OUTN {coupling}
C135 CMC VSS 7.8f
.ends
"""


def test_cmfb_share_of_equal_capacitors():
    assert model_bench.cmfb_share(CMFB.format(coupling="0f"), 1.5e-3) == pytest.approx(0.5, rel=1e-9)


def test_cmfb_coupling_adds_to_the_sense_capacitor():
    unit = 1.5e-3 * 13e-6 ** 2 + 40e-12 * 4 * 13e-6
    share = model_bench.cmfb_share(CMFB.format(coupling="10f"), 1.5e-3)
    assert share == pytest.approx(unit / (2 * unit + 10e-15), rel=1e-9)


def test_cmfb_capacitors_drawn_as_units_give_the_same_share():
    half = 13e-6 / 2 ** 0.5
    text = CMFB.format(coupling="0f")
    for line in [line for line in text.splitlines() if "cap_cmim" in line]:
        words = line.split()
        units = "\n".join(f"{words[0]}u{index} {words[1]} {words[2]} cap_cmim l={half} w={half}"
                          for index in range(2))
        text = text.replace(line, units)
    share = model_bench.cmfb_share(text, 1.5e-3)
    assert share == pytest.approx(0.5, rel=1e-9)


def test_cmfb_without_its_refresh_capacitors_fails():
    text = CMFB.format(coupling="0f").replace("X15 a_3 a_4 cap_cmim l=13u w=13u\n", "")
    with pytest.raises(BenchError, match="refresh"):
        model_bench.cmfb_share(text, 1.5e-3)
    with pytest.raises(BenchError, match="no subcircuit"):
        model_bench.cmfb_share("* empty\n", 1.5e-3)


def test_area_coefficient_follows_the_corner():
    sizes = model_bench.drawn_sizes(ladder_design.ROOT / ladder_design.CAPS_FILE)
    scaled = {name: 1.1 * 1.5e-3 * w * l + 40e-12 * 2 * (w + l) for name, (w, l) in sizes.items()}
    assert model_bench.area_coefficient(scaled, sizes) == pytest.approx(1.65e-3, rel=1e-9)


@pytest.mark.parametrize("text, value", [("13u", 13e-6), ("0.00345f", 3.45e-18), ("1e15", 1e15),
                                         ("2.5MEG", 2.5e6), ("4.09622f", 4.09622e-15)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_header_temperature():
    assert model_bench.header_temperature(".option seed=1\n.temp -40\n") == pytest.approx(233.15)
    with pytest.raises(BenchError):
        model_bench.header_temperature(".option seed=1\n")


def fake_measure(limit_peak):
    calls = []

    def measure(params, folder, peak):
        calls.append(peak)
        return (peak / limit_peak) ** 6, peak / math.sqrt(2)
    return measure, calls


TABLE = {"OUTPUT_GAIN": "-3.2 0.01 0 1 3.3 0.01"}


def test_full_scale_bisection():
    measure, calls = fake_measure(2.0)
    rms, peak, thd, runs = model_bench.full_scale(TABLE, None, measure)
    assert peak <= 2.0 and peak == pytest.approx(2.0, rel=model_bench.LEVEL_TOLERANCE)
    assert thd == pytest.approx((peak / 2.0) ** 6) and thd <= 1.0
    assert rms == pytest.approx(peak / math.sqrt(2))
    assert runs == len(calls) <= model_bench.SEARCH_RUNS


def test_full_scale_bracket_follows_the_table():
    measure, calls = fake_measure(2.0)
    model_bench.full_scale(TABLE, None, measure)
    assert calls[:2] == pytest.approx([1.6, 6.4])


def test_reference_level_is_the_fullscale_deck_drive():
    measure, calls = fake_measure(2.0)
    thd, rms = model_bench.reference_level(TABLE, None, measure)
    # The fullscale deck drives each input with 0.712 V for 1.0 Vrms.
    assert calls == pytest.approx([2 * 0.712], rel=2e-4)
    assert thd == pytest.approx((calls[0] / 2.0) ** 6)


def test_full_scale_outside_the_bracket_fails():
    measure, _ = fake_measure(0.1)
    with pytest.raises(BenchError, match="bracket"):
        model_bench.full_scale(TABLE, None, measure)


def test_parameters_cover_the_model():
    results = {"caps": dict(CAPS), "a0": 9600.0, "gbw_hz": 8.7e6, "vos": 1e-6, "cmfb_share": 0.5,
               "gain_levels": np.array([-3.1, 0.0, 3.2]), "gain_shares": np.array([0.02, 1.0, 0.03])}
    params = model_bench.parameters_from(results)
    assert set(params) == set(model_bench.model_run.PARAMETERS)
    assert params["C_IN1"] == CAPS["c_in1"]
    assert params["OUTPUT_GAIN"] == "-3.1 0.02 0 1 3.2 0.03"
    assert params["READY_EDGES"] == 10


# ----------------------------------------------------------------------------
# Chopper states
# ----------------------------------------------------------------------------

STATES = {"a0_db_ch1": 79.6, "a0_db_ch2": 79.2, "gbw_hz_ch1": 9.0e6, "gbw_hz_ch2": 9.1e6,
          "input_total_ch1": 3.0e-6, "input_total_ch2": 3.2e-6}


def test_worse_state_takes_the_lower_gain_and_the_noisier_state():
    worse = model_bench.worse_state(STATES)
    assert worse == {"a0_db": 79.2, "gbw_hz": 9.0e6, "noise_state": "ch2"}


def test_worse_state_in_the_other_order():
    swapped = {"a0_db_ch1": 79.2, "a0_db_ch2": 79.6, "gbw_hz_ch1": 9.1e6, "gbw_hz_ch2": 9.0e6,
               "input_total_ch1": 3.2e-6, "input_total_ch2": 3.0e-6}
    assert model_bench.worse_state(swapped) == {"a0_db": 79.2, "gbw_hz": 9.0e6, "noise_state": "ch1"}


def test_worse_state_needs_both_states():
    with pytest.raises(BenchError, match="both chopper states"):
        model_bench.worse_state({key: value for key, value in STATES.items() if key != "gbw_hz_ch2"})


def test_lower_gain_of_two_sweeps():
    first = np.array([[0.5, 0.5, 0.5, 10.0], [1.0, 1.0, 1.0, 30.0], [1.5, 1.5, 1.5, 20.0]])
    second = np.array([[0.5, 0.5, 0.5, 12.0], [1.0, 1.0, 1.0, 25.0], [1.5, 1.5, 1.5, 20.0]])
    assert list(model_bench.lower_gain(first, second)[:, 3]) == [10.0, 25.0, 20.0]
    assert list(model_bench.lower_gain(second, first)[:, 3]) == [10.0, 25.0, 20.0]
    with pytest.raises(BenchError, match="levels"):
        model_bench.lower_gain(first, second[:2])
