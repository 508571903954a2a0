import re

import numpy
import pytest

from cobandlock.measure import (NotMeasured, cycle_peak_to_peak, first_reaching, last_outside, mean_over, running_mean,
                                rising_crossings, settled_frequency)
from conftest import swept_waves, tank_waves


def test_hysteresis_ignores_ripple():
    time = numpy.linspace(0, 4e-9, 4001)
    signal = numpy.sin(2 * numpy.pi * 1e9 * time) + 0.02 * numpy.sin(2 * numpy.pi * 50e9 * time)
    bare = rising_crossings(time, signal)
    held = rising_crossings(time, signal, hysteresis=0.1)
    assert len(bare) > len(held)
    assert len(held) == 3
    assert numpy.allclose(held, [1e-9, 2e-9, 3e-9], atol=5e-12)


def test_crossing_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    signal = numpy.array([-1.0, -0.5, 1.5, 2.0])
    assert rising_crossings(time, signal) == pytest.approx([1.25])


def test_first_reaching_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    signal = numpy.array([0.0, 0.2, 0.6, 0.8])
    assert first_reaching(time, signal, 0.4, after=0.5) == pytest.approx(1.5)
    assert first_reaching(time, signal, 0.9, after=0.0) is None


def test_mean_over_is_time_weighted():
    # Dense samples early must not weigh more than sparse ones late; a sample mean gives about 1.01
    time = numpy.concatenate((numpy.linspace(0, 1, 1001), [2.0, 3.0, 4.0]))
    signal = numpy.where(time <= 1, 1.0, 3.0)
    assert mean_over(time, signal, 0.0, 4.0) == pytest.approx((1 + 2 + 3 + 3) / 4)
    assert mean_over(time, signal, 2.0, 3.5) == pytest.approx(3.0)


def test_last_outside():
    time = numpy.linspace(0, 20e-9, 20001)
    signal = 1 - numpy.exp(-time / 2e-9)
    assert last_outside(time, signal, 1.0, 0.02, after=0.0) == pytest.approx(2e-9 * numpy.log(50), abs=2e-12)
    assert last_outside(time, signal, 1.2, 0.02, after=0.0) is None


def test_peak_to_peak_between_samples():
    # Coarse samples: the parabola recovers the peak between them
    time = numpy.arange(0, 10e-9, 40e-12)
    signal = 0.5 * numpy.sin(2 * numpy.pi * 1e9 * time + 0.3)
    crossings = rising_crossings(time, signal, 0.05)
    swings = cycle_peak_to_peak(time, signal, crossings)
    assert numpy.allclose(swings, 1.0, rtol=1e-3)


# SETTLED FREQUENCY

def test_steady_tone():
    time, tp, tn = tank_waves(5.4321e9, 30e-9, step=2e-12, swing=0.7, start=0.3e-9, rise=2e-9)
    frequency, periods, swing = settled_frequency(time, tp - tn)
    assert frequency == pytest.approx(5.4321e9, rel=1e-4)
    assert periods == 50
    assert swing == pytest.approx(1.4, rel=1e-3)


def test_drifting_tone_is_not_measured():
    # 50 MHz over the last 30 ns: about 0.27 % between the last two groups of 50 periods
    stop, drift = 60e-9, 50e6

    def frequency(time):
        return 5.5e9 + drift * numpy.clip((time - (stop - 30e-9)) / 30e-9, 0, 1)

    time, tp, tn = swept_waves(frequency, stop)
    with pytest.raises(NotMeasured, match="not settled"):
        settled_frequency(time, tp - tn)


def chirp(share, centre=5.5e9, stop=40e-9):
    """Differential of a tone whose frequency rises by share of itself every 50 periods."""
    rate = share * centre * centre / 50

    def frequency(time):
        return centre + rate * (time - stop / 2)

    time, tp, tn = swept_waves(frequency, stop, step=1e-12)
    return time, tp - tn, frequency(stop)


@pytest.mark.parametrize("share", [3e-4, -3e-4])
def test_slow_chirp_inside_the_rule(share):
    # The reading is the mean over the last 50 periods, 25 periods before the end
    time, differential, final = chirp(share)
    frequency, periods, swing = settled_frequency(time, differential)
    assert frequency == pytest.approx(final * (1 - share / 2), rel=2e-5)


@pytest.mark.parametrize("share", [7e-4, -7e-4])
def test_slow_chirp_outside_the_rule(share):
    time, differential, final = chirp(share)
    with pytest.raises(NotMeasured, match="not settled"):
        settled_frequency(time, differential)


def period_step(first, last, stop_share=0.25):
    """Differential of a tone at first for 120 periods, then at last for 50 and a share of a period."""
    switch = 120 / first
    stop = switch + (50 + stop_share) / last
    time, tp, tn = swept_waves(lambda time: numpy.where(time < switch, first, last), stop, step=1e-12)
    return time, tp - tn


@pytest.mark.parametrize("share", [4e-4, -4e-4])
def test_period_step_inside_the_rule(share):
    # The last 50 periods alone are read, so the answer is the later tone, not a mean of both
    last = 5.5e9 * (1 + share)
    frequency, periods, swing = settled_frequency(*period_step(5.5e9, last))
    assert frequency == pytest.approx(last, rel=2e-6)


@pytest.mark.parametrize("share", [6e-4, -6e-4])
def test_period_step_outside_the_rule(share):
    # The later periods are shorter when the tone rises, so the drift carries the sign of the step
    with pytest.raises(NotMeasured, match=re.escape(f"by {share * 100:+.3f} %")):
        settled_frequency(*period_step(5.5e9, 5.5e9 * (1 + share)))


def test_settled_frequency_needs_periods():
    time = numpy.linspace(0, 10e-9, 10001)
    with pytest.raises(NotMeasured, match="periods"):
        settled_frequency(time, numpy.sin(2 * numpy.pi * 3e9 * time))
    with pytest.raises(NotMeasured, match="no signal"):
        settled_frequency(time, numpy.zeros_like(time))


def test_running_mean_strips_ripple_and_follows_a_step():
    time = numpy.linspace(0, 20e-9, 20001)
    level = numpy.where(time < 10e-9, 0.2, 0.5)
    signal = level + 0.05 * numpy.sin(2 * numpy.pi * 11e9 * time)
    smooth = running_mean(time, signal, 1e-9)
    settled = time > 11.2e-9
    assert numpy.max(numpy.abs(smooth[settled] - 0.5)) < 0.002
    assert abs(smooth[numpy.searchsorted(time, 9.5e-9)] - 0.2) < 0.002
    assert abs(smooth[numpy.searchsorted(time, 10.5e-9)] - 0.35) < 0.01


def test_running_mean_needs_a_window():
    with pytest.raises(ValueError):
        running_mean(numpy.arange(3.0), numpy.ones(3), 0)
