import numpy
import pytest

from cobandlock.measure import rising_crossings, settled_frequency
from cobandlock.raw import RawError, read
from conftest import tank_waves, write_raw

# The deck's sine: 5.4321 GHz, rising through zero at 37 ps + k / f
FREQUENCY = 5.4321e9
DELAY = 37e-12


# NGSPICE SINE

@pytest.fixture
def sine(ngspice_raw):
    return ngspice_raw("sine.sp") / "sine.raw"


def test_ngspice_sine_frequency(sine):
    waves = read(sine, ["tp", "v(tn)", "differential", "itp"])
    frequency, periods, swing = settled_frequency(waves["time"], waves["tp"] - waves["v(tn)"])
    assert periods == 50
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert swing == pytest.approx(1.2, rel=1e-3)


def test_ngspice_sine_phase(sine):
    # Falling edges or tn - tp would sit half a period away
    waves = read(sine, ["tp", "tn"])
    crossings = rising_crossings(waves["time"], waves["tp"] - waves["tn"], 0.06)
    assert len(crossings) == int((25e-9 - DELAY) * FREQUENCY)
    phase = (crossings - DELAY) * FREQUENCY
    assert numpy.max(numpy.abs(phase - numpy.round(phase))) < 2e-3


def test_ngspice_let_vectors(sine):
    waves = read(sine, ["differential", "i(itp)", "v(tp)", "tn"])
    assert numpy.allclose(waves["differential"], waves["v(tp)"] - waves["tn"], atol=1e-12)
    # Current out of the source into 10 kOhm
    assert numpy.allclose(waves["i(itp)"], waves["v(tp)"] / 10e3, rtol=1e-6)


# NUMPY SINE

def test_numpy_sine(tmp_path):
    time, tp, tn = tank_waves(FREQUENCY, 25e-9, step=1.5e-12, swing=0.6, start=-1.0, delay=DELAY)
    path = write_raw(tmp_path / "sine.raw", {"time": time, "tp": tp, "v(tn)": tn})
    waves = read(path, ["v(tp)", "tn"])
    frequency, periods, swing = settled_frequency(waves["time"], waves["v(tp)"] - waves["tn"])
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    crossings = rising_crossings(waves["time"], waves["v(tp)"] - waves["tn"], 0.06)
    phase = (crossings - DELAY) * FREQUENCY
    assert numpy.max(numpy.abs(phase - numpy.round(phase))) < 1e-3


def test_twice_frequency_is_seen(tmp_path):
    time, tp, tn = tank_waves(2 * FREQUENCY, 25e-9, step=1e-12, swing=0.6, start=-1.0)
    frequency, periods, swing = settled_frequency(time, tp - tn)
    assert frequency == pytest.approx(2 * FREQUENCY, rel=1e-4)


# MISSING, TRUNCATED, GARBLED

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read(tmp_path / "absent.raw", ["tp"])


def test_missing_vector(sine):
    with pytest.raises(RawError, match="no vector 'divout'"):
        read(sine, ["tp", "divout"])


@pytest.mark.parametrize("cut", [1, 8, 40, 1000, 400000])
def test_truncated_file(sine, tmp_path, cut):
    content = sine.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(content[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read(short, ["tp", "tn"])


def test_cut_inside_header(sine, tmp_path):
    short = tmp_path / "short.raw"
    short.write_bytes(sine.read_bytes()[:150])
    with pytest.raises(RawError):
        read(short, ["tp", "tn"])


def test_trailing_bytes(sine, tmp_path):
    long = tmp_path / "long.raw"
    long.write_bytes(sine.read_bytes() + bytes(80))
    with pytest.raises(RawError, match="garbled"):
        read(long, ["tp", "tn"])


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw", ["tp"])


GARBLES = {
    "point count not a number": (b"No. Points: 25008", b"No. Points: 25x08"),
    "point count one short": (b"No. Points: 25008", b"No. Points: 25007"),
    "variable count wrong": (b"No. Variables: 5", b"No. Variables: 4"),
    "variable line garbled": (b"\t2\tv(tn)\tvoltage", b"\t2 v(tn)voltage"),
    "variable index wrong": (b"\t2\tv(tn)\tvoltage", b"\t7\tv(tn)\tvoltage"),
    "complex plot": (b"Flags: real", b"Flags: complex"),
    "no binary line": (b"Binary:\n", b"Bimary:\n"),
    "header line garbled": (b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
    "vector twice": (b"\t3\tdifferential\tnotype", b"\t3\tv(tn)\tvoltage"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_header(sine, tmp_path, garble):
    old, new = GARBLES[garble]
    content = sine.read_bytes()
    assert content.count(old) == 1
    bad = tmp_path / "bad.raw"
    bad.write_bytes(content.replace(old, new))
    with pytest.raises(RawError):
        read(bad, ["tp", "tn"])


def test_noise_file(tmp_path):
    generator = numpy.random.default_rng(7)
    (tmp_path / "noise.raw").write_bytes(generator.bytes(5000))
    with pytest.raises(RawError):
        read(tmp_path / "noise.raw", ["tp"])


def test_garbled_data(tmp_path):
    time, tp, tn = tank_waves(FREQUENCY, 2e-9, start=-1.0)
    tp[100] = numpy.nan
    path = write_raw(tmp_path / "nan.raw", {"time": time, "tp": tp, "tn": tn})
    with pytest.raises(RawError, match="not finite"):
        read(path, ["tp", "tn"])
    time[200] = time[100]
    tp[100] = 1.2
    path = write_raw(tmp_path / "time.raw", {"time": time, "tp": tp, "tn": tn})
    with pytest.raises(RawError, match="time does not rise"):
        read(path, ["tp", "tn"])


def test_ambiguous_name(tmp_path):
    time, tp, tn = tank_waves(FREQUENCY, 2e-9, start=-1.0)
    path = write_raw(tmp_path / "twice.raw", {"time": time, "tp": tp, "v(tp)": tn})
    with pytest.raises(RawError, match="ambiguous"):
        read(path, ["tp"])
