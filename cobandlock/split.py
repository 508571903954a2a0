from cobandlock.post import figure, lacking, note

# COUNT
# 512 cycles of the 125 MHz reference count the tank divided by 32
REFERENCE_HZ = 125e6
WINDOW_CYCLES = 512
DIVISION = 32
COUNT_HZ = REFERENCE_HZ * DIVISION / WINDOW_CYCLES

# CONTROL VOLTAGES
LOW, MIDDLE, HIGH = 0.3, 0.6, 0.9

# HALF STEPS, BY TARGET
# The band search's half_step input for each target, an integer count; the split table
# of the design notes sets them.
HALF_STEPS = {6.0e9: 3, 5.5e9: 2, 5.0e9: 1}

# PAIRS AND THEIR NEAREST TARGETS
TARGETS = {(0, 1): 6.0e9, (15, 16): 5.5e9, (30, 31): 5.0e9}


def name(lower, part="slack"):
    """Figure name of a pair's slack, or of its above, below or step part."""
    if part == "slack":
        return f"split_{lower}_{lower + 1}_counts"
    return f"split_{lower}_{lower + 1}_{part}_counts"


def points(lower):
    """The four points that the split of bands lower and lower + 1 needs."""
    return [(lower, LOW), (lower, MIDDLE), (lower + 1, MIDDLE), (lower + 1, HIGH)]


def half_step(lower):
    """half_step of the target nearest the pair (lower, lower + 1)."""
    return HALF_STEPS[TARGETS[lower, lower + 1]]


def slack(frequencies, lower, half_step):
    """(slack, above, below, step) in counts for the pair (lower, lower + 1).

    above is the tuning above 0.6 V in band lower + 1, below the tuning under 0.6 V in band
    lower, and step the distance of the two bands at 0.6 V. A search that keeps a bit while
    count >= target - half_step needs above >= half_step + 1 and below >= step - half_step + 1.
    """
    upper = lower + 1
    above = (frequencies[upper, HIGH] - frequencies[upper, MIDDLE]) / COUNT_HZ
    below = (frequencies[lower, MIDDLE] - frequencies[lower, LOW]) / COUNT_HZ
    step = (frequencies[lower, MIDDLE] - frequencies[upper, MIDDLE]) / COUNT_HZ
    return min(above - (half_step + 1), below - (step - half_step + 1)), above, below, step


def report(program, frequencies, lower):
    """Print the pair's slack and its parts; return a failure naming the points it lacks, or None."""
    failure = lacking(frequencies, points(lower), [name(lower)])
    if failure:
        return failure
    steps = half_step(lower)
    least, above, below, step = slack(frequencies, lower, steps)
    figure(name(lower), least)
    figure(name(lower, "above"), above)
    figure(name(lower, "below"), below)
    figure(name(lower, "step"), step)
    note(program, f"bands {lower} and {lower + 1}: A = {above:.2f} counts above 0.6 V in band {lower + 1}, "
                  f"B = {below:.2f} below 0.6 V in band {lower}, S = {step:.2f}, h = {steps} "
                  f"(target {TARGETS[lower, lower + 1] / 1e9:.1f} GHz), slack {least:.2f}")
    return None
