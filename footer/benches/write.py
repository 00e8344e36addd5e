"""Write trip: the bit-line voltage at which a cell gives up its stored one."""

import numpy as np

from ..errors import FooterError


class WriteError(FooterError):
    pass


def trip(bitline, stored, other, vdd):
    """The bit-line voltage where the stored node first falls below the other one.

    The sweep starts with the bit line at the top. A cell that does not hold its data there, or that never
    flips, has no write trip, and both raise."""
    bitline, stored, other = (np.asarray(values, dtype=float) for values in (bitline, stored, other))
    if not len(bitline) == len(stored) == len(other) or len(bitline) < 2:
        raise WriteError(f"the sweep has {len(bitline)} points against {len(stored)} and {len(other)} node voltages")
    if not all(np.all(np.isfinite(values)) for values in (bitline, stored, other)):
        raise WriteError("the sweep holds a value that is not a number")
    if np.any(np.diff(bitline) >= 0):
        raise WriteError("the bit line does not fall at every point of the sweep")

    difference = stored - other
    if difference[0] < vdd / 2:
        raise WriteError(f"the cell does not hold its data at the start of the sweep (bit line at {bitline[0]:.3g} V, "
                         f"{difference[0]:.3g} V between its nodes)")
    flipped = np.flatnonzero(difference <= 0)
    if not len(flipped):
        raise WriteError(f"the cell never flips with the bit line down to {bitline[-1]:.3g} V "
                         f"({difference[-1]:.3g} V between its nodes at the end)")
    index = flipped[0]
    before, after = difference[index - 1], difference[index]
    return float(bitline[index - 1] + (bitline[index] - bitline[index - 1]) * before / (before - after))
