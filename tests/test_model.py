import json
import math

import numpy
import pytest

from cobandlock import model
from cobandlock.model import BOLTZMANN, CODES, Model, ParameterError

INDUCTANCE = 1.5e-9
COIL_C = 30e-15
FREQUENCIES = [4.5e9, 5.5e9, 6.5e9]
CONTROLS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
SWINGS = [round(0.1 * step, 1) for step in range(13)]


def parameters(bank=lambda code: 400e-15 + code * 12e-15, held=lambda control, swing: 0.0, amplitude=0.7):
    """A tank whose core holds bank(code) at rest, plus held(control, swing) less held(0.6, 0)."""
    omega = 2 * math.pi * numpy.array(FREQUENCIES)
    codes = [0, 16, 31]
    capacitance = [[[[bank(code) + held(control, swing) - held(0.6, 0)] * 3 for swing in SWINGS]
                     for control in CONTROLS] for code in codes]
    return {
        "corner": {"name": "tt", "temp": 27.0, "vdd": 1.2},
        "coil": {"frequencies_hz": FREQUENCIES, "susceptance_s": list(omega * COIL_C - 1 / (omega * INDUCTANCE)),
                 "conductance_s": [2e-3] * 3},
        "bank": {"frequencies_hz": FREQUENCIES, "capacitance_f": [[bank(code)] * 3 for code in range(CODES)],
                 "conductance_s": [[-4e-3] * 3 for _ in range(CODES)]},
        "tank": {"codes": codes, "controls_v": CONTROLS, "swings_v": SWINGS, "frequencies_hz": FREQUENCIES,
                 "capacitance_f": capacitance,
                 "conductance_s": [[[[-4e-3 + 8e-3 * swing] * 3 for swing in SWINGS] for _ in CONTROLS]
                                   for _ in codes]},
        "swing": {"codes": codes, "amplitude_v": [amplitude] * 3},
    }


# LC

def test_fixed_lc_gives_its_frequency():
    tank = Model(parameters())
    assert tank.inductance == pytest.approx(INDUCTANCE, rel=1e-9)
    assert tank.coil_capacitance == pytest.approx(COIL_C, rel=1e-6)
    for code in (0, 7, 16, 31):
        expected = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (COIL_C + 400e-15 + code * 12e-15)))
        assert tank.frequency(code, 0.6) == pytest.approx(expected, rel=1e-9)
        assert tank.frequency(code, 0.3) == pytest.approx(expected, rel=1e-9)


def test_a_larger_capacitance_runs_lower_by_its_square_root():
    small = Model(parameters(bank=lambda code: 400e-15)).frequency(0, 0.6)
    large = Model(parameters(bank=lambda code: 4 * 400e-15 + 3 * COIL_C)).frequency(0, 0.6)
    assert small / large == pytest.approx(2.0, rel=1e-9)


# DESCRIBING FUNCTION

def step_average(low, high, edge, amplitude):
    """(2/pi) integral of C(A cos t) sin^2 t for C = low below edge and high from it."""
    if edge >= amplitude:
        return low
    reach = math.acos(edge / amplitude)
    return low + (high - low) * 2 / math.pi * (reach / 2 - math.sin(2 * reach) / 4)


@pytest.mark.parametrize("edge", [-0.5, -0.2, 0.0, 0.3, 0.65])
def test_describing_average_of_a_step_matches_its_closed_form(edge):
    curve = lambda x: numpy.where(x >= edge, 3.0, 1.0)
    got = model.describing_average(curve, 0.7, points=20000)
    assert got == pytest.approx(step_average(1.0, 3.0, edge, 0.7), abs=2e-4)


def test_describing_average_of_a_fixed_value_is_that_value():
    assert model.describing_average(lambda x: numpy.full_like(x, 2.5), 0.8) == pytest.approx(2.5, rel=1e-12)


def test_swing_lowers_a_capacitance_that_dips_under_it():
    dip = lambda control, swing: -100e-15 * min(swing, 0.4) / 0.4
    still = Model(parameters())
    swung = Model(parameters(held=dip))
    assert swung.frequency(16, 0.6) > still.frequency(16, 0.6) * 1.01


def test_energy_balance_finds_where_the_core_cancels_the_coil():
    # G(x) = -4 mS + 8 mS |x| averages to -4 mS + 8 mS x 4A / (3 pi), which cancels the coil's 2 mS
    tank = Model(parameters())
    expected = 2e-3 * 3 * math.pi / (4 * 8e-3)
    assert tank.balanced_amplitude(16) == pytest.approx(expected, rel=2e-3)


# PARAMETER FILES

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such file"):
        model.load(tmp_path / "model_parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters())[:-200])
    with pytest.raises(ParameterError, match="not JSON"):
        model.load(path)


def test_parameter_file_without_a_part_fails(tmp_path):
    broken = parameters()
    del broken["swing"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ParameterError, match="swing"):
        model.load(path)


def test_bank_short_of_codes_fails():
    broken = parameters()
    broken["bank"]["capacitance_f"] = broken["bank"]["capacitance_f"][:31]
    with pytest.raises(ParameterError, match="32 codes"):
        Model(broken)


def test_values_that_are_not_numbers_fail():
    broken = parameters()
    broken["swing"]["amplitude_v"] = ["0.7", None, 0.7]
    with pytest.raises(ParameterError, match="amplitude_v"):
        Model(broken)


def test_a_written_file_loads_back(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    assert model.load(path).frequency(16, 0.6) == pytest.approx(Model(parameters()).frequency(16, 0.6))


# PHASE NOISE, CLOSED FORMS

KELVIN = 27.0 + 273.15
TAIL_OFFSETS = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


def noise(differential=None, tail=None, pushing=0.0):
    """Noise parameters of the test tank: flat densities by group, A^2/Hz."""
    codes = [0, 16, 31]
    return {
        "codes": codes, "swings_v": SWINGS, "frequencies_hz": FREQUENCIES,
        "differential_a2_per_hz": {group: [[[density] * 3 for _ in SWINGS] for _ in codes]
                                   for group, density in (differential or {}).items()},
        "tail_offsets_hz": TAIL_OFFSETS,
        "tail_a2_per_hz": {group: [[density] * len(TAIL_OFFSETS) for _ in codes]
                           for group, density in (tail or {}).items()},
        "pushing_hz_per_a": [pushing] * 3,
    }


def without_coil_loss():
    quiet = parameters()
    quiet["coil"]["conductance_s"] = [0.0] * 3
    return Model(quiet)


def charge(code, amplitude=0.7):
    return (COIL_C + 400e-15 + code * 12e-15) * amplitude


@pytest.mark.parametrize("offset", [1e5, 1e6, 1e7])
def test_coil_alone_gives_kt_g_over_q_squared_and_offset_squared(offset):
    tank = Model(parameters())
    levels, shares = tank.phase_noise(noise(), 16, [offset])
    expected = BOLTZMANN * KELVIN * 2e-3 / (charge(16) ** 2 * (2 * math.pi * offset) ** 2)
    assert levels[0] == pytest.approx(10 * math.log10(expected), abs=1e-6)
    assert shares["coil"][0] == pytest.approx(1.0)


def test_flat_differential_density_gives_a_quarter_over_q_squared():
    # the ISF of a sinusoidal tank has a mean square of 1/2, and L is half the phase density
    density = 1e-22
    levels, shares = without_coil_loss().phase_noise(noise({"pair": density}), 0, [1e6])
    expected = density / (4 * charge(0) ** 2 * (2 * math.pi * 1e6) ** 2)
    assert levels[0] == pytest.approx(10 * math.log10(expected), abs=1e-6)
    assert shares["pair"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("offset", [1e4, 1e6])
def test_tail_noise_through_pushing_gives_k_squared_s_over_two_offset_squared(offset):
    density, pushing = 1e-20, 6e10
    levels, _ = without_coil_loss().phase_noise(noise(tail={"tail": density}, pushing=pushing), 31, [offset])
    assert levels[0] == pytest.approx(10 * math.log10(pushing ** 2 * density / (2 * offset ** 2)), abs=1e-6)


def test_shares_split_the_total_as_the_parts_do():
    density = 1e-22
    levels, shares = Model(parameters()).phase_noise(noise({"pair": density}), 16, [1e6])
    coil = BOLTZMANN * KELVIN * 2e-3
    pair = density / 4
    assert shares["pair"][0] == pytest.approx(pair / (pair + coil), rel=1e-9)
    assert shares["coil"][0] + shares["pair"][0] == pytest.approx(1.0)


# CONTROL VOLTAGE FOR A TARGET

def tuned():
    # the core loses 60 fF as the control rises from 0.2 to 1.0 V
    return Model(parameters(held=lambda control, swing: -75e-15 * (control - 0.2)))


def test_control_for_a_target_inside_the_range_lands_on_it():
    tank = tuned()
    for control in (0.31, 0.45, 0.6, 0.88):
        target = tank.frequency(16, control)
        assert tank.control_for(16, target) == pytest.approx(control, abs=1e-6)


@pytest.mark.parametrize("beyond", [10e6, 40e6])
def test_control_for_a_target_above_the_band_extrapolates_from_the_top(beyond):
    tank = tuned()
    top = tank.frequency(16, 0.9)
    slope = (top - tank.frequency(16, 0.85)) / 0.05
    got = tank.control_for(16, top + beyond)
    assert got > 0.9
    assert got == pytest.approx(0.9 + beyond / slope, rel=1e-9)


@pytest.mark.parametrize("beyond", [10e6, 40e6])
def test_control_for_a_target_below_the_band_extrapolates_from_the_bottom(beyond):
    tank = tuned()
    bottom = tank.frequency(16, 0.3)
    slope = (tank.frequency(16, 0.35) - bottom) / 0.05
    got = tank.control_for(16, bottom - beyond)
    assert got < 0.3
    assert got == pytest.approx(0.3 - beyond / slope, rel=1e-9)
