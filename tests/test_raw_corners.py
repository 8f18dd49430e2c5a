import pytest

from conftest import load_bench

raw_corners = load_bench("raw_corners")


@pytest.mark.parametrize("worst, bound", [(0.0709, 0.11), (-0.0709, 0.11), (0.0800, 0.12), (0.0801, 0.13),
                                          (0.1333, 0.20), (0.1433, 0.20), (0.0, 0.0)])
def test_a_bound_is_the_clean_worst_times_one_and_a_half_rounded_up_and_never_past_twenty_percent(worst, bound):
    assert raw_corners.bound(worst) == pytest.approx(bound, rel=0.0, abs=1e-12)
