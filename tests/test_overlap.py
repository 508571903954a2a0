import numpy
import pytest

from cobandlock.overlap_bench import overlaps


def bands(lows, highs):
    return numpy.column_stack([lows, highs])


def test_overlap_of_two_bands_is_the_shared_share_of_the_smaller_span():
    # band 0 runs 5.90 to 6.00 GHz, band 1 5.85 to 5.93: 30 MHz shared of the smaller 80 MHz
    shares, spans = overlaps(bands([5.90e9, 5.85e9], [6.00e9, 5.93e9]))
    assert shares[0] == pytest.approx(100 * 30 / 80)
    assert spans == pytest.approx([100e6, 80e6])


def test_overlap_is_the_same_whichever_band_runs_higher():
    table = bands([5.90e9, 5.85e9, 5.78e9], [6.00e9, 5.93e9, 5.86e9])
    forward, _ = overlaps(table)
    backward, _ = overlaps(table[::-1])
    assert backward[::-1] == pytest.approx(forward)


def test_worst_pair_is_found_in_both_orders():
    # the pair (1, 2) shares 10 MHz, the pair (0, 1) 30 MHz
    table = bands([5.90e9, 5.85e9, 5.83e9], [6.00e9, 5.93e9, 5.86e9])
    forward, _ = overlaps(table)
    backward, _ = overlaps(table[::-1])
    assert int(numpy.argmin(forward)) == 1
    assert int(numpy.argmin(backward)) == 0
    assert forward.min() == pytest.approx(backward.min()) == pytest.approx(100 * 10 / 30)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    shares, _ = overlaps(bands([5.95e9, 5.80e9], [6.05e9, 5.90e9]))
    assert shares[0] == pytest.approx(-50.0)


def test_the_ends_may_come_in_either_column():
    shares, _ = overlaps(numpy.array([[6.00e9, 5.90e9], [5.93e9, 5.85e9]]))
    assert shares[0] == pytest.approx(100 * 30 / 80)
