import numpy as np
import pytest

from thocs import measure

PS = 1e-12
REFERENCE = np.array([1.0, 1.5, 2.5, 3.0, 4.5]) * 1e-9
DIRECTIONS = np.array([1, -1, 1, -1, 1])


def test_known_shift():
    shifted = REFERENCE + np.array([3, -7, 2, 5, -1]) * PS
    assert measure.transition_difference(REFERENCE, DIRECTIONS, shifted, DIRECTIONS) == pytest.approx(7 * PS)


def test_worst_in_both_orders():
    first = REFERENCE + np.array([3, 9, 0, 0, 0]) * PS
    second = REFERENCE + np.array([9, 3, 0, 0, 0]) * PS
    assert measure.transition_difference(REFERENCE, DIRECTIONS, first, DIRECTIONS) == pytest.approx(9 * PS)
    assert measure.transition_difference(REFERENCE, DIRECTIONS, second, DIRECTIONS) == pytest.approx(9 * PS)


def test_swapped_direction_is_caught():
    # each edge must meet one of its own sense, half a ui or more away here
    result = measure.transition_difference(REFERENCE, DIRECTIONS, REFERENCE, -DIRECTIONS)
    assert result >= 500 * PS


def test_empty_and_garbled_inputs_fail():
    with pytest.raises(ValueError):
        measure.transition_difference(REFERENCE, DIRECTIONS, [], [])
    with pytest.raises(ValueError):
        measure.transition_difference(REFERENCE, DIRECTIONS, [np.nan], [1])
    with pytest.raises(ValueError):
        measure.transition_difference(REFERENCE, DIRECTIONS[:3], REFERENCE, DIRECTIONS)
    with pytest.raises(ValueError):
        measure.transition_difference(REFERENCE[DIRECTIONS > 0], DIRECTIONS[DIRECTIONS > 0], REFERENCE, DIRECTIONS)
