# ==============================================================================
# test_rules.py -- own latch-up and wide-metal checks on small layouts
# ==============================================================================

import klayout.db as db
import pytest

from layout import rules


def write(path, boxes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y):
    """A 2 um by 1 um N+ active whose far end is at x."""
    return [(rules.ACTIV, x - 2, y, x, y + 1)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reach, expected", [(15.0, 0), (19.5, 0), (20.5, 1), (30.0, 1)])
def test_tie_distance(tmp_path, reach, expected):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(1 + reach, 0))
    assert rules.check(path)["lu_b"] == expected


def test_tie_far_part_of_long_active(tmp_path):
    # one active strip, its near end beside the tie and its far end 40 um off
    path = write(tmp_path / "a.gds", tie(0, 0) + [(rules.ACTIV, 3, 0, 42, 1)])
    assert rules.check(path)["lu_b"] == 1


def test_active_in_well_needs_no_tie(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 36, -2, 42, 4)]
    assert rules.check(write(tmp_path / "a.gds", boxes))["lu_b"] == 0


def test_tie_without_contact_is_no_tie(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != rules.CONT] + nplus(6, 0)
    assert rules.check(write(tmp_path / "a.gds", boxes))["lu_b"] == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def pair(layer, width, gap, run, narrow=0.2):
    """A wide line and a narrow line beside it over a parallel run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + gap, run, width + gap + narrow)]


@pytest.mark.parametrize("width, gap, run, expected", [
    (1.0, 0.20, 5.0, 1),    # wide, too close, long run
    (1.0, 0.25, 5.0, 0),    # wide, far enough
    (0.2, 0.20, 5.0, 0),    # neither line wide
    (1.0, 0.20, 0.8, 0),    # run too short
    (12.0, 0.40, 15.0, 1),  # the 0.6 um rule
    (12.0, 0.70, 15.0, 0),
])
def test_metal1_wide_space(tmp_path, width, gap, run, expected):
    boxes = tie(-30, 0) + pair(rules.METALS["Metal1"], width, gap, run)
    assert rules.check(write(tmp_path / "m.gds", boxes))["wide_space"] == expected


@pytest.mark.parametrize("width, gap, expected", [(0.5, 0.22, 1), (0.5, 0.25, 0), (0.35, 0.22, 0)])
def test_metal3_wide_space(tmp_path, width, gap, expected):
    boxes = tie(-30, 0) + pair(rules.METALS["Metal3"], width, gap, 4.0)
    assert rules.check(write(tmp_path / "m.gds", boxes))["wide_space"] == expected


@pytest.mark.parametrize("gap, run, expected", [(4.0, 60.0, 1), (5.5, 60.0, 0), (4.0, 40.0, 0)])
def test_topmetal2_wide_space(tmp_path, gap, run, expected):
    boxes = tie(-30, 0) + pair(rules.METALS["TopMetal2"], 6.0, gap, run, narrow=2.0)
    assert rules.check(write(tmp_path / "m.gds", boxes))["wide_space"] == expected


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_layout_without_devices(tmp_path):
    path = write(tmp_path / "m.gds", pair(rules.METALS["Metal1"], 1.0, 0.3, 5.0))
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_no_gds_given():
    with pytest.raises(rules.RuleError):
        rules.main([])
