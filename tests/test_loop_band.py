import pytest

from benches import loop
from mdll import spice

F_OUT = loop.F_OUT


def test_bracket_interpolates_between_codes():
    frequency = {180: 3.94e9, 186: 4.00e9 - 24e6, 192: 4.05e9}
    assert loop.bracket_code(frequency, F_OUT) == 188


def test_bracket_outside_the_codes_is_none():
    assert loop.bracket_code({180: 3.80e9, 186: 3.86e9, 192: 3.92e9}, F_OUT) is None
    assert loop.bracket_code({180: 4.10e9, 186: 4.16e9, 192: 4.22e9}, F_OUT) is None


def test_bracket_fails_when_frequency_falls_with_code():
    with pytest.raises(spice.SimulationError):
        loop.bracket_code({180: 4.05e9, 186: 3.99e9, 192: 3.95e9}, F_OUT)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_at_mid_ignores_other_levels(order):
    mid = loop.VCTRL_MID
    points = [((185, mid), 3.9918e9), ((186, mid), 4.0022e9), ((187, mid), 4.0158e9),
              ((186, 0.30), 3.9685e9), ((186, 0.50), 4.0394e9)]
    assert loop.nearest_code(dict(points[::order]), F_OUT) == 186


def test_nearest_code_picks_the_closer_side():
    mid = loop.VCTRL_MID
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9962e9, (206, mid): 4.0046e9}, F_OUT) == 205
    assert loop.nearest_code({(204, mid): 3.9888e9, (205, mid): 3.9940e9, (206, mid): 4.0046e9}, F_OUT) == 206
