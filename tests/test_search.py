import pytest

from cobandlock import search_bench
from cobandlock.model import COUNT_HZ


def falling(top=6.2e9, step=50e6):
    return [top - code * step for code in range(32)]


def test_between_targets_lie_midway_between_the_bands_either_side():
    # code 19 runs at 5.25 GHz and code 20 at 5.20; code 9 at 5.75 and code 10 at 5.70
    frequencies = falling()
    counts = search_bench.between_targets(frequencies)
    assert counts == [round(5.225e9 / COUNT_HZ), round(5.725e9 / COUNT_HZ)]


def test_between_targets_outside_the_bands_fail():
    with pytest.raises(ValueError, match="5.25 GHz"):
        search_bench.between_targets(falling(top=5.2e9, step=10e6))


def test_between_targets_of_a_table_in_the_other_code_order_fail():
    with pytest.raises(ValueError, match="0 pairs"):
        search_bench.between_targets(falling()[::-1])
