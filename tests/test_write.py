import numpy as np
import pytest

from footer.benches.write import WriteError, trip

VDD = 1.8
BITLINE = np.linspace(VDD, 0, 1801)


def cell(flip_at, start=VDD):
    stored = np.where(BITLINE > flip_at, start, 0.05)
    other = np.where(BITLINE > flip_at, 0.0, 1.75)
    return stored, other


def test_flip_is_found_between_two_points():
    value = trip(BITLINE, *cell(0.7005), VDD)
    assert 0.7 <= value <= 0.701


def test_a_cell_that_never_flips_fails():
    with pytest.raises(WriteError, match="never flips"):
        trip(BITLINE, *cell(-1), VDD)


def test_a_cell_that_flips_at_the_last_point_is_measured():
    assert trip(BITLINE, *cell(0.0005), VDD) == pytest.approx(0.0, abs=1e-3)


def test_a_cell_without_its_data_at_the_start_fails():
    with pytest.raises(WriteError, match="does not hold its data"):
        trip(BITLINE, *cell(0.7, start=VDD / 2 - 0.01), VDD)


def test_half_the_supply_at_the_start_is_enough():
    assert trip(BITLINE, *cell(0.7, start=VDD / 2), VDD) == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("bitline, stored, other, words", [
    (BITLINE[::-1], *cell(0.7), "does not fall"),
    (BITLINE, cell(0.7)[0][:-1], cell(0.7)[1], "points"),
    (BITLINE, np.full_like(BITLINE, np.nan), cell(0.7)[1], "not a number"),
])
def test_bad_sweeps_fail(bitline, stored, other, words):
    with pytest.raises(WriteError, match=words):
        trip(bitline, stored, other, VDD)
