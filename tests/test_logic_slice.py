import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).absolute().parent.parent / "benches" / "logic_cases"))

from slice_tables import boundary_codes, clipped_table, crossing_codes  # noqa: E402


class LinearTable:
    """Phase falling 0.03 UI a code from 0 at code 32, locked from low to high."""

    def __init__(self, low, high):
        self.codes = list(range(64))
        self.locked = [low <= code <= high for code in self.codes]
        self.phase_ui = [(32 - code) * 0.03 if locked else None for code, locked in zip(self.codes, self.locked)]
        self.limits = (low, high)

    def clipped(self, low, high):
        return LinearTable(max(low, self.limits[0]), min(high, self.limits[1]))


def test_boundaries_of_a_later_sampling_point():
    # skew +0.2 UI: boundaries where the phase is +0.3 and -0.7 UI, centres where it is -0.2 and +0.8 UI
    table = LinearTable(5, 58)
    assert boundary_codes(table, 0.2) == pytest.approx([22.0, 32 + 0.7 / 0.03])
    assert crossing_codes(table, 0.2, 0.0) == pytest.approx([32 - 0.8 / 0.03, 32 + 0.2 / 0.03])


def test_boundary_at_the_mid_code_counted_once():
    assert boundary_codes(LinearTable(5, 58), 0.5) == pytest.approx([32.0])


def test_clipped_table_leaves_the_nearer_boundary():
    clipped = clipped_table(LinearTable(5, 58), 0.2)
    assert clipped.limits == (5, 52)
    assert boundary_codes(clipped, 0.2) == pytest.approx([22.0])


def test_clipped_table_keeps_the_eye_of_a_single_boundary():
    clipped = clipped_table(LinearTable(20, 45), 0.2)
    assert clipped.limits == (20, 43)
    assert boundary_codes(clipped, 0.2) == pytest.approx([22.0])


def test_table_without_the_mid_code_fails():
    with pytest.raises(ValueError):
        clipped_table(LinearTable(40, 58), 0.2)
