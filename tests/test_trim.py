"""Trim tests on the analytic coupled tanks."""

import re

import numpy as np
import pytest

import analytic
from juleq import measure
from juleq.measure import MeasureError
from juleq.trim import Response, TrimError, find_frequency_code, find_q_code, trim

# Coarse Q array: qcode 8 is stable at 0.40 mS, qcode 9 at 0.05 mS, qcode 10 oscillates at -0.30 mS
COARSE = dict(g_base=0.50e-3, g_step=0.35e-3)


class Recorder:
    """Calls the model and keeps every code pair asked for."""

    def __init__(self, model):
        self.model = model
        self.calls = []

    def __call__(self, fcode, qcode):
        self.calls.append((fcode, qcode))
        return self.model.respond(fcode, qcode)


class Log:
    def __init__(self):
        self.lines = []

    def __call__(self, message):
        self.lines.append(message)


def magnitude_figures(response):
    """Bandwidth, ripple and coupling from magnitudes alone."""
    magnitude = np.abs(response.out)
    centre = measure.centre(response.freq, magnitude)
    coupling = measure.coupling_factor(measure.value_at(response.freq, response.tank1, centre),
                                       measure.value_at(response.freq, response.tank2, centre))
    return measure.bandwidth(response.freq, magnitude), measure.ripple_db(response.freq, magnitude), coupling


# Frequency code

@pytest.mark.parametrize("target", [850e6, 830.2e6, 868.3e6])
def test_frequency_code_is_nearest(target):
    model = analytic.CoupledTanks()
    centres = np.array([measure.centre(model.frequencies(), np.abs(model.respond(code, 0).out))
                        for code in range(64)])
    assert np.all(np.diff(centres) < 0)
    recorder = Recorder(model)
    code, centre, evaluations = find_frequency_code(recorder, 0, target=target, log=Log())
    assert code == int(np.argmin(np.abs(centres - target)))
    assert centre == pytest.approx(centres[code], rel=1e-12)
    assert evaluations == len(recorder.calls) <= 10
    assert all(qcode == 0 for _, qcode in recorder.calls)


def test_frequency_code_at_the_ends():
    model = analytic.CoupledTanks()
    assert find_frequency_code(model.respond, 0, target=950e6, log=Log())[0] == 0
    assert find_frequency_code(model.respond, 0, target=750e6, log=Log())[0] == 63


def test_frequency_code_refuses_rising_bank():
    model = analytic.CoupledTanks(base_capacitance=5.28e-12, capacitance_step=-0.0111e-12)
    with pytest.raises(TrimError, match="does not fall"):
        find_frequency_code(model.respond, 0, log=Log())


def test_frequency_code_is_count_limited():
    model = analytic.CoupledTanks()
    with pytest.raises(TrimError, match="evaluations"):
        find_frequency_code(model.respond, 0, max_evaluations=3, log=Log())


# Q code

def test_q_code_search_stops_at_first_unstable_code():
    model = analytic.CoupledTanks()
    first_unstable = next(code for code in range(64) if model.conductance(code) < 0)
    recorder = Recorder(model)
    result = find_q_code(recorder, 32, log=Log())
    assert model.conductance(result.qcode) > 0
    assert max(qcode for _, qcode in recorder.calls) == first_unstable
    assert result.rows[-1].qcode == first_unstable and not result.rows[-1].stable
    assert all(row.stable for row in result.rows[:-1])
    assert result.evaluations == len(recorder.calls) == first_unstable + 1
    assert result.bandwidth == pytest.approx(18e6, abs=0.3e6)
    assert result.ripple <= 1.0
    assert result.coupling >= 1.0
    assert result.centre == pytest.approx(850e6, abs=2e6)


def test_unstable_code_that_looks_better_is_never_returned():
    model = analytic.CoupledTanks(**COARSE)

    # Show that magnitudes alone would pick an oscillating code
    figures = {code: magnitude_figures(model.respond(32, code)) for code in range(12)}
    passing = [code for code, (_, ripple, coupling) in figures.items() if ripple <= 1.0 and coupling >= 1.0]
    by_magnitude = min(passing, key=lambda code: abs(figures[code][0] - 18e6))
    assert model.conductance(by_magnitude) < 0

    recorder = Recorder(model)
    result = find_q_code(recorder, 32, log=Log())
    assert model.conductance(result.qcode) > 0
    assert result.qcode == 8
    assert abs(result.bandwidth - 18e6) > abs(figures[by_magnitude][0] - 18e6)
    assert max(qcode for _, qcode in recorder.calls) == 10


def test_no_stable_candidate_raises():
    model = analytic.CoupledTanks(**COARSE)
    recorder = Recorder(model)
    with pytest.raises(TrimError, match="no stable code"):
        find_q_code(recorder, 32, min_coupling=1.1, log=Log())
    assert max(qcode for _, qcode in recorder.calls) == 10


def test_q_code_starts_at_reference():
    model = analytic.CoupledTanks()
    recorder = Recorder(model)
    result = find_q_code(recorder, 32, reference_qcode=20, log=Log())
    assert min(qcode for _, qcode in recorder.calls) == 20
    assert result.rows[0].qcode == 20 and result.rows[0].phase_offset == 0.0
    with pytest.raises(TrimError, match="reference"):
        find_q_code(model.respond, 32, codes=range(10, 64), reference_qcode=0, log=Log())


# Whole trim

def test_trim_finds_both_codes():
    model = analytic.CoupledTanks()
    log = Log()
    result = trim(model.respond, log=log)
    centres = [measure.centre(model.frequencies(), np.abs(model.respond(code, 0).out)) for code in range(64)]
    assert result.fcode == int(np.argmin(np.abs(np.array(centres) - 850e6)))
    assert model.conductance(result.qcode) > 0
    assert result.bandwidth == pytest.approx(18e6, abs=0.3e6)
    assert result.confirmations == 0
    assert any(line.startswith("find_frequency_code:") for line in log.lines)
    assert not any(re.search(r"=\s*[-+]?\.?\d", line) for line in log.lines)


def test_trim_steps_down_until_confirmed():
    model = analytic.CoupledTanks()
    found = trim(model.respond, log=Log()).qcode
    asked = []

    def confirm(fcode, qcode):
        asked.append(qcode)
        return qcode <= found - 2

    result = trim(model.respond, confirm, log=Log())
    assert asked == [found, found - 1, found - 2]
    assert result.qcode == found - 2
    assert result.confirmations == 3
    expected_bandwidth, expected_ripple, _ = magnitude_figures(model.respond(result.fcode, found - 2))
    assert result.bandwidth == pytest.approx(expected_bandwidth, rel=1e-9)
    assert result.ripple == pytest.approx(expected_ripple, abs=1e-9)


def test_trim_gives_up_after_three_steps():
    model = analytic.CoupledTanks()
    asked = []

    def confirm(fcode, qcode):
        asked.append(qcode)
        return False

    with pytest.raises(TrimError, match="kick"):
        trim(model.respond, confirm, log=Log())
    assert len(asked) == 4
    assert asked == list(range(asked[0], asked[0] - 4, -1))


def test_trim_refuses_odd_confirm_answer():
    model = analytic.CoupledTanks()
    with pytest.raises(TrimError, match="not True or False"):
        trim(model.respond, lambda fcode, qcode: "yes", log=Log())


# Garbled input

def test_response_checks_its_arrays():
    freq = np.linspace(800e6, 900e6, 5)
    with pytest.raises(MeasureError, match="points"):
        Response(freq, np.ones(4), np.ones(5), np.ones(5))
    with pytest.raises(MeasureError):
        Response(freq, np.ones(5), None, np.ones(5))
    with pytest.raises(MeasureError):
        Response(freq[::-1], np.ones(5), np.ones(5), np.ones(5))
    with pytest.raises(MeasureError):
        Response(freq, np.full(5, np.nan), np.ones(5), np.ones(5))


@pytest.mark.parametrize("call", [
    lambda model: find_frequency_code(lambda fcode, qcode: None, 0, log=Log()),
    lambda model: find_frequency_code(model.respond, 0, codes=[], log=Log()),
    lambda model: find_frequency_code(model.respond, 0, codes="0123", log=Log()),
    lambda model: find_frequency_code(model.respond, 0, target=np.nan, log=Log()),
    lambda model: find_q_code(model.respond, 32, codes=[0, 1.5], log=Log()),
    lambda model: find_q_code(model.respond, 32, target_bw=None, log=Log()),
    lambda model: find_q_code(model.respond, 32, max_evaluations=0, log=Log()),
])
def test_garbled_trim_input_fails(call):
    with pytest.raises(MeasureError):
        call(analytic.CoupledTanks())


def test_unmeasurable_tuning_code_fails():
    model = analytic.CoupledTanks(start=845e6, stop=855e6, points=201)
    with pytest.raises(TrimError, match="fcode"):
        find_frequency_code(model.respond, 0, log=Log())
