import pytest

from pll.loopdesign import crossover_and_margin, design


def test_design_matches_hand_calculation():
    values = design(0.53e-3, 0.9e9, 32, 10e6)
    assert values["ctotal_f"] == pytest.approx(15.1e-12, rel=0.01)
    assert values["r_ohm"] == pytest.approx(4.5e3, rel=0.01)
    assert values["c1_f"] / values["c2_f"] == pytest.approx(15)


def test_designed_loop_crosses_at_target():
    values = design(0.53e-3, 1.2e9, 32, 10e6)
    frequency, margin = crossover_and_margin(0.53e-3, 1.2e9, 32, values["r_ohm"], values["c1_f"], values["c2_f"])
    assert frequency == pytest.approx(10e6, rel=0.02)
    assert 55 < margin < 65


def test_doubled_gain_moves_crossover_up():
    values = design(0.53e-3, 1.2e9, 32, 10e6)
    frequency, _ = crossover_and_margin(1.06e-3, 1.2e9, 32, values["r_ohm"], values["c1_f"], values["c2_f"])
    assert frequency > 15e6


def test_sampling_delay_and_gate_lag_cost_margin():
    values = design(0.53e-3, 1.2e9, 32, 10e6)
    args = (0.53e-3, 1.2e9, 32, values["r_ohm"], values["c1_f"], values["c2_f"])
    _, plain = crossover_and_margin(*args)
    _, delayed = crossover_and_margin(*args, delay=1.6e-9)
    assert plain - delayed == pytest.approx(360 * 10e6 * 1.6e-9, abs=1.0)
    slow, _ = crossover_and_margin(*args, fast=0.5, tau=1e-6)
    assert slow < 0.7 * 10e6
