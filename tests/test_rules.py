import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

# LAYERS
ACTIVE = (1, 0)
P_IMPLANT = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)
MEASURED = {"Activ": ACTIVE, "Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
            "Metal5": METAL5, "TopMetal2": TOP_METAL2}
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


# DRAWING

def draw(path, boxes, top="vco_core"):
    """A GDS of um boxes, [(layer, left, bottom, right, top)], placed in a child of the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    child = layout.create_cell("part")
    for layer, left, bottom, right, upper in boxes:
        index = layout.layer(*layer)
        child.shapes(index).insert(db.DBox(left, bottom, right, upper))
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def tie(left, bottom, size=2.0):
    return [(ACTIVE, left, bottom, left + size, bottom + size),
            (P_IMPLANT, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)]


def n_active(left, bottom, width=2.0, height=2.0):
    return [(ACTIVE, left, bottom, left + width, bottom + height)]


def pair(layer, width, space, run, neighbour=0.3, left=0.0, bottom=0.0):
    """A line of the given width and a neighbour beside it, side by side over the run."""
    return [(layer, left, bottom, left + width, bottom + run),
            (layer, left + width + space, bottom, left + width + space + neighbour, bottom + run)]


# RUNNING THE CHECK

def check(*arguments):
    done = subprocess.run([sys.executable, "-m", "cobandlock.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    counts = {rule: int(count) for rule, count in re.findall(r"^(\S+) violations = (\d+)", done.stdout, re.M)}
    return done.returncode, counts, done.stdout, done.stderr


def not_drawn(boxes):
    """--absent for every measured layer that the boxes leave empty."""
    drawn = {box[0] for box in boxes}
    return [argument for name, layer in MEASURED.items() if layer not in drawn for argument in ("--absent", name)]


def judge(path, boxes, top="vco_core"):
    return check(draw(path, boxes, top), top, *not_drawn(boxes))


def only(counts, rule):
    return {name: count for name, count in counts.items() if count} == {rule: 1}


# CLEAN LAYOUT
# every rule met with some margin on every measured layer, and a PMOS-like P+ area in NWell that is no tie

CLEAN = (n_active(0, 0) + tie(10, 0) + n_active(26, 0, width=4)
         + [(NWELL, -10, 10, 10, 20), (ACTIVE, -8, 12, -6, 14), (P_IMPLANT, -8.2, 11.8, -5.8, 14.2)]
         + pair(METAL1, 0.5, 0.25, 2.0, bottom=30) + pair(METAL1, 12.0, 0.7, 12.0, left=20, bottom=30)
         + pair(METAL2, 12.0, 0.7, 12.0, bottom=50) + pair(METAL2, 1.0, 0.3, 2.0, left=20, bottom=50)
         + pair(METAL3, 1.0, 0.3, 2.0, bottom=70)
         + pair(METAL4, 0.5, 0.25, 5.0, bottom=80)
         + pair(METAL5, 20.0, 0.65, 20.0, bottom=90)
         + pair(TOP_METAL2, 6.0, 5.5, 60.0, neighbour=3.0, bottom=120))


def test_clean_layout_passes(tmp_path):
    status, counts, stdout, stderr = check(draw(tmp_path / "clean.gds", CLEAN), "vco_core")
    assert status == 0, stdout + stderr
    assert set(counts) == set(RULES) and sum(counts.values()) == 0
    assert "violations = 0 in vco_core" in stdout


# ONE VIOLATION OF EACH RULE

def test_n_island_far_from_the_only_tie(tmp_path):
    # island 25 um right of the tie's right edge
    status, counts, stdout, stderr = judge(tmp_path / "far.gds", tie(0, 0) + n_active(27, 0))
    assert status == 1, stdout + stderr
    assert only(counts, "LU.b")
    assert "LU.b: N+ active 4.000 um2" in stdout and "x 27.000 to 29.000, y 0.000 to 2.000 um" in stdout


def test_part_of_an_n_area_far_from_the_tie(tmp_path):
    # one area from 0 to 24 um beside the tie: its last 4 um lie beyond 20 um
    status, counts, stdout, stderr = judge(tmp_path / "long.gds", tie(-2, 0) + n_active(0, 0, width=24))
    assert status == 1, stdout + stderr
    assert only(counts, "LU.b")
    assert "x 20.200 to 24.000" in stdout


def test_p_active_in_nwell_is_no_tie(tmp_path):
    # P+ in NWell 5 um from the island; the only substrate tie is 40 um away
    well = [(NWELL, 5, -2, 11, 4), (ACTIVE, 7, 0, 9, 2), (P_IMPLANT, 6.8, -0.2, 9.2, 2.2)]
    status, counts, stdout, stderr = judge(tmp_path / "well.gds", n_active(0, 0) + well + tie(42, 0))
    assert status == 1, stdout + stderr
    assert only(counts, "LU.b")
    assert "x 0.000 to 2.000, y 0.000 to 2.000 um" in stdout


def test_n_area_with_no_tie_at_all(tmp_path):
    # pSD drawn only over P+ in NWell, so the layout has no substrate tie
    well = [(NWELL, 5, -2, 11, 4), (ACTIVE, 7, 0, 9, 2), (P_IMPLANT, 6.8, -0.2, 9.2, 2.2)]
    status, counts, stdout, stderr = judge(tmp_path / "untied.gds", n_active(0, 0) + well)
    assert status == 1, stdout + stderr
    assert only(counts, "LU.b")
    assert "0 ties" in stdout


# One pair a rule: a wide line beside a narrow one, its space short of the rule's
WIDE_CASES = [
    ("M1.e", "Metal1", pair(METAL1, 0.5, 0.2, 2.0), "0.200", "run 2.000 um, x 0.500 to 0.700, y 0.000 to 2.000 um"),
    ("M1.f", "Metal1", pair(METAL1, 12.0, 0.5, 12.0), "0.500", "run 12.000 um, x 12.000 to 12.500"),
    ("M2.e", "Metal2", pair(METAL2, 0.5, 0.22, 2.0), "0.220", "run 2.000 um, x 0.500 to 0.720"),
    ("M2.f", "Metal2", pair(METAL2, 12.0, 0.5, 12.0), "0.500", "run 12.000 um, x 12.000 to 12.500"),
    ("M3.e", "Metal3", pair(METAL3, 1.0, 0.23, 2.0), "0.230", "run 2.000 um, x 1.000 to 1.230, y 0.000 to 2.000 um"),
    ("M3.f", "Metal3", pair(METAL3, 11.0, 0.59, 11.0), "0.590", "run 11.000 um, x 11.000 to 11.590"),
    ("M4.e", "Metal4", pair(METAL4, 0.4, 0.2, 1.5), "0.200", "run 1.500 um, x 0.400 to 0.600"),
    ("M4.f", "Metal4", pair(METAL4, 12.0, 0.3, 12.0), "0.300", "run 12.000 um, x 12.000 to 12.300"),
    ("M5.e", "Metal5", pair(METAL5, 2.0, 0.16, 3.0), "0.160", "run 3.000 um, x 2.000 to 2.160"),
    ("M5.f", "Metal5", pair(METAL5, 15.0, 0.4, 15.0), "0.400", "run 15.000 um, x 15.000 to 15.400"),
    ("TM2.bR", "TopMetal2", pair(TOP_METAL2, 6.0, 4.0, 60.0, neighbour=3.0), "4.000",
     "run 60.000 um, x 6.000 to 10.000, y 0.000 to 60.000 um"),
]


@pytest.mark.parametrize("rule, layer_name, boxes, space, where", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_line_space_fails(tmp_path, rule, layer_name, boxes, space, where):
    status, counts, stdout, stderr = judge(tmp_path / "wide.gds", boxes)
    assert status == 1, stdout + stderr
    assert only(counts, rule), stdout
    assert f"{rule}: {layer_name} space {space} um" in stdout
    assert where in stdout


def test_every_rule_fails_once_in_one_layout(tmp_path):
    boxes = tie(0, 0) + n_active(27, 0)
    for index, (_, _, case, _, _) in enumerate(WIDE_CASES):
        boxes += [(layer, left + 100 * (index + 1), bottom, right + 100 * (index + 1), upper)
                  for layer, left, bottom, right, upper in case]
    status, counts, stdout, stderr = check(draw(tmp_path / "all.gds", boxes), "vco_core")
    assert status == 1, stdout + stderr
    assert counts == {rule: 1 for rule in RULES}, stdout
    assert "violations = 12 in vco_core" in stdout
    assert "M5.f: Metal5 space 0.400 um < 0.60 um" in stdout and "x 1015.000 to 1015.400" in stdout


# NEAR MISSES

@pytest.mark.parametrize("name, boxes", [
    ("tie_within_19um", tie(0, 0) + n_active(19, 0)),
    ("tie_at_20um", tie(0, 0, size=4) + n_active(22, 1)),
    ("well_tie_far_from_ties", tie(0, 0) + [(NWELL, 40, 0, 50, 10), (ACTIVE, 44, 4, 46, 6)]),
    ("metal1_short_run", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 1, 1.0, 1.8)]),
    ("metal1_run_at_1um", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 1, 1.0, 2.0)]),
    ("metal1_at_limit", pair(METAL1, 0.5, 0.22, 2.0)),
    ("metal1_line_not_wider", pair(METAL1, 0.3, 0.2, 2.0)),
    ("metal1_wide_at_limit", pair(METAL1, 12.0, 0.6, 12.0)),
    ("metal3_at_limit", pair(METAL3, 1.0, 0.24, 2.0)),
    ("metal3_line_not_wider", pair(METAL3, 0.39, 0.23, 2.0)),
    ("metal2_wide_short_run", [(METAL2, 0, 0, 12, 12), (METAL2, 12.5, 2, 12.8, 2.8)]),
    ("metal2_wide_run_at_10um", [(METAL2, 0, 0, 12, 12), (METAL2, 12.5, 1, 12.8, 11)]),
    ("metal2_wide_at_limit", pair(METAL2, 12.0, 0.6, 12.0)),
    ("metal2_line_not_wider", pair(METAL2, 10.0, 0.5, 12.0)),
    ("metal5_line_not_wider", pair(METAL5, 10.0, 0.4, 15.0)),
    ("top_metal2_run_at_50um", [(TOP_METAL2, 0, 0, 6, 60), (TOP_METAL2, 10, 5, 13, 55)]),
    ("top_metal2_at_limit", pair(TOP_METAL2, 6.0, 5.0, 60.0, neighbour=3.0)),
    ("top_metal2_line_not_wider", pair(TOP_METAL2, 5.0, 4.0, 60.0, neighbour=3.0)),
])
def test_near_miss_passes(tmp_path, name, boxes):
    status, counts, stdout, stderr = judge(tmp_path / f"{name}.gds", boxes)
    assert status == 0, stdout + stderr
    assert set(counts) == set(RULES) and sum(counts.values()) == 0


# INPUTS THAT CAN'T BE JUDGED

def test_missing_file(tmp_path):
    status, counts, stdout, stderr = check(tmp_path / "absent.gds", "vco_core")
    assert status == 2
    assert "no layout" in stderr and counts == {}


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    whole = draw(tmp_path / "whole.gds", CLEAN).read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    status, counts, stdout, stderr = check(path, "vco_core")
    assert status == 2
    assert "can't be read" in stderr and counts == {}


def test_missing_top_cell(tmp_path):
    status, counts, stdout, stderr = check(draw(tmp_path / "other.gds", CLEAN, top="core"), "vco_core")
    assert status == 2
    assert "no cell vco_core" in stderr and "top cells: core" in stderr


def test_empty_layer_fails(tmp_path):
    # Metal4 left out of the clean layout, and not named as not drawn
    boxes = [box for box in CLEAN if box[0] != METAL4]
    status, counts, stdout, stderr = check(draw(tmp_path / "no_metal4.gds", boxes), "vco_core")
    assert status == 2
    assert "Metal4 (50/0) is empty" in stderr and counts == {}


def test_layer_named_absent_but_drawn_fails(tmp_path):
    status, counts, stdout, stderr = check(draw(tmp_path / "clean.gds", CLEAN), "vco_core", "--absent", "Metal3")
    assert status == 2
    assert "Metal3 (30/0) is named as not drawn" in stderr and counts == {}


def test_unknown_layer_name_fails(tmp_path):
    status, counts, stdout, stderr = check(draw(tmp_path / "clean.gds", CLEAN), "vco_core", "--absent", "Metal6")
    assert status == 2
    assert "unknown layer Metal6" in stderr


def test_n_active_without_implant_layer(tmp_path):
    boxes = n_active(0, 0) + [(METAL1, 0, 0, 1, 1)]
    status, counts, stdout, stderr = judge(tmp_path / "no_psd.gds", boxes)
    assert status == 2
    assert "pSD (14/0) is empty" in stderr


def test_nothing_drawn_fails(tmp_path):
    status, counts, stdout, stderr = check(draw(tmp_path / "empty.gds", [((99, 0), 0, 0, 1, 1)]), "vco_core")
    assert status == 2
    assert "Activ (1/0) is empty" in stderr
