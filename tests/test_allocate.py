#-------------------------------------------------------------------------------
# test_allocate.py      load currents, shared pair current, worst corner
#-------------------------------------------------------------------------------
import pytest

from coamic import allocate, budget
from coamic.allocate import Stage


def stage(name, supply, bias, second=0.0):
    return Stage(name, supply, bias, 20.0, 10.0, 1.0, second=second)


# ---- peak loads -------------------------------------------------------------

def test_peak_loads_by_hand():
    loads = budget.peak_loads((20, 7))
    preout = 0.2 * 33 / 371
    # string of 60 units to RET, PGA input of 33 units to its virtual ground
    assert loads["pre_ota"] == pytest.approx(preout / 4998 + preout / 3267, rel=1e-9)
    assert loads["pre_ota"] == pytest.approx(9.0e-6, rel=0.01)
    # ADC 0.4 V over 40 kOhm, 0.2 V over 371 units and over 100 kOhm
    assert loads["pga_ota"] == pytest.approx(10e-6 + 0.2 / 36729 + 2e-6, rel=1e-9)
    assert loads["out_ota"] == pytest.approx(12e-6, rel=1e-9)


def test_output_stages_carry_fifteen_times_the_load():
    outputs = allocate.output_currents(budget.peak_loads())
    assert outputs["pga_ota"] == pytest.approx(261.7e-6, rel=1e-3)
    assert outputs["out_ota"] == pytest.approx(180e-6, rel=1e-9)


# ---- shared pair current ----------------------------------------------------

def test_pool_is_what_the_fixed_branches_leave():
    plan = {"a": stage("a", 400e-6, 15e-6, second=60e-6), "b": stage("b", 300e-6, 10e-6)}
    pool = allocate.pair_pool(plan, {"a": 135e-6, "b": 260e-6})
    assert pool == pytest.approx(220e-6, rel=1e-12)


def test_pool_of_the_plan():
    pool = allocate.pair_pool(allocate.PLAN, allocate.output_currents(budget.peak_loads()))
    assert pool == pytest.approx(298.3e-6, rel=1e-3)


def test_shared_pool_known_case():
    # sqrt(1/1) = 1 and sqrt(4/16) = 0.5, so a pool of 3 gives tails of 2 and 1, and
    # the least thermal total is 1.5^2 / 3 = 0.75, split 0.5 to 0.25
    thermal, tails = allocate.share_pool(3.0, {"a": 1.0, "b": 4.0}, {"a": 1.0, "b": 16.0})
    assert tails["a"] == pytest.approx(2.0)
    assert tails["b"] == pytest.approx(1.0)
    assert thermal["a"] == pytest.approx(0.5)
    assert thermal["b"] == pytest.approx(0.25)


def test_shared_pool_adds_up_and_beats_a_moved_current():
    k = {"a": 1.0, "b": 3.0, "c": 2.0}
    g = {"a": 1.0, "b": 84.0, "c": 1.26e4}
    thermal, tails = allocate.share_pool(1.0, k, g)
    assert sum(tails.values()) == pytest.approx(1.0, rel=1e-12)
    for move in (0.01, -0.01):
        other = dict(tails)
        other["a"] += move
        other["b"] -= move
        assert sum(k[n] / (g[n] * other[n]) for n in k) > sum(thermal.values())


def test_loads_beyond_the_budget_fail():
    plan = {"a": stage("a", 100e-6, 10e-6)}
    with pytest.raises(ValueError):
        allocate.pair_pool(plan, {"a": 90e-6})
    with pytest.raises(ValueError):
        budget.least_total(0.0, {"a": 1.0}, {"a": 1.0})


# ---- worst corner -----------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    # 1.2 of 2 is 0.6 of its limit, 1.5 of 2 is 0.75
    noise = dict(zip(order, (1.2, 1.5)))
    limits = {"tt": 2.0, "ss_hot": 2.0}
    corner, used = allocate.worst(noise, limits)
    assert corner == order[1]
    assert used == pytest.approx(0.75)


def test_worst_corner_weighs_each_limit():
    corner, used = allocate.worst({"tt": 1.0, "ss_hot": 1.5}, {"tt": 1.0, "ss_hot": 2.0})
    assert corner == "tt"
    assert used == pytest.approx(1.0)


def test_worst_corner_with_a_missing_corner_fails():
    with pytest.raises(ValueError):
        allocate.worst({"tt": 1.0}, {"tt": 1.0, "ss_hot": 2.0})
