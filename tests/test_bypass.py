import pytest

from cobandlock.bypass_post import PUSHING_MHZ_PER_MA
from conftest import run_post

LOG_LINES = """Circuit: bypass states
i_high              =  2.000000e-03 from=  1.800000e-06 to=  2.000000e-06
tail_fast_high_ma = {high}
tail_fast_low_ma = {low}
tail_step_pct = 0.5
"""


def write_log(folder, high=2.0, low=1.99, text=None):
    (folder / "run.log").write_text(text if text is not None else LOG_LINES.format(high=high, low=low))


@pytest.mark.parametrize("high, low", [(2.0, 1.99), (1.99, 2.0)])
def test_step_both_signs(tmp_path, high, low):
    write_log(tmp_path, high, low)
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path, SIGNOFF_CODE="31")
    assert status == 0, stderr
    pushing = PUSHING_MHZ_PER_MA["tt"][31]
    assert figures["pushing_mhz_per_ma"] == pytest.approx(pushing)
    # 10 uA of tail, low against high
    assert figures["freq_step_mhz"] == pytest.approx((low - high) * pushing, rel=1e-6)
    assert abs(figures["freq_step_mhz"]) == pytest.approx(0.01 * abs(pushing), rel=1e-6)


def test_code_as_signoff_writes_it(tmp_path):
    write_log(tmp_path)
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path, SIGNOFF_CODE="0.0")
    assert status == 0, stderr
    assert figures["pushing_mhz_per_ma"] == pytest.approx(PUSHING_MHZ_PER_MA["tt"][0])


def test_every_locked_corner_has_both_codes():
    assert set(PUSHING_MHZ_PER_MA) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    for codes in PUSHING_MHZ_PER_MA.values():
        assert set(codes) == {0, 31}


def test_code_without_pushing_fails(tmp_path):
    write_log(tmp_path)
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path, SIGNOFF_CODE="16")
    assert status != 0
    assert "freq_step_mhz" not in figures
    assert "not measured: freq_step_mhz" in stderr


def test_corner_off_the_locked_ones(tmp_path):
    write_log(tmp_path)
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path, SIGNOFF_CORNER="nokit_crossing",
                                       SIGNOFF_CODE="0")
    assert status == 0, stderr
    assert figures == {}
    assert "freq_step_mhz not printed" in stderr


def test_missing_log(tmp_path):
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path)
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    LOG_LINES.format(high="2.0", low="garbled"),
    LOG_LINES.format(high="2.0", low="1.99").replace("tail_fast_low_ma", "tail_low"),
    LOG_LINES.format(high="2.0", low="1.99") + "tail_fast_high_ma = 2.1\n",
])
def test_garbled_log(tmp_path, text):
    write_log(tmp_path, text=text)
    status, figures, stderr = run_post("cobandlock.bypass_post", tmp_path, SIGNOFF_CODE="0")
    assert status != 0
    assert figures == {}
