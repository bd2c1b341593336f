#-------------------------------------------------------------------------------
# test_budget.py        tap tables, chain gains and the closed-form share
#-------------------------------------------------------------------------------
import math

import pytest

from coamic import budget


# ---- tap tables -------------------------------------------------------------

def test_pga_table_has_eight_falling_taps():
    assert len(budget.PGA_TAPS) == 8
    assert list(budget.PGA_TAPS) == sorted(budget.PGA_TAPS, reverse=True)
    assert budget.PGA_TAPS[0] * 2 == budget.PGA_UNITS


@pytest.mark.parametrize("code", range(8))
def test_pga_code_within_rounding_budget(code):
    assert abs(budget.pga_error_db(code)) <= 0.05
    assert budget.db(budget.pga_gain(code)) == pytest.approx(3.0 * code, abs=0.05)


@pytest.mark.parametrize("setting", [10, 20])
def test_preamp_setting_within_rounding_budget(setting):
    assert abs(budget.preamp_error_db(setting)) <= 0.05


def test_gains_by_hand():
    assert budget.preamp_gain(20) == pytest.approx(10.0)
    assert budget.preamp_gain(10) == pytest.approx(60 / 19)
    assert budget.pga_gain(0) == pytest.approx(1.0)
    assert budget.pga_gain(7) == pytest.approx(371 / 33)


def test_power_gains_ahead_at_the_hardest_setting():
    chain = budget.chain((20, 7))
    pga = 371 / 33
    g = chain.power_gain_ahead
    assert g["pre_ota"] == pytest.approx(1.0)
    assert g["pga_ota"] == pytest.approx((10 * pga / (1 + pga)) ** 2)
    assert g["pga_ota"] == pytest.approx(84.33, rel=1e-3)
    assert g["out_ota"] == pytest.approx((10 * pga) ** 2, rel=1e-9)
    assert chain.vcm_power_gain == pytest.approx(100.0)


def test_preamp_string_noise_by_hand():
    # 54 and 6 units of 83.3 Ohm in parallel, at 27 C, over 20 Hz to 22 kHz
    parallel = 54 * 83.3 * 6 * 83.3 / (60 * 83.3)
    expected = 4 * 1.380649e-23 * 300.15 * parallel * 21980
    assert budget.resistor_noise("tt")["pre_fb string"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.64e-13, rel=0.01)


def test_resistor_noise_rises_at_ss_hot():
    tt = sum(budget.resistor_noise("tt").values())
    hot = sum(budget.resistor_noise("ss_hot").values())
    assert hot / tt == pytest.approx(358.15 / 300.15 * 286 / 260, rel=0.02)


def test_rppd_sheet_from_the_kit():
    assert budget.rppd_sheet("res_typ") == pytest.approx(260.0)
    assert budget.rppd_sheet("res_wcs") == pytest.approx(286.0)
    assert budget.rppd_sheet("res_bcs") == pytest.approx(234.0)


# ---- closed-form share ------------------------------------------------------

def test_shares_sum_to_the_total():
    k = {"pre_ota": 2.5, "pga_ota": 2.8, "out_ota": 2.8}
    g = budget.chain().power_gain_ahead
    share = budget.closed_form(1.09e-12, k, g)
    assert sum(share.values()) == pytest.approx(1.09e-12, rel=1e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_smaller_gain_ahead_gets_the_larger_share(order):
    g = dict(zip(order, (1.0, 84.0)))
    share = budget.closed_form(1.0, {"a": 1.0, "b": 1.0}, g)
    small = order[0]
    large = order[1]
    assert share[small] > share[large]
    assert share[small] / share[large] == pytest.approx(math.sqrt(84.0))


def test_known_case_by_hand():
    # sqrt(1/1) = 1 and sqrt(4/16) = 0.5, so a total of 3 splits 2 to 1
    share = budget.closed_form(3.0, {"a": 1.0, "b": 4.0}, {"a": 1.0, "b": 16.0})
    assert share["a"] == pytest.approx(2.0)
    assert share["b"] == pytest.approx(1.0)


def test_share_minimises_the_total_cost():
    k = {"a": 1.0, "b": 3.0, "c": 2.0}
    g = {"a": 1.0, "b": 84.0, "c": 1.26e4}
    share = budget.closed_form(1.0, k, g)
    cost = lambda s: sum(k[n] / (g[n] * s[n]) for n in k)
    for move in (0.01, -0.01):
        other = dict(share)
        other["a"] += move
        other["b"] -= move
        assert cost(other) > cost(share)


def test_bounded_stage_holds_its_bound_and_the_rest_is_shared():
    k = {"a": 1.0, "b": 4.0, "c": 1.0}
    g = {"a": 1.0, "b": 16.0, "c": 1.0}
    share = budget.closed_form(3.0, k, g, low={"b": 1.5})
    assert share["b"] == pytest.approx(1.5)
    assert share["a"] == pytest.approx(0.75)
    assert share["c"] == pytest.approx(0.75)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        budget.closed_form(1.0, {"a": -1.0}, {"a": 1.0})
    with pytest.raises(ValueError):
        budget.closed_form(1.0, {"a": 1.0}, {"b": 1.0})
    with pytest.raises(ValueError):
        budget.closed_form(1.0, {"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 1.0}, low={"a": 2.0})
