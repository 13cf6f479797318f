"""Code map tests"""

import pytest

import analytic
from juleq import codemap, measure
from juleq.codemap import Cell

# Coarse Q array: qcode 9 is the last stable code, qcode 10 oscillates
COARSE = dict(g_base=0.50e-3, g_step=0.35e-3)


def cell(fcode, qcode, stable=True, bandwidth=18e6, centre=850e6):
    if not stable:
        return Cell(fcode, qcode, False, note="unstable")
    return Cell(fcode, qcode, True, centre, bandwidth, 0.5)


# Measurement on the analytic tanks

def test_phase_test_marks_the_first_negative_conductance_code_unstable():
    tanks = analytic.CoupledTanks(**COARSE)
    cells = codemap.measure_fcode(tanks.respond, 5, range(16))
    print("stable by qcode:", [c.stable for c in cells])
    assert [c.stable for c in cells] == [True] * 10 + [False] * 6
    assert codemap.first_unstable(cells) == {5: 10}
    assert all(c.bandwidth is None and c.centre is None for c in cells[10:])
    assert cells[0].bandwidth > cells[9].bandwidth > 0


def test_measured_centre_follows_the_frequency_code():
    tanks = analytic.CoupledTanks(**COARSE)
    low, high = (codemap.measure_fcode(tanks.respond, fcode, range(2))[0] for fcode in (40, 2))
    assert low.centre < high.centre
    assert low.centre == pytest.approx(tanks.resonance(40), rel=0.01)


# Stability marking

def test_codes_above_the_first_unstable_one_are_unstable():
    cells = [cell(3, 0), cell(3, 1), cell(3, 2, stable=False), cell(3, 3), cell(7, 0), cell(7, 1)]
    marked = codemap.past_limit(cells)
    assert [c.stable for c in marked] == [True, True, False, False, True, True]
    assert marked[3].bandwidth is None and "above qcode 2" in marked[3].note
    assert codemap.first_unstable(marked) == {3: 2, 7: None}


def test_first_unstable_takes_the_lowest_code_in_either_order():
    cells = [cell(1, 9, stable=False), cell(1, 4, stable=False), cell(1, 0)]
    assert codemap.first_unstable(cells) == {1: 4}
    assert codemap.first_unstable(list(reversed(cells))) == {1: 4}


def test_a_missing_or_repeated_pair_is_an_error():
    full = [cell(f, q) for f in range(2) for q in range(2)]
    assert len(codemap.check_complete(full, range(2))) == 4
    with pytest.raises(measure.MeasureError, match="lacks 1"):
        codemap.check_complete(full[:3], range(2))
    with pytest.raises(measure.MeasureError, match="twice"):
        codemap.check_complete(full + [full[0]], range(2))


# Summary

def test_summary_ranges_and_nearest_code_in_both_orders():
    cells = [cell(0, 0, bandwidth=30e6, centre=900e6), cell(0, 1, bandwidth=17e6, centre=899e6),
             cell(0, 2, bandwidth=18.5e6, centre=898e6), cell(0, 3, stable=False),
             cell(1, 0, bandwidth=25e6, centre=880e6), cell(1, 1, bandwidth=12e6, centre=879e6)]
    for order in (cells, list(reversed(cells))):
        summary = codemap.summarise(order)
        print(*summary.lines(), sep="\n")
        assert summary.centres == (879e6, 900e6)
        assert summary.bandwidths == (12e6, 30e6)
        assert summary.nearest[0].qcode == 2 and summary.nearest[1].qcode == 1
        assert summary.unstable == {0: 3, 1: None}
    assert "first unstable qcode 3 to 3" in summary.lines()


def test_a_tie_goes_to_the_lower_code():
    summary = codemap.summarise([cell(0, 5, bandwidth=19e6), cell(0, 4, bandwidth=17e6)])
    assert summary.nearest[0].qcode == 4


def test_summary_without_a_stable_band_fails():
    with pytest.raises(measure.MeasureError):
        codemap.summarise([cell(0, 0, stable=False), Cell(0, 1, True, note="no band")])


# Table

def test_table_round_trip(tmp_path):
    cells = [cell(0, 0, bandwidth=18.25e6, centre=850.5e6), cell(0, 1, stable=False),
             Cell(0, 2, None, note="no phase test, outside the sweep")]
    path = tmp_path / "map.csv"
    codemap.write_csv(path, cells, ["model, tt"])
    text = path.read_text()
    assert text.startswith("# model, tt\nfcode,qcode,stable,centre_mhz,bw_mhz,ripple_db,note\n")
    assert "0,1,0,,,,unstable" in text
    back = codemap.read_csv(path)
    assert back[0].bandwidth == pytest.approx(18.25e6) and back[0].centre == pytest.approx(850.5e6)
    assert back[1].stable is False and back[1].bandwidth is None
    assert back[2].stable is None and back[2].note == "no phase test, outside the sweep"


@pytest.mark.parametrize("body", [
    "fcode,qcode,stable\n0,0,1\n",
    "fcode,qcode,stable,centre_mhz,bw_mhz,ripple_db,note\n0,0,yes,850,18,0.5,\n",
    "fcode,qcode,stable,centre_mhz,bw_mhz,ripple_db,note\n0,0,1,850,eighteen,0.5,\n",
    "fcode,qcode,stable,centre_mhz,bw_mhz,ripple_db,note\n0,0,1,850,nan,0.5,\n",
    "fcode,qcode,stable,centre_mhz,bw_mhz,ripple_db,note\n0,0,1,850\n",
])
def test_a_garbled_table_is_refused(tmp_path, body):
    path = tmp_path / "map.csv"
    path.write_text(body)
    with pytest.raises(measure.MeasureError):
        codemap.read_csv(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="make codemap"):
        codemap.read_csv(tmp_path / "absent.csv")


def test_jobs_below_one_are_refused():
    with pytest.raises(ValueError):
        codemap.pool(0)


def test_summary_counts_bands_narrower_than_the_grid():
    narrow = Cell(0, 9, True, 850e6, 0.3e6, 0.0, note="band spans fewer than 4 sweep steps")
    summary = codemap.summarise([cell(0, 0, bandwidth=30e6), narrow])
    assert summary.bandwidths == (0.3e6, 30e6)
    assert summary.coarse == 1 and summary.resolved == (30e6, 30e6)
    assert "3 dB bandwidth 30.00 to 30.00 MHz over the others" in summary.lines()
