import shutil

import pytest

from cobandlock import main_job
from conftest import CASES

RUN = "tt_code_16.0_vctrl_0.6"


def wc_folder(tmp_path, post=None, run_log="Note: Simulation executed from .control section\n"):
    """A signoff sim folder of the wc bench at the main job's point, with this post output."""
    run = tmp_path / "spec" / "wc" / RUN
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post:
        shutil.copy(CASES / "main_job" / post, run / "post.log")
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in ["vco_core.spice", "bias.schematic.spice", "div32.schematic.spice"]:
        (netlists / cell).write_text("* netlist\n")
    return tmp_path


def test_known_figures():
    figures = main_job.read_figures(CASES / "main_job" / "post_tt.txt")
    assert figures == {"vstress_v": 1.223146, "t_swing_ns": 19.75287, "n_tank": 512, "fvco_ghz": 5.245301,
                       "div_ratio": 31.99994, "swing_v": 0.3496392, "power_mw": 7.357181, "t_bias_ns": 19.89455}


def test_report_names_figures_units_and_netlists(tmp_path, capsys):
    assert main_job.main([str(wc_folder(tmp_path, "post_tt.txt"))]) == 0
    out = capsys.readouterr().out
    for text in ["5.2453 GHz", "19.753 ns", "7.3572 mW", "0.34964 V", "  32\n",
                 "vco_core extracted from its layout; bias, div32 from their schematics", "SIGNOFF PASS"]:
        assert text in out


@pytest.mark.parametrize("post, reason", [
    (None, "no figures"),
    ("post_garbled.txt", "line 4 is not a figure"),
    ("post_no_division.txt", "did not run and divide: no fvco_ghz"),
])
def test_no_run_fails(tmp_path, capsys, post, reason):
    assert main_job.main([str(wc_folder(tmp_path, post))]) == 1
    assert reason in capsys.readouterr().err


def test_wrong_division_fails():
    figures = {"fvco_ghz": 5.2, "div_ratio": 16.0, "t_swing_ns": 20.0}
    with pytest.raises(main_job.NotRun, match="no division by 32"):
        main_job.check(figures)


def test_ngspice_error_fails(tmp_path, capsys):
    folder = wc_folder(tmp_path, "post_tt.txt", run_log="Error: unknown subckt: xdut.x1 vco_core\n")
    assert main_job.main([str(folder)]) == 1
    assert "ngspice error" in capsys.readouterr().err


def test_no_run_at_the_point_fails(tmp_path, capsys):
    folder = wc_folder(tmp_path, "post_tt.txt")
    (folder / "spec" / "wc" / RUN).rename(folder / "spec" / "wc" / "tt_code_0.0_vctrl_0.9")
    assert main_job.main([str(folder)]) == 1
    assert "no wc run at tt code 16" in capsys.readouterr().err


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("fvco_ghz = nan\n")
    with pytest.raises(main_job.NotRun, match="line 1 is not a figure"):
        main_job.read_figures(path)
