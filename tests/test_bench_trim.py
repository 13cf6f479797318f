"""Bench trim tests"""

import analytic
import pytest

from juleq import circuit, measure, trim, trimming


class AnalyticFilter:
    def __init__(self, tanks):
        self.respond = tanks.respond


@pytest.fixture
def steady_kick(monkeypatch):
    kicks = []

    def decay(setup, fcode, qcode, centre, name="kick", long=True):
        kicks.append((fcode, qcode))
        return 40.0

    monkeypatch.setattr(circuit, "decay", decay)
    return kicks


def test_trim_keeps_1_db_where_the_bandwidth_is_near_18_mhz(steady_kick):
    tanks = analytic.CoupledTanks()
    result, decay = trimming.trimmed(None, AnalyticFilter(tanks))
    assert result.ripple <= 1.0
    assert abs(result.bandwidth - 18e6) <= 1.5e6
    assert tanks.conductance(result.qcode) > 0
    assert decay == 40.0 and steady_kick[-1] == (result.fcode, result.qcode)


def test_trim_allows_more_ripple_only_when_1_db_misses(steady_kick):
    tanks = analytic.CoupledTanks(coupling_capacitance=0.0775e-12 * 1.2)
    one_db = trim.trim(tanks.respond, max_ripple_db=1.0, log=lambda text: None)
    assert abs(one_db.bandwidth - 18e6) > 1.5e6
    result, _ = trimming.trimmed(None, AnalyticFilter(tanks))
    assert 1.0 < result.ripple <= 1.75
    assert abs(result.bandwidth - 18e6) < abs(one_db.bandwidth - 18e6)
    assert tanks.conductance(result.qcode) > 0


def test_trim_fails_when_the_kick_grows(monkeypatch):
    monkeypatch.setattr(circuit, "decay", lambda *args, **kwargs: -3.0)
    with pytest.raises(measure.MeasureError):
        trimming.trimmed(None, AnalyticFilter(analytic.CoupledTanks()))
