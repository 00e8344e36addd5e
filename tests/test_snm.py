import numpy as np
import pytest

from footer.snm import MarginError, butterfly

VDD = 1.8
GATE = np.linspace(0, VDD, 1801)


def step(threshold):
    return np.where(GATE < threshold, VDD, 0.0)


def ramp(start, stop, low=0.0):
    """vdd below start, falling in a straight line to low at stop, and low above it."""
    return np.interp(GATE, [0, start, stop, VDD], [VDD, VDD, low, low])


def test_step_inverters_give_the_smaller_lobe():
    # lobes [0, 0.8] x [1.0, 1.8] and [0.8, 1.8] x [0, 1.0]: squares of 0.8 V and 1.0 V
    found = butterfly(GATE, step(1.0), step(0.8))
    assert found.upper_left == pytest.approx(0.8, abs=2e-3)
    assert found.lower_right == pytest.approx(1.0, abs=2e-3)
    assert found.margin == pytest.approx(0.8, abs=2e-3)


def test_unequal_lobes_in_the_other_order():
    found = butterfly(GATE, step(0.8), step(1.0))
    assert found.upper_left == pytest.approx(1.0, abs=2e-3)
    assert found.lower_right == pytest.approx(0.8, abs=2e-3)
    assert found.margin == pytest.approx(0.8, abs=2e-3)


def test_sloped_inverters():
    # a corner of the square on each curve's knee: vdd - 1.2 V
    found = butterfly(GATE, ramp(0.6, 1.2), ramp(0.6, 1.2))
    assert found.upper_left == pytest.approx(0.6, abs=1e-6)
    assert found.lower_right == pytest.approx(0.6, abs=1e-6)


def test_raised_low_level_as_in_a_read():
    # low level 0.2 V: 1.2 + s = 1.8 - (8/3)(s - 0.4), so s = 5/11 V
    found = butterfly(GATE, ramp(0.6, 1.2, low=0.2), ramp(0.6, 1.2, low=0.2))
    assert found.margin == pytest.approx(5 / 11, abs=1e-6)


def test_order_of_the_sweep_does_not_matter():
    forward = butterfly(GATE, step(1.0), step(0.8))
    backward = butterfly(GATE[::-1], step(1.0)[::-1], step(0.8)[::-1])
    assert backward == forward


def test_a_cell_that_lost_its_data_gives_zero():
    stuck_high = np.full_like(GATE, VDD)
    assert butterfly(GATE, step(0.9), stuck_high).margin == 0
    assert butterfly(GATE, stuck_high, step(0.9)).margin == 0


def test_a_single_crossing_gives_zero():
    # the inverter on qb switches below every gate voltage of the sweep, so the curves cross once
    assert butterfly(GATE, ramp(0.6, 1.2), np.zeros_like(GATE)).margin == 0


def test_a_thin_lobe_is_kept():
    found = butterfly(GATE, step(1.75), step(0.05))
    assert found.margin == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("gate, first, second, words", [
    (GATE, step(1.0)[:-1], step(0.8), "points"),
    (GATE, np.where(GATE > 1, np.nan, VDD), step(0.8), "not a number"),
    (GATE[:2], step(1.0)[:2], step(0.8)[:2], "no butterfly"),
    (np.r_[GATE, GATE[-1]], np.r_[step(1.0), 0], np.r_[step(0.8), 0], "repeats"),
    (GATE, GATE * 1.5, step(0.8), "no inverter"),
])
def test_bad_curves_fail(gate, first, second, words):
    with pytest.raises(MarginError, match=words):
        butterfly(gate, first, second)
