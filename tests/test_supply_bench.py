# ----------------------------------------------------------------------------
# test_supply_bench.py  adding the two decks of the supply bench
# ----------------------------------------------------------------------------

import pytest

import supply_bench

MACRO = {"macro_active_ma": 0.43, "macro_pd_first_ua": 0.002, "macro_pd_second_ua": 0.005,
         "macro_pd_vcm_ua": 0.0003, "macro_active_vdd_ma": 0.42, "pd_ch1_step_v": 3.3}
CTRL = {"ctrl_active_ua": 0.2, "ctrl_pd_first_ua": 0.08, "ctrl_pd_second_ua": 0.07}


# ----------------------------------------------------------------------------
# Adding the decks
# ----------------------------------------------------------------------------

def test_adds_the_macro_and_ctrl_currents():
    result = supply_bench.add(MACRO, CTRL)
    assert result["idd_ma"] == pytest.approx(0.4302)
    assert result["ipd_first_ua"] == pytest.approx(0.082)
    assert result["ipd_second_ua"] == pytest.approx(0.075)
    assert result["ipd_ua"] == pytest.approx(0.082)


def test_pd_figure_is_the_worse_window_in_either_order():
    macro = dict(MACRO, macro_pd_first_ua=0.5, macro_pd_second_ua=0.1)
    assert supply_bench.add(macro, CTRL)["ipd_ua"] == pytest.approx(0.58)
    macro = dict(MACRO, macro_pd_first_ua=0.1, macro_pd_second_ua=0.5)
    assert supply_bench.add(macro, CTRL)["ipd_ua"] == pytest.approx(0.57)
