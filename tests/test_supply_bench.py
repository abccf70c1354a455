# ----------------------------------------------------------------------------
# test_supply_bench.py  adding the three decks of the supply bench
# ----------------------------------------------------------------------------

import pytest

import supply_bench

MACRO = {"macro_active_ma": 0.43, "macro_pd_first_ua": 0.002, "macro_pd_second_ua": 0.005,
         "macro_pd_vcm_ua": 0.0003, "macro_active_vdd_ma": 0.42, "pd_ch1_step_v": 3.3}
CTRL = {"ctrl_active_ua": 0.2}
CTRL_PD = {"ctrl_pd_ua": 0.08}


# ----------------------------------------------------------------------------
# Adding the decks
# ----------------------------------------------------------------------------

def test_adds_the_macro_and_ctrl_currents():
    result = supply_bench.add(MACRO, CTRL, CTRL_PD)
    assert result["idd_ma"] == pytest.approx(0.4302)
    assert result["ipd_first_ua"] == pytest.approx(0.082)
    assert result["ipd_second_ua"] == pytest.approx(0.085)
    assert result["ipd_ua"] == pytest.approx(0.085)
    assert result["macro_pd_ua"] == pytest.approx(0.005)
    assert result["ipd_ctrl_ua"] == pytest.approx(0.08)


def test_pd_figure_is_the_worse_window_in_either_order():
    macro = dict(MACRO, macro_pd_first_ua=0.5, macro_pd_second_ua=0.1)
    assert supply_bench.add(macro, CTRL, CTRL_PD)["ipd_ua"] == pytest.approx(0.58)
    assert supply_bench.add(macro, CTRL, CTRL_PD)["macro_pd_ua"] == pytest.approx(0.5)
    macro = dict(MACRO, macro_pd_first_ua=0.1, macro_pd_second_ua=0.5)
    assert supply_bench.add(macro, CTRL, CTRL_PD)["ipd_ua"] == pytest.approx(0.58)
    assert supply_bench.add(macro, CTRL, CTRL_PD)["macro_pd_ua"] == pytest.approx(0.5)


def test_a_missing_deck_figure_fails():
    with pytest.raises(KeyError):
        supply_bench.add(MACRO, CTRL, {})


# ----------------------------------------------------------------------------
# A deck's own checks
# ----------------------------------------------------------------------------

def test_an_error_line_of_a_deck_is_found(tmp_path):
    (tmp_path / "ctrl_pd.log").write_text("ctrl_pd_ua = 0.02\nError: ctrl is not in its PD state, pda or rst low\n")
    errors = supply_bench.deck_errors(tmp_path, "ctrl_pd")
    assert len(errors) == 1 and "PD state" in errors[0]


def test_a_clean_deck_has_no_error_line(tmp_path):
    (tmp_path / "ctrl_pd.log").write_text("ctrl_pd_ua = 0.02\nNo errors found in the netlist\n")
    assert supply_bench.deck_errors(tmp_path, "ctrl_pd") == []


# ----------------------------------------------------------------------------
# The active ctrl deck
# ----------------------------------------------------------------------------

def test_without_the_active_deck_no_active_figure_is_given():
    result = supply_bench.add(MACRO, None, CTRL_PD)
    assert "idd_ma" not in result and "idd_ctrl_ua" not in result
    assert result["ipd_ua"] == pytest.approx(0.085)


@pytest.mark.parametrize("temperature, wanted, runs", [
    (27.0, 27.0, True), (85.0, 27.0, False), (-40.0, 27.0, False), (85.0, None, True)])
def test_active_deck_runs_at_its_temperature(temperature, wanted, runs):
    assert supply_bench.active_deck_runs(temperature, wanted) is runs


def test_an_unset_temperature_does_not_run_the_active_deck():
    assert supply_bench.active_deck_runs(float("nan"), 27.0) is False
