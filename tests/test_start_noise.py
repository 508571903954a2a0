import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

from cobandlock import start_noise
from conftest import ROOT

# START-UP NOISE
# The tank's source of benches/start_noise.sp across a lone parallel RLC, at the step cap of the
# benches that start the tank from it. White current of one-sided density S into the RLC gives
# S x R / (4 C) of mean-square voltage, here times sinc^4 of the samples' straight-line joins at
# the tank's frequency; the source is sized for 11 pA/rtHz.
DENSITY = 11e-12             # A/rtHz, from .noise of the core at code 16
L_TANK, C_TANK, R_TANK = 1.5e-9, 0.558e-12, 622.0     # 5.51 GHz, Q = 12
NOISE_STOP = 200e-9
START_BENCHES = ["benches/wc.sp"]
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def step_cap(bench):
    match = TRAN.search((ROOT / bench).read_text())
    assert match, f"{bench} has no .tran with a step cap"
    return match[4]


def noise_rms(tmp_path, cap, seed):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    sources = tmp_path / f"noise_{seed}.sp"
    sources.write_text(start_noise.text(seed=seed, window=NOISE_STOP))
    deck = tmp_path / f"noise_{cap}_{seed}.sp"
    deck.write_text(f"""the tank's start-up noise across a lone RLC
.include {sources}
.options method=trap reltol=1e-4
L1 p 0 {L_TANK}
C1 p 0 {C_TANK}
R1 p 0 {R_TANK}
Xnoise p 0 tank_noise
.tran 1p {NOISE_STOP} 0 {cap}
.control
set num_threads=1
run
meas tran vrms rms v(p) from=5n to={NOISE_STOP}
echo "vrms = $&vrms"
.endc
.end
""")
    done = subprocess.run([program, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    match = re.search(r"^vrms = (\S+)$", done.stdout, re.MULTILINE)
    assert match, done.stdout + done.stderr
    return float(match[1])


@pytest.mark.parametrize("bench", START_BENCHES)
def test_startup_noise_density(tmp_path, bench):
    frequency = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
    joins = numpy.sinc(frequency * start_noise.SPACING) ** 4
    expected = math.sqrt(DENSITY ** 2 * joins * R_TANK / (4 * C_TANK))
    measured = noise_rms(tmp_path, step_cap(bench), 1)
    # 200 ns holds about 300 independent tank responses: 4% of spread on the rms
    assert measured == pytest.approx(expected, rel=0.15)


def test_startup_noise_repeats(tmp_path):
    cap = step_cap("benches/wc.sp")
    first, second, other = noise_rms(tmp_path, cap, 1), noise_rms(tmp_path, cap, 1), noise_rms(tmp_path, cap, 2)
    assert first == second
    assert other != first


def test_start_noise_file_is_the_generators():
    assert (ROOT / "benches" / "start_noise.sp").read_text() == start_noise.text()


def test_start_noise_sources_are_independent():
    first, second = (start_noise.samples(1e-12, seed) for seed in (1, 2))
    correlation = numpy.corrcoef(first, second)[0, 1]
    assert abs(correlation) < 0.1
    assert numpy.std(first) == pytest.approx(1e-12 / math.sqrt(2 * start_noise.SPACING), rel=0.05)


def test_start_noise_stops_after_its_window():
    text = start_noise.text(window=1e-9)
    assert "1000p" in text and "1020p 0\n" in text
    assert "1040p" not in text
