"""Blocker curve tests"""

import pytest

import analytic  # noqa: F401  (puts the working tree on the path)
from juleq import blocker_curve, measure
from juleq.blocker_curve import Point

INBAND = 40e-3


class Desense:
    """Wanted output that falls by slope dB per dB of blocker above a knee, in dB about the in-band 1 dB point."""

    def __init__(self, knee_db, slope):
        self.knee_db = knee_db
        self.slope = slope
        self.levels = []

    def __call__(self, level, index):
        assert index == len(self.levels)
        self.levels.append(level)
        above = max(0.0, measure.db(level / INBAND) - self.knee_db)
        return 4e-3 * 10 ** (-self.slope * above / 20)


def steps_db(levels):
    return [round(measure.db(level / INBAND), 6) for level in levels]


# Offsets

def test_offsets_leave_out_the_centre_and_mirror():
    offsets = blocker_curve.OFFSETS_MHZ
    print("offsets:", offsets)
    assert len(offsets) == 20 and 0 not in offsets
    assert offsets[0] == -200 and offsets[-1] == 200 and 100 in offsets
    assert sorted(offsets) == list(offsets)
    assert [-offset for offset in reversed(offsets)] == list(offsets)


def test_window_holds_two_beats_close_in_and_the_bench_window_far_out():
    assert blocker_curve.window(100e6) == pytest.approx(40e-9)
    assert blocker_curve.window(-20e6) == pytest.approx(100e-9)
    assert blocker_curve.window(40e6) == pytest.approx(50e-9)


# Search

def test_far_blocker_follows_the_bench_steps():
    law = Desense(knee_db=10, slope=0.25)
    level, drop = blocker_curve.search(law, INBAND)
    print("levels (dB):", steps_db(law.levels))
    assert steps_db(law.levels) == [-20, 0, 12, 18, 15]
    assert measure.db(level / INBAND) == pytest.approx(14.0, abs=1e-6)
    assert drop == pytest.approx(0.0)


def test_close_blocker_steps_down_from_the_inband_point():
    law = Desense(knee_db=-10, slope=0.5)
    level, drop = blocker_curve.search(law, INBAND)
    print("levels (dB):", steps_db(law.levels))
    assert steps_db(law.levels) == [-20, 0, -6, -12, -9]
    assert measure.db(level / INBAND) == pytest.approx(-8.0, abs=1e-6)
    assert drop == pytest.approx(-5.0)


def test_no_desense_within_the_steps_fails():
    law = Desense(knee_db=60, slope=1.0)
    with pytest.raises(measure.MeasureError, match="not bracketed"):
        blocker_curve.search(law, INBAND)
    assert len(law.levels) == 2 + 5


# Margins

def test_margin_is_the_level_ratio_in_db():
    assert blocker_curve.margin_db(0.4, 0.04) == pytest.approx(20.0)
    assert blocker_curve.margin_db(None, 0.04) is None
    with pytest.raises(measure.MeasureError):
        blocker_curve.margin_db(-0.4, 0.04)


def test_worst_offset_in_either_order():
    points = [Point(-20e6, "model", INBAND, INBAND * 2), Point(100e6, "model", INBAND, INBAND * 10),
              Point(20e6, "model", INBAND, INBAND * 1.5), Point(60e6, "model", INBAND, None, note="no desense")]
    for order in (points, list(reversed(points))):
        assert blocker_curve.worst(order).offset == 20e6
    with pytest.raises(measure.MeasureError):
        blocker_curve.worst([points[3]])


def test_summary_names_the_failed_offset_and_both_figures_at_100():
    points = [Point(-20e6, "model", INBAND, INBAND * 2), Point(100e6, "model", INBAND, INBAND * 10),
              Point(140e6, "model", INBAND, None, note="gain falls at most 0.2 dB"),
              Point(100e6, "transistors", 41e-3, 406e-3)]
    lines = blocker_curve.summary_lines(points, "wall 1 s")
    print(*lines, sep="\n")
    assert "no margin at +140 MHz" in lines
    assert "worst offset -20 MHz, margin 6.02 dB (model)" in lines
    assert "at +100 MHz: model 20.00 dB, transistors 19.91 dB" in lines


# Table

def test_table_round_trip_keeps_a_failed_point(tmp_path):
    points = [Point(-20e6, "model", INBAND, 0.1, -0.31), Point(40e6, "model", INBAND, None, None, "no desense"),
              Point(100e6, "transistors", 41e-3, 406e-3, None, "blocker bench")]
    path = tmp_path / "curve.csv"
    blocker_curve.write_csv(path, points, ["model in transient, tt"])
    text = path.read_text()
    assert "40,,,model,40.000,,no desense" in text
    back = blocker_curve.read_csv(path)
    assert [point.source for point in back] == ["model", "model", "transistors"]
    assert back[0].margin == pytest.approx(measure.db(0.1 / INBAND), abs=1e-3)
    assert back[1].margin is None and back[1].note == "no desense"
    assert back[2].blocker == pytest.approx(0.406)


@pytest.mark.parametrize("body", [
    "offset_mhz,margin_db\n100,20\n",
    "offset_mhz,blocker_1db_mv,margin_db,source,inband_1db_mv,reference_drop_db,note\n100,400,20,schematic,40,,\n",
    "offset_mhz,blocker_1db_mv,margin_db,source,inband_1db_mv,reference_drop_db,note\n100,lots,20,model,40,,\n",
    "offset_mhz,blocker_1db_mv,margin_db,source,inband_1db_mv,reference_drop_db,note\n100,400,20,model,,,\n",
    "offset_mhz,blocker_1db_mv,margin_db,source,inband_1db_mv,reference_drop_db,note\n100,400\n",
])
def test_a_garbled_table_is_refused(tmp_path, body):
    path = tmp_path / "curve.csv"
    path.write_text(body)
    with pytest.raises(measure.MeasureError):
        blocker_curve.read_csv(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="make blocker-curve"):
        blocker_curve.read_csv(tmp_path / "absent.csv")
