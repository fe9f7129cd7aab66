import math

import pytest

from ribcoil import sizing

VDD = 1.8
F = 990e6
P = 50e-3


def test_rp_for_full_swing_and_50_mw():
    assert sizing.r_p(VDD, P) == pytest.approx(52.5, rel=1e-3)


def test_closed_form_wopt_is_the_numeric_minimum():
    a, b = 3e-3, 1e-8
    closed = sizing.w_opt(a, b, VDD, F, P)
    numeric = sizing.w_opt_numeric(a, b, VDD, F, P)
    assert numeric == pytest.approx(closed, rel=1e-3)
    loss = sizing.inverse_efficiency(closed, a, b, VDD, F, P)
    assert 1 / loss == pytest.approx(sizing.efficiency_bound(a, b, F), rel=1e-9)


def test_double_a_moves_wopt_by_root_two():
    # the +2 term of W_opt grows with a itself, so keep a*b*f small here
    a, b = 1e-3, 1e-9
    ratio = sizing.w_opt(2 * a, b, VDD, F, P) / sizing.w_opt(a, b, VDD, F, P)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.03)


def test_efficiency_at_load_without_switch_losses():
    eta, power = sizing.efficiency_at_load(1.0, 1e-12, 0.0, VDD, F, 40.0)
    assert power == pytest.approx(65.66e-3, rel=1e-3)
    assert eta == pytest.approx(8 / math.pi**2, rel=1e-6)


def test_figures_are_read():
    text = "Circuit: x\nron_ohm = 1.234000e+02\nrop_ohm = 4.5e+02\n"
    figures = sizing.read_figures(text, ["ron_ohm", "rop_ohm"])
    assert figures == {"ron_ohm": 123.4, "rop_ohm": 450.0}


@pytest.mark.parametrize("text", [
    "",
    "Error: unknown subckt: sky130_fd_pr__nfet_01v8\n",
    "ron_ohm = \n",
    "ron_ohm = 1.2e+0x\n",
    "ron_ohm = nan\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_figures(text, ["ron_ohm"])
