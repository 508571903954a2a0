import numpy


class NotMeasured(Exception):
    """A valid file from which this figure cannot be read."""


# CROSSINGS

def rising_crossings(time, signal, hysteresis=0.0):
    """Times where signal rises through zero, linearly interpolated.

    With hysteresis h, a crossing counts only once the signal has been below -h
    since the last one and then rises above +h; its time is the last zero
    crossing before it passed +h.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    below = signal[:-1] < 0
    index = numpy.flatnonzero(below & (signal[1:] >= 0))
    if hysteresis > 0:
        state = numpy.where(signal > hysteresis, 1, numpy.where(signal < -hysteresis, -1, 0))
        last_set = numpy.maximum.accumulate(numpy.where(state != 0, numpy.arange(len(state)), 0))
        held = numpy.where(state[last_set] != 0, state[last_set], 0)
        armed = numpy.flatnonzero((held[:-1] == -1) & (held[1:] == 1)) + 1
        before = numpy.searchsorted(index, armed, side="left") - 1
        index = index[before[before >= 0]]
    left, right = signal[index], signal[index + 1]
    return time[index] + (0.0 - left) * (time[index + 1] - time[index]) / (right - left)


def first_rising(time, signal, hysteresis=0.0, after=None):
    crossings = rising_crossings(time, signal, hysteresis)
    if after is not None:
        crossings = crossings[crossings >= after]
    return crossings[0] if len(crossings) else None


def first_reaching(time, signal, level, after):
    """First time at or after 'after' where signal reaches level, interpolated."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    index = numpy.flatnonzero((signal >= level) & (time >= after))
    if not len(index):
        return None
    reached = index[0]
    if reached == 0 or signal[reached - 1] >= level:
        return max(time[reached], after)
    share = (level - signal[reached - 1]) / (signal[reached] - signal[reached - 1])
    return max(time[reached - 1] + share * (time[reached] - time[reached - 1]), after)


def cycles_between(crossings, start, stop):
    """Cycles of a tone between two instants, from its rising crossings; None if either lies outside them.

    Each instant is placed between the crossings around it, linearly: k + (t - c[k]) / (c[k+1] - c[k]).
    """
    crossings = numpy.asarray(crossings, dtype=float)
    if len(crossings) < 2 or not crossings[0] <= start <= stop < crossings[-1]:
        return None

    def phase(instant):
        k = int(numpy.searchsorted(crossings, instant, side="right")) - 1
        return k + (instant - crossings[k]) / (crossings[k + 1] - crossings[k])

    return float(phase(stop) - phase(start))


# AVERAGES

def value_at(time, signal, instant):
    return float(numpy.interp(instant, time, signal))


def mean_over(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop], trapezoidal."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2 / (stop - start))


def running_mean(time, signal, width):
    """Mean of signal over the trailing window [t - width, t] at every sample (time-weighted)."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if width <= 0:
        raise ValueError("the window must be longer than zero")
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    start = numpy.maximum(time - width, time[0])
    area_at_start = numpy.interp(start, time, area)
    span = time - start
    mean = signal.copy()
    inside = span > 0
    mean[inside] = (area[inside] - area_at_start[inside]) / span[inside]
    return mean


def last_outside(time, signal, final, share, after):
    """Last time after 'after' that signal lies outside final +- share*|final|; None if it ends outside."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    band = share * abs(final)
    outside = numpy.flatnonzero((numpy.abs(signal - final) > band) & (time >= after))
    if not len(outside):
        return after
    last = outside[-1]
    if last == len(signal) - 1:
        return None
    # Interpolate the entry into the band between the last outside sample and the next
    edge = final + band if signal[last] > final else final - band
    share_of_step = (edge - signal[last]) / (signal[last + 1] - signal[last])
    return time[last] + share_of_step * (time[last + 1] - time[last])


# CYCLES

def _vertex(time, signal, index):
    """Extreme value of the parabola through the three samples around index."""
    index = numpy.clip(index, 1, len(signal) - 2)
    early, middle, late = time[index - 1], time[index], time[index + 1]
    first, second, third = signal[index - 1], signal[index], signal[index + 1]
    slope = (second - first) / (middle - early)
    curvature = ((third - second) / (late - middle) - slope) / (late - early)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        # Newton form: first + slope (t - early) + curvature (t - early) (t - middle)
        instant = (early + middle) / 2 - slope / (2 * curvature)
        vertex = first + slope * (instant - early) + curvature * (instant - early) * (instant - middle)
    inside = (curvature != 0) & (instant >= early) & (instant <= late)
    return numpy.where(inside, vertex, second)


def cycle_peak_to_peak(time, signal, crossings):
    """Peak-to-peak of signal within each cycle between successive crossings."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    bounds = numpy.searchsorted(time, crossings)
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < 3:
            result.append(numpy.nan)
            continue
        part = signal[start:stop]
        high = _vertex(time, signal, numpy.array([start + numpy.argmax(part)]))[0]
        low = _vertex(time, signal, numpy.array([start + numpy.argmin(part)]))[0]
        result.append(high - low)
    return numpy.array(result)


def settled_frequency(time, differential, group=50, agreement=5e-4):
    """Frequency over the last group of periods of a running oscillator, its period count and swing.

    The mean period of the last group must agree with the mean period of the group
    before it within the share given; a tank still pulling in frequency is not measured.
    """
    time = numpy.asarray(time, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    late = differential[len(differential) // 2:]
    hysteresis = 0.1 * float(numpy.max(numpy.abs(late))) if len(late) else 0.0
    if hysteresis <= 0:
        raise NotMeasured("no signal in the second half of the run")
    crossings = rising_crossings(time, differential, hysteresis)
    periods = len(crossings) - 1
    if periods < 2 * group:
        raise NotMeasured(f"only {max(periods, 0)} periods in the run, {2 * group} needed")
    last = (crossings[-1] - crossings[-1 - group]) / group
    before = (crossings[-1 - group] - crossings[-1 - 2 * group]) / group
    drift = (before - last) / last
    if abs(drift) > agreement:
        raise NotMeasured(f"the mean period of the last {group} periods differs from the {group} before "
                          f"by {drift * 100:+.3f} %, more than {agreement * 100:g} %: not settled")
    swings = cycle_peak_to_peak(time, differential, crossings[-1 - group:])
    return 1 / last, group, float(numpy.median(swings))


# WORST PICKS

def worst_device_voltage(waves, devices):
    """Largest peak |Vgs|, |Vgd|, |Vds| over a table {device: (drain, gate, source)}.

    Returns (volts, device, terminal pair).
    """
    worst = (-numpy.inf, None, None)
    for device, (drain, gate, source) in devices.items():
        pairs = {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source)}
        for pair, (first, second) in pairs.items():
            peak = float(numpy.max(numpy.abs(waves[first] - waves[second])))
            if peak > worst[0]:
                worst = (peak, device, pair)
    return worst


def steepest_slope(controls, frequencies):
    """Slope of largest magnitude between adjacent points, signed, and its index."""
    controls = numpy.asarray(controls, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    order = numpy.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    slopes = numpy.diff(frequencies) / numpy.diff(controls)
    index = int(numpy.argmax(numpy.abs(slopes)))
    return float(slopes[index]), index, slopes
