import json
import math
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23
CODES = 32
COUNT_HZ = 125e6 / 512 * 32  # one count of the band search: 512 clk_ref cycles of 125 MHz, divout = f / 32


class ParameterError(Exception):
    """The model's parameter file is missing, garbled or lacks a part."""


# DESCRIBING FUNCTION

def describing_average(curve, amplitude, points=2048):
    """(2/pi) * integral over 0..pi of curve(amplitude cos t) sin^2 t dt.

    The large-signal value of a small-signal capacitance (or conductance) that depends on
    the voltage across it, under a swing amplitude cos t about the point where curve(0) is
    taken: the fundamental of the current that it carries, over that of a fixed value.
    """
    angle = (numpy.arange(points) + 0.5) * numpy.pi / points
    return float(2.0 / points * numpy.sum(curve(amplitude * numpy.cos(angle)) * numpy.sin(angle) ** 2))


def cubic(knots, values):
    """Natural cubic spline through (knots, values), as a function of an array."""
    knots = numpy.asarray(knots, dtype=float)
    values = numpy.asarray(values, dtype=float)
    count = len(knots)
    if count < 3 or numpy.any(numpy.diff(knots) <= 0):
        raise ValueError("a spline needs three or more rising knots")
    width = numpy.diff(knots)
    system = numpy.zeros((count, count))
    right = numpy.zeros(count)
    system[0, 0] = system[-1, -1] = 1.0
    for row in range(1, count - 1):
        system[row, row - 1] = width[row - 1]
        system[row, row] = 2 * (width[row - 1] + width[row])
        system[row, row + 1] = width[row]
        right[row] = 6 * ((values[row + 1] - values[row]) / width[row]
                          - (values[row] - values[row - 1]) / width[row - 1])
    curvature = numpy.linalg.solve(system, right)

    def spline(points):
        points = numpy.asarray(points, dtype=float)
        index = numpy.clip(numpy.searchsorted(knots, points) - 1, 0, count - 2)
        left, span = knots[index], width[index]
        share = (points - left) / span
        linear = values[index] * (1 - share) + values[index + 1] * share
        bend = (curvature[index] * ((1 - share) ** 3 - (1 - share)) + curvature[index + 1] * (share ** 3 - share))
        return linear + bend * span ** 2 / 6

    return spline


def even_curve(swings, values):
    """A curve of the differential tank voltage x, measured at x >= 0 and even in x (the core is symmetric)."""
    spline = cubic(swings, values)
    top = float(swings[-1])
    return lambda x: spline(numpy.minimum(numpy.abs(x), top))


def lc_frequency(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


# PARAMETERS

REQUIRED = {
    "corner": ("name", "temp", "vdd"),
    "coil": ("frequencies_hz", "susceptance_s", "conductance_s"),
    "bank": ("frequencies_hz", "capacitance_f", "conductance_s"),
    "tank": ("codes", "controls_v", "swings_v", "frequencies_hz", "capacitance_f", "conductance_s"),
    "swing": ("codes", "amplitude_v"),
}


def load(path):
    """The model at one corner from its parameter file (JSON, written by the model's benches)."""
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return Model(parameters, source=str(path))


def _array(parameters, part, key, source):
    try:
        values = numpy.asarray(parameters[part][key], dtype=float)
    except KeyError:
        raise ParameterError(f"{source}: no {part}.{key}") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{source}: {part}.{key} is not an array of numbers") from None
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ParameterError(f"{source}: {part}.{key} is empty or holds values that are not finite")
    return values


class Model:
    """f(code, vctrl) = 1 / (2 pi sqrt(L C)) of the tank, with C the coil's own capacitance, the
    core's capacitance at the code with the tank at rest, and the change that the control voltage
    and the swing make to every nonlinear capacitance of the core (varactors, pair, switches),
    averaged over the swing by the describing function. Frequencies in Hz, voltages in V."""

    def __init__(self, parameters, source="parameters"):
        if not isinstance(parameters, dict):
            raise ParameterError(f"{source}: not a table of parts")
        for part, keys in REQUIRED.items():
            if not isinstance(parameters.get(part), dict):
                raise ParameterError(f"{source}: no part '{part}'")
            for key in keys:
                if key not in parameters[part]:
                    raise ParameterError(f"{source}: no {part}.{key}")
        self.parameters = parameters
        self.source = source
        read = lambda part, key: _array(parameters, part, key, source)
        self.temperature = float(parameters["corner"]["temp"])

        # COIL
        # B(w) w = w^2 Cw - 1/L over the measured frequencies: the coil's inductance and own capacitance
        coil_frequencies = read("coil", "frequencies_hz")
        omega = 2 * math.pi * coil_frequencies
        susceptance = read("coil", "susceptance_s")
        if susceptance.shape != coil_frequencies.shape or len(omega) < 2:
            raise ParameterError(f"{source}: the coil needs its susceptance at two or more frequencies")
        design = numpy.column_stack([omega ** 2, -numpy.ones_like(omega)])
        scale = numpy.linalg.norm(design, axis=0)
        (own, inverse), *_ = numpy.linalg.lstsq(design / scale, susceptance * omega, rcond=None)
        own, inverse = own / scale[0], inverse / scale[1]
        if inverse <= 0:
            raise ParameterError(f"{source}: the coil's susceptance gives no inductance")
        self.inductance = 1.0 / inverse
        self.coil_capacitance = float(own)
        self.coil_frequencies = coil_frequencies
        self.coil_conductances = read("coil", "conductance_s")

        # BANK
        self.bank_frequencies = read("bank", "frequencies_hz")
        self.bank_capacitance = read("bank", "capacitance_f")
        self.bank_conductance = read("bank", "conductance_s")
        if self.bank_capacitance.shape != (CODES, len(self.bank_frequencies)):
            raise ParameterError(f"{source}: bank.capacitance_f must hold {CODES} codes at each frequency")

        # TANK
        self.tank_codes = read("tank", "codes").astype(int)
        self.controls = read("tank", "controls_v")
        self.swings = read("tank", "swings_v")
        self.tank_frequencies = read("tank", "frequencies_hz")
        shape = (len(self.tank_codes), len(self.controls), len(self.swings), len(self.tank_frequencies))
        self.tank_capacitance = read("tank", "capacitance_f")
        self.tank_conductance = read("tank", "conductance_s")
        if self.tank_capacitance.shape != shape or self.tank_conductance.shape != shape:
            raise ParameterError(f"{source}: tank arrays must be codes x controls x swings x frequencies {shape}")
        if self.swings[0] != 0 or 0.6 not in numpy.round(self.controls, 6):
            raise ParameterError(f"{source}: the tank must be measured at rest and at 0.6 V")
        self.rest_control = int(numpy.flatnonzero(numpy.isclose(self.controls, 0.6))[0])

        # SWING
        self.swing_codes = read("swing", "codes")
        self.swing_amplitudes = read("swing", "amplitude_v")
        if self.swing_codes.shape != self.swing_amplitudes.shape or numpy.any(self.swing_amplitudes <= 0):
            raise ParameterError(f"{source}: swing.amplitude_v must be positive, one for each code")
        self._corrections = {}

        # DRIVEN TANK
        # The quasi-static average takes the pair's tail node as following the swing; with the tank
        # driven as it runs, the tail node lags, so the core's large-signal C at 0.6 V is measured
        # and the difference from the quasi-static average is carried to every control voltage.
        self.drive_codes, self.dynamic = numpy.array([0.0]), numpy.array([0.0])
        if "drive" in parameters:
            codes = _array(parameters, "drive", "codes", source)
            measured = _array(parameters, "drive", "capacitance_f", source)
            amplitudes = _array(parameters, "drive", "amplitude_v", source)
            frequencies = _array(parameters, "drive", "frequencies_hz", source)
            if not codes.shape == measured.shape == amplitudes.shape == frequencies.shape:
                raise ParameterError(f"{source}: drive arrays must hold one value for each code")
            self.dynamic = numpy.array([
                value - self.quasi_static(int(code), 0.6, frequency, amplitude)
                for code, value, amplitude, frequency in zip(codes, measured, amplitudes, frequencies)])
            self.drive_codes = codes

    # CAPACITANCE

    def amplitude(self, code):
        """Differential peak swing of the tank at the code, from the transients, piecewise linear in code."""
        return float(numpy.interp(code, self.swing_codes, self.swing_amplitudes))

    def _correction(self, index, amplitude):
        """For tank code index: large-signal C at each control and frequency, less C at 0.6 V at rest."""
        key = (index, round(amplitude, 9))
        if key not in self._corrections:
            table = numpy.empty((len(self.controls), len(self.tank_frequencies)))
            for control in range(len(self.controls)):
                for frequency in range(len(self.tank_frequencies)):
                    curve = even_curve(self.swings, self.tank_capacitance[index, control, :, frequency])
                    table[control, frequency] = describing_average(curve, amplitude)
            table -= self.tank_capacitance[index, self.rest_control, 0, :]
            self._corrections[key] = table
        return self._corrections[key]

    def capacitance(self, code, vctrl, frequency, amplitude=None):
        """Large-signal differential capacitance of the core (without the coil), F."""
        dynamic = float(numpy.interp(code, self.drive_codes, self.dynamic))
        return self.quasi_static(code, vctrl, frequency, amplitude) + dynamic

    def quasi_static(self, code, vctrl, frequency, amplitude=None):
        """The core's C at rest at the code, and its change with control and swing by the describing function."""
        amplitude = self.amplitude(code) if amplitude is None else amplitude
        at_rest = numpy.interp(frequency, self.bank_frequencies, self.bank_capacitance[code])
        changes = []
        for index in range(len(self.tank_codes)):
            table = self._correction(index, amplitude)
            by_frequency = [numpy.interp(frequency, self.tank_frequencies, row) for row in table]
            changes.append(float(cubic(self.controls, by_frequency)(vctrl)))
        change = numpy.interp(code, self.tank_codes, changes)
        return float(at_rest + change)

    def frequency(self, code, vctrl, amplitude=None):
        """f(code, vctrl) in Hz: 1 / (2 pi sqrt(L (Cw + C))), C taken at the frequency that it gives."""
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        frequency = 5.5e9
        for _ in range(6):
            total = self.coil_capacitance + self.capacitance(code, vctrl, frequency, amplitude)
            frequency = lc_frequency(self.inductance, total)
        return frequency

    def table(self, controls):
        """f(code, vctrl) in Hz for every code (rows) at each control voltage (columns)."""
        return numpy.array([[self.frequency(code, control) for control in controls] for code in range(CODES)])

    def control_for(self, code, target, low=0.3, high=0.9):
        """The control voltage at which the code runs at target, by bisection on the rising tuning.

        Outside low to high the answer is extrapolated linearly from the nearer end, so that a
        band that misses the target tells how far it misses it.
        """
        f_low, f_high = self.frequency(code, low), self.frequency(code, high)
        if target <= f_low:
            slope = (self.frequency(code, low + 0.05) - f_low) / 0.05
            return low - (f_low - target) / slope
        if target >= f_high:
            slope = (f_high - self.frequency(code, high - 0.05)) / 0.05
            return high + (target - f_high) / slope
        for _ in range(40):
            middle = (low + high) / 2
            if self.frequency(code, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    # SWING BY ENERGY BALANCE

    def balanced_amplitude(self, code, vctrl=0.6):
        """The swing at which the core's large-signal conductance cancels the coil's loss.

        The describing function of the core's measured small-signal conductance G(x) against
        the held tank voltage is its large-signal conductance; the swing settles where that
        plus the coil's conductance is zero.
        """
        frequency = self.frequency(code, vctrl)
        coil = float(numpy.interp(frequency, self.coil_frequencies, self.coil_conductances))
        at_rest = float(numpy.interp(frequency, self.bank_frequencies, self.bank_conductance[code]))
        control = int(numpy.argmin(numpy.abs(self.controls - vctrl)))

        def net(amplitude):
            changes = []
            for index in range(len(self.tank_codes)):
                row = [describing_average(even_curve(self.swings, self.tank_conductance[index, control, :, column]),
                                          amplitude) - self.tank_conductance[index, self.rest_control, 0, column]
                       for column in range(len(self.tank_frequencies))]
                changes.append(numpy.interp(frequency, self.tank_frequencies, row))
            return coil + at_rest + float(numpy.interp(code, self.tank_codes, changes))

        low, high = 0.02, float(self.swings[-1])
        if net(low) >= 0 or net(high) <= 0:
            raise ValueError(f"code {code}: the core's conductance does not cross the coil's loss over the swings held")
        for _ in range(40):
            middle = (low + high) / 2
            if net(middle) < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    # PHASE NOISE

    def phase_noise(self, noise, code, offsets):
        """Phase noise L(offset) in dBc/Hz at the code and 0.6 V, an ISF estimate, with each group's share.

        White noise near the carrier: the noise current into the held tank at each point x of the
        cycle, weighted by the ISF of a sinusoidal LC tank (sin^2 of the phase) over the cycle, and
        the coil's 4kTG, against q_max = C V. Low-frequency noise of the tail current moves the
        frequency through pushing (df/dI, from two transients). Returns (dBc/Hz at each offset,
        {group: share of the total power at each offset}).
        """
        index = list(noise["codes"]).index(code)
        swings = numpy.asarray(noise["swings_v"], dtype=float)
        frequencies = numpy.asarray(noise["frequencies_hz"], dtype=float)
        offsets = numpy.asarray(offsets, dtype=float)
        carrier = self.frequency(code, 0.6)
        amplitude = self.amplitude(code)
        charge = (self.coil_capacitance + self.capacitance(code, 0.6, carrier)) * amplitude

        def isf_weighted(densities):
            near = [numpy.interp(carrier, frequencies, row) for row in numpy.asarray(densities, dtype=float)]
            return 0.5 * describing_average(even_curve(swings, near), amplitude)

        coil = 4 * BOLTZMANN * (self.temperature + 273.15) * float(
            numpy.interp(carrier, self.coil_frequencies, self.coil_conductances))
        white = {group: isf_weighted(values[index]) for group, values in noise["differential_a2_per_hz"].items()}
        white["coil"] = 0.5 * coil
        tail_offsets = numpy.asarray(noise["tail_offsets_hz"], dtype=float)
        pushing = float(noise["pushing_hz_per_a"][index])
        parts = {}
        for group, density in white.items():
            parts[group] = density / (2 * charge ** 2 * (2 * math.pi * offsets) ** 2)
        for group, values in noise["tail_a2_per_hz"].items():
            tail = numpy.interp(numpy.log(offsets), numpy.log(tail_offsets), numpy.asarray(values[index], dtype=float))
            parts[group] = parts.get(group, 0) + pushing ** 2 * tail / (2 * offsets ** 2)
        total = sum(parts.values())
        shares = {group: part / total for group, part in parts.items()}
        return 10 * numpy.log10(total), shares


def with_balanced_swing(parameters, rounds=3, source="parameters"):
    """The model with its swings from the energy balance instead of transients, for runs with no transient.

    Each round takes the swing at codes 0, 16 and 31 where the core's large-signal conductance
    cancels the coil's loss at the frequency that the previous round gave.
    """
    parameters = dict(parameters)
    codes = [0, 16, 31]
    parameters["swing"] = {"codes": codes, "amplitude_v": [0.7] * len(codes)}
    tank = Model(parameters, source=source)
    for _ in range(rounds):
        parameters["swing"] = {"codes": codes, "amplitude_v": [tank.balanced_amplitude(code) for code in codes]}
        tank = Model(parameters, source=source)
    return tank
