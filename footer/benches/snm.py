"""Static noise margin from the butterfly of two loop-cut half cells."""

import dataclasses

import numpy as np

from ..errors import FooterError

# differences between the curves below this count as a touch, not a lobe
TOUCH_VOLTS = 1e-6


class MarginError(FooterError):
    pass


@dataclasses.dataclass
class Butterfly:
    """Side of the largest square in each data lobe, in volts. upper_left is the lobe where q is low.

    third is set when the curves also cross near q = qb, at a third stable point between the two data states."""

    upper_left: float
    lower_right: float
    third: bool = False

    @property
    def margin(self):
        return min(self.upper_left, self.lower_right)


def butterfly(gate, first, second):
    """The lobes between the two transfer curves of a cut cell.

    first is the output of the inverter that drives q and second that of the inverter that drives qb, both
    against the same swept gate voltage. In the (q, qb) plane the curves are q = first(gate) and
    qb = second(gate)."""
    gate, first, second = (_array(values, name) for values, name in ((gate, "gate"), (first, "first"), (second, "second")))
    if not len(gate) == len(first) == len(second):
        raise MarginError(f"the sweep has {len(gate)} points but the outputs {len(first)} and {len(second)}")
    if len(gate) < 3:
        raise MarginError(f"a sweep of {len(gate)} points draws no butterfly")
    order = np.argsort(gate)
    gate, first, second = gate[order], first[order], second[order]
    if np.any(np.diff(gate) <= 0):
        raise MarginError("the gate sweep repeats a voltage")

    # rotate by 45 degrees: u along q - qb, v along q + qb
    root2 = np.sqrt(2.0)
    u_first, v_first = (first - gate) / root2, (first + gate) / root2
    u_second, v_second = (gate - second) / root2, (gate + second) / root2
    u_first, v_first = u_first[::-1], v_first[::-1]
    for name, u in (("first", u_first), ("second", u_second)):
        if np.any(np.diff(u) <= 0):
            raise MarginError(f"the {name} output rises with its gate faster than the gate itself, so it is no inverter")

    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if low >= high:
        return Butterfly(0.0, 0.0)
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    difference = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)
    return _lobes(difference / root2)


def _lobes(difference):
    """Largest squares of the two data lobes, from the rotated curves' difference along u.

    Along u the crossings alternate between stable points, where the difference falls through zero, and
    metastable points, where it rises. The lobe that guards q low is the negative run just before the first
    rising crossing, and the lobe that guards q high is the positive run just after the last one. Two rising
    crossings put a third stable point between them, and the small lobes around it guard no data. The
    slivers beyond the outer stable points are not lobes either. A cell without a rising crossing holds no
    data, so both lobes are 0.

    The third point is found from the rising crossings rather than by counting every crossing, because the
    outer stable points can sit on the ends of the sweep, where the curves meet without a sign change."""
    signs = np.where(difference > TOUCH_VOLTS, 1, np.where(difference < -TOUCH_VOLTS, -1, 0))
    kept = np.flatnonzero(signs)
    runs = []
    for index in kept:
        if runs and runs[-1][0] == signs[index]:
            runs[-1][1] = max(runs[-1][1], abs(difference[index]))
        else:
            runs.append([signs[index], abs(difference[index])])

    rising = [index for index, ((sign, _), (next_sign, _)) in enumerate(zip(runs, runs[1:])) if sign < 0 < next_sign]
    if not rising:
        return Butterfly(0.0, 0.0)
    return Butterfly(float(runs[rising[0]][1]), float(runs[rising[-1] + 1][1]), len(rising) > 1)


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MarginError(f"{name} is not a list of voltages")
    if not np.all(np.isfinite(array)):
        raise MarginError(f"{name} holds a value that is not a number")
    return array
