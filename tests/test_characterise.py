import math

import numpy
import pytest

from cobandlock import characterise, raw
from cobandlock.characterise import CharacterisationFailed
from conftest import write_raw


# TONE

def tone_raw(path, frequency=5.4321e9, swing=0.7, tail=2.1e-3, stop=10e-9, drift=0.0):
    time = numpy.arange(0.0, stop, 1e-12)
    rate = frequency * (1 + drift * time / stop)
    phase = numpy.concatenate(([0.0], numpy.cumsum((rate[1:] + rate[:-1]) / 2 * numpy.diff(time))))
    differential = swing * numpy.sin(2 * numpy.pi * phase)
    return write_raw(path, {"time": time, "v(tp)": 1.2 + differential / 2, "v(tn)": 1.2 - differential / 2,
                            "i(vtap)": numpy.full_like(time, tail) + 1e-4 * numpy.sin(4 * numpy.pi * phase)})


def test_tone_reads_frequency_swing_and_tail(tmp_path):
    tone = characterise.read_tone(tone_raw(tmp_path / "tone.raw"))
    assert tone["frequency_hz"] == pytest.approx(5.4321e9, rel=2e-5)
    assert tone["amplitude_v"] == pytest.approx(0.7, rel=2e-3)
    assert tone["tail_a"] == pytest.approx(2.1e-3, rel=1e-3)


def test_tone_still_pulling_is_not_measured(tmp_path):
    with pytest.raises(CharacterisationFailed, match="not settled"):
        characterise.read_tone(tone_raw(tmp_path / "tone.raw", drift=0.01))


def test_tone_too_short_fails(tmp_path):
    # a run that ends before the tone's settling time has passed
    with pytest.raises(CharacterisationFailed):
        characterise.read_tone(tone_raw(tmp_path / "tone.raw", stop=4.5e-9))


# DRIVEN TANK

def drive_raw(path, capacitance, conductance, frequency=6.1e9, swing=0.78, stop=6e-9):
    time = numpy.arange(0.0, stop, 0.5e-12)
    omega = 2 * numpy.pi * frequency
    voltage = swing * numpy.sin(omega * time)
    # the differential current into the core: G v + C dv/dt, less a third harmonic
    current = conductance * voltage + capacitance * swing * omega * numpy.cos(omega * time) \
        + 1e-4 * numpy.sin(3 * omega * time)
    # ngspice's source currents run into the + node: i(VTN) - i(VTP) is twice the current
    return write_raw(path, {"time": time, "i(vtp)": -current, "i(vtn)": current})


def test_drive_reads_large_signal_c_and_g(tmp_path):
    capacitance, conductance = characterise.read_drive(drive_raw(tmp_path / "drive.raw", 416e-15, -1.3e-3),
                                                       0.78, 6.1e9)
    assert capacitance == pytest.approx(416e-15, rel=1e-3)
    assert conductance == pytest.approx(-1.3e-3, rel=1e-3)


def test_drive_sign_of_c_follows_the_current(tmp_path):
    capacitance, _ = characterise.read_drive(drive_raw(tmp_path / "drive.raw", -416e-15, 0.0), 0.78, 6.1e9)
    assert capacitance == pytest.approx(-416e-15, rel=1e-3)


# TANK LOG

def tank_log(codes=range(32), held=((0, 16, 31), (0.3, 0.6, 0.9), (0, 0.1))):
    lines = ["Note: a line that is not data", "coil 4.5E+09 5.5E+09 6.5E+09 -0.0225 -0.0181 -0.0150 0.0024 0.0016 0.0011"]
    lines += [f"bank {code} 0.6 0 {4e-13 + code * 1e-14:.6E} 4E-13 4E-13 -0.004 -0.004 -0.004" for code in codes]
    for code in held[0]:
        for control in held[1]:
            for swing in held[2]:
                lines.append(f"tank {code} {control:g} {swing:g} 4.1E-13 4.1E-13 4.1E-13 -0.003 -0.003 -0.003")
    return "\n".join(lines)


def test_tank_log_gives_every_part():
    parts = characterise.parse_tank(tank_log(), (0.3, 0.6, 0.9), (0, 0.1))
    assert parts["bank"]["capacitance_f"][31][0] == pytest.approx(4e-13 + 31e-14)
    assert numpy.shape(parts["tank"]["capacitance_f"]) == (3, 3, 2, 3)
    assert parts["coil"]["susceptance_s"] == [-0.0225, -0.0181, -0.0150]


def test_tank_log_short_of_a_code_fails():
    with pytest.raises(CharacterisationFailed, match="31 of 32"):
        characterise.parse_tank(tank_log(codes=range(31)), (0.3, 0.6, 0.9), (0, 0.1))


def test_tank_log_short_of_a_point_fails():
    with pytest.raises(CharacterisationFailed, match="no point"):
        characterise.parse_tank(tank_log(held=((0, 16, 31), (0.3, 0.6), (0, 0.1))), (0.3, 0.6, 0.9), (0, 0.1))


def test_garbled_tank_line_fails():
    with pytest.raises(CharacterisationFailed, match="unreadable"):
        characterise.parse_tank(tank_log() + "\ntank 0 0.3 0 4.1E-13 garbled", (0.3, 0.6, 0.9), (0, 0.1))


# NOISE

def noise_raw(path, vectors, frequencies=(4.5e9, 5.5e9, 6.5e9), cut=0):
    names = ["frequency", *[name for name, _ in vectors]]
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    columns = numpy.column_stack([numpy.asarray(frequencies, dtype="<f8")]
                                 + [numpy.asarray(values, dtype="<f8") for _, values in vectors])
    data = columns.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + data[:len(data) - cut])
    return path


def test_noise_groups_add_devices_in_power(tmp_path):
    pair, tail = numpy.array([3e-12] * 3), numpy.array([4e-12] * 3)
    vectors = [("onoise_spectrum", numpy.hypot(pair, tail)), ("onoise_n.xcore.x11.nsg13_lv_nmos", pair),
               ("onoise_n.xcore.x11.nsg13_lv_nmos_flicker", pair / 2), ("onoise_n.xcore.x11.nsg13_lv_nmos_flicker",
                                                                        pair / 2),
               ("onoise_n.xcore.x4.nsg13_lv_nmos", tail), ("onoise_n.xcore.x4.nsg13_lv_nmos_idid", tail)]
    roles = {"x11": "pair", "x4": "tail"}
    _, groups = characterise.grouped_noise(noise_raw(tmp_path / "noise.raw", vectors), roles, 2.0)
    assert groups["pair"] == pytest.approx((pair / 2) ** 2)
    assert groups["tail"] == pytest.approx((tail / 2) ** 2)


def test_noise_that_does_not_add_up_fails(tmp_path):
    vectors = [("onoise_spectrum", numpy.array([9e-12] * 3)), ("onoise_n.xcore.x11.nsg13_lv_nmos", [3e-12] * 3),
               ("onoise_n.xcore.x11.nsg13_lv_nmos_idid", [3e-12] * 3)]
    with pytest.raises(CharacterisationFailed, match="add up"):
        characterise.grouped_noise(noise_raw(tmp_path / "noise.raw", vectors), {"x11": "pair"}, 1.0)


def test_truncated_noise_file_fails(tmp_path):
    vectors = [("onoise_spectrum", [1e-12] * 3)]
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read_noise(noise_raw(tmp_path / "noise.raw", vectors, cut=8))


def test_roles_follow_the_terminals(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt vco_core tp tn vctrl vbn vcn vss",
        "X1 tail tp tn vss sg13_lv_nmos w=2.5u l=0.13u",
        "X2 vctrl tn vctrl vss sg13_lv_nmos w=2.75u l=0.13u",
        "X3 xcore_cas vbn vss vss sg13_lv_nmos w=4u l=0.52u",
        "X4 bp2 sw2 bn2 vss sg13_lv_nmos w=3u l=0.13u",
        "X5 xtuning_mid3 bp3 vss rppd l=3.74u w=0.5u",
        ".ends vco_core", ""]))
    roles = characterise.device_roles(netlist)
    assert roles == {"x1": "pair", "x2": "varactors", "x3": "tail", "x4": "bank switches", "x5": "bank resistors"}


# A RUN AWAY FROM THE CORNER'S TEMPERATURE

def temperature_deck(folder):
    """A header at 27 C, no cells, and a deck that prints the current of a resistor with a tc."""
    (folder / "header.sp").write_text("* corner\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.sp").write_text("* no cells\n")
    deck = folder / "deck.sp"
    deck.write_text("resistor with a temperature coefficient\nV1 a 0 1\nR1 a 0 1k tc1=0.01\n"
                    ".control\nop\nlet current = -i(V1)\necho \"current $&current\"\n.endc\n.end\n")
    return deck


def test_a_run_at_another_temperature_takes_it(tmp_path):
    from cobandlock import spice

    deck = temperature_deck(tmp_path)
    currents = {}
    for temperature in (None, 100, -20):
        log = spice.run(deck, tmp_path / f"run_{temperature}", "deck", header=tmp_path / "header.sp",
                        netlist=tmp_path / "cells.sp", minutes=1, temperature=temperature)
        currents[temperature] = float(log.split("current ", 1)[1].split()[0])
    # 1 kOhm at 27 C, (1 + 0.01 x 73) kOhm at 100 C, (1 - 0.01 x 47) kOhm at -20 C
    assert currents[None] == pytest.approx(1e-3, rel=1e-5)
    assert currents[100] == pytest.approx(1 / 1.73e3, rel=1e-5)
    assert currents[-20] == pytest.approx(1 / 0.53e3, rel=1e-5)


def test_a_deck_with_its_own_temperature_is_refused(tmp_path):
    from cobandlock import spice

    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.temp 50\nR1 a 0 1k\n.end\n")
    assert ".temp 100\n" not in spice.compose(deck, "h.sp", "c.sp")
    with pytest.raises(spice.SimulationFailed, match="own .temp"):
        spice.compose(deck, "h.sp", "c.sp", temperature=100)


def test_the_temperature_follows_the_header_and_cells(tmp_path):
    from cobandlock import spice

    text = spice.compose(temperature_deck(tmp_path), "h.sp", "c.sp", temperature=-20)
    assert text.split("\n")[1:4] == [".include h.sp", ".include c.sp", ".temp -20"]
