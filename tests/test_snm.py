import numpy as np
import pytest

from conftest import CASES
from footer.benches.snm import MarginError, butterfly

VDD = 1.8
GATE = np.linspace(0, VDD, 1801)


def step(threshold):
    return np.where(GATE < threshold, VDD, 0.0)


def ramp(start, stop, low=0.0):
    """vdd below start, falling in a straight line to low at stop, and low above it."""
    return np.interp(GATE, [0, start, stop, VDD], [VDD, VDD, low, low])


def stairs(first_edge, second_edge, middle=0.9):
    """vdd below first_edge, middle from there to second_edge, and 0 above it."""
    return np.where(GATE < first_edge, VDD, np.where(GATE < second_edge, middle, 0.0))


def largest_square(gate, first, second, corner_on_first, diagonal):
    """Side of the largest square between the curves, searched in the (q, qb) plane.

    The lower-left corner sits on the first curve (q = first(qb)) or on the second (qb = second(q)), and the
    opposite corner must not pass the other curve or leave the sweep. diagonal bounds q - qb along the
    square's diagonal, which picks one lobe out of those of the same kind."""
    sides = np.arange(0, 0.2, 1e-5)
    best = 0.0
    for start in np.linspace(0, VDD, 1801):
        if corner_on_first:
            q, qb = np.interp(start, gate, first), start
            fits = qb + sides <= np.interp(q + sides, gate, second)
        else:
            q, qb = start, np.interp(start, gate, second)
            fits = q + sides <= np.interp(qb + sides, gate, first)
        fits &= max(q, qb) + sides <= VDD
        if diagonal[0] < q - qb < diagonal[1] and fits[0]:
            best = max(best, sides[np.argmin(fits) - 1])
    return best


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


@pytest.mark.parametrize("first, second", [
    (step(1.0), step(0.8)),
    (ramp(0.6, 1.2), ramp(0.6, 1.2)),
    (ramp(0.6, 1.2, low=0.2), ramp(0.6, 1.2, low=0.2)),
])
def test_three_crossings_leave_third_unset(first, second):
    assert not butterfly(GATE, first, second).third


@pytest.mark.parametrize("first, second, upper_left, lower_right", [
    (stairs(0.2, 1.5), stairs(0.3, 1.6), 0.3, 0.2),
    (stairs(0.3, 1.6), stairs(0.2, 1.5), 0.2, 0.3),
])
def test_stairs_cross_five_times(first, second, upper_left, lower_right):
    # the plateaus at 0.9 V cross at (0.9, 0.9), and the lobes on either side of that point (squares of 0.6 V
    # and 0.7 V) are larger than the data lobes [0, 0.3] x [1.5, 1.8] and [1.6, 1.8] x [0, 0.2]
    found = butterfly(GATE, first, second)
    assert found.third
    assert found.upper_left == pytest.approx(upper_left, abs=2e-3)
    assert found.lower_right == pytest.approx(lower_right, abs=2e-3)


def test_read_of_a_weak_cell_at_sf_125_has_a_third_stable_point():
    gate, first, second = np.loadtxt(CASES / "butterfly_third_point.csv", delimiter=",", unpack=True)
    found = butterfly(gate, first, second)
    assert found.third

    # the third stable point sits at q = qb, so the sign of q - qb on a square's diagonal tells the data
    # lobes (36.9 mV) from the lobes around that point (50.0 mV)
    upper_left = largest_square(gate, first, second, True, (-VDD, 0))
    lower_right = largest_square(gate, first, second, False, (0, VDD))
    middle = largest_square(gate, first, second, True, (0, VDD))
    assert upper_left == pytest.approx(0.0369, abs=2e-4)
    assert lower_right == pytest.approx(0.0369, abs=2e-4)
    assert middle == pytest.approx(0.0500, abs=2e-4)
    assert found.upper_left == pytest.approx(upper_left, abs=1e-4)
    assert found.lower_right == pytest.approx(lower_right, abs=1e-4)
    assert found.margin < middle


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
