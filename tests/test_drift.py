"""Drift record tests"""

import math

import pytest

import analytic  # noqa: F401  (puts the working tree on the path)
from juleq import drift, measure


def point(temp, bandwidth=18e6, ripple=0.5, decay=20.0, stable=True, codes="held"):
    return drift.Point(temp=temp, codes=codes, fcode=26, qcode=21, stable=stable, centre=850e6,
                       bandwidth=bandwidth, ripple=ripple, decay=decay)


# Rows

def test_a_point_holds_only_inside_every_row():
    assert point(27).holds()
    assert not point(27, bandwidth=20.1e6).holds()
    assert not point(27, bandwidth=15.9e6).holds()
    assert not point(27, ripple=2.1).holds()
    assert not point(27, decay=9.9).holds()
    assert not point(27, stable=False).holds()
    assert not point(27, bandwidth=math.nan).holds()


# Hold range

def test_hold_range_stops_at_the_first_miss_either_side():
    points = [point(temp) for temp in (20, 23, 27, 30, 35)] + [point(17, ripple=3.0), point(40, bandwidth=21e6)]
    assert drift.hold_range(points) == (20, 35)


def test_hold_range_ignores_a_hold_beyond_a_miss():
    # a held point past a miss does not widen the range, in either direction
    points = [point(10), point(15, stable=False), point(27), point(35, decay=5.0), point(45)]
    assert drift.hold_range(points) == (27, 27)
    assert drift.hold_range(list(reversed(points))) == (27, 27)


def test_hold_range_reads_held_codes_only():
    points = [point(27), point(20, ripple=3.0), point(20, codes="tracked")]
    assert drift.hold_range(points) == (27, 27)


def test_hold_range_needs_the_calibration_temperature():
    with pytest.raises(measure.MeasureError):
        drift.hold_range([point(20), point(35)])
    with pytest.raises(measure.MeasureError):
        drift.hold_range([point(27, ripple=2.5), point(35)])


# Track ladder

def test_track_starts_one_step_nearer_the_calibration():
    assert drift.previous(35) == 27
    assert drift.previous(20) == 27
    assert drift.previous(-20) == -15
    assert drift.previous(85) == 80
    assert drift.previous(27) == 27
    with pytest.raises(ValueError):
        drift.previous(26)


def test_ladder_spans_the_temperature_range():
    print("ladder", drift.TEMPERATURES)
    assert min(drift.TEMPERATURES) == -20 and max(drift.TEMPERATURES) == 85
    assert drift.CALIBRATION_TEMP in drift.TEMPERATURES
    assert not set(drift.HELD_ONLY) & set(drift.TEMPERATURES)
