"""Trim tests on the analytic coupled tanks."""

import re

import numpy as np
import pytest

import analytic
from juleq import measure
from juleq import trim as trim_module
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
    result = find_q_code(recorder, 32, log=Log(), coarse_step=1)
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


def test_coarse_steps_back_off_to_single_codes():
    model = analytic.CoupledTanks()
    couplings = [magnitude_figures(model.respond(32, code))[2] for code in range(21)]
    assert couplings[16] < 0.7 <= couplings[17] and couplings[20] >= 0.7
    recorder = Recorder(model)
    result = find_q_code(recorder, 32, log=Log())
    assert [qcode for _, qcode in recorder.calls] == [0, 4, 8, 12, 16, 20, *range(17, 20), *range(21, 42)]
    assert [row.qcode for row in result.rows] == [0, 4, 8, 12, 16, *range(17, 42)]
    assert result.qcode == find_q_code(model.respond, 32, log=Log(), coarse_step=1).qcode
    assert result.stop_reason == "unstable at qcode 41"


@pytest.mark.parametrize("fcode", [0, 32, 63])
@pytest.mark.parametrize("ripple", [1.0, 1.75])
@pytest.mark.parametrize("options", [{}, {"coupling_capacitance": 0.0775e-12 * 1.2}, {"loss": 4.2e-3}, COARSE])
def test_coarse_search_picks_what_every_code_picks(fcode, ripple, options):
    model = analytic.CoupledTanks(**options)
    every = find_q_code(model.respond, fcode, max_ripple_db=ripple, log=Log(), coarse_step=1)
    recorder = Recorder(model)
    coarse = find_q_code(recorder, fcode, max_ripple_db=ripple, log=Log())
    assert (coarse.qcode, coarse.bandwidth, coarse.stop_reason) == (every.qcode, every.bandwidth, every.stop_reason)
    assert len(recorder.calls) <= every.evaluations


def test_coarse_step_onto_an_unstable_code_backs_off():
    model = analytic.CoupledTanks(**COARSE)
    recorder = Recorder(model)
    result = find_q_code(recorder, 32, log=Log(), coarse_coupling=100.0)
    assert [qcode for _, qcode in recorder.calls] == [0, 4, 8, 12, 9, 10]
    assert [row.qcode for row in result.rows] == [0, 4, 8, 9, 10]
    assert result.qcode == 8 and result.stop_reason == "unstable at qcode 10"


def test_coarse_search_stops_coarse_at_a_turned_phase():
    responses = {}
    model = analytic.CoupledTanks()

    # Rotate the tank-1 phase by 60 degrees from qcode 8 up, without touching the magnitudes
    def respond(fcode, qcode):
        response = model.respond(fcode, qcode)
        if qcode >= 8:
            response.tank1 = response.tank1 * np.exp(1j * np.radians(60))
        responses[qcode] = response
        return response

    find_q_code(respond, 32, log=Log())
    assert list(responses)[:5] == [0, 4, 8, 5, 6]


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


def test_step_down_measures_a_code_that_the_coarse_steps_passed():
    model = analytic.CoupledTanks(**COARSE)
    recorder = Recorder(model)
    result = find_q_code(recorder, 32, log=Log(), coarse_coupling=100.0)
    assert result.qcode == 8 and 7 not in [row.qcode for row in result.rows]
    row = trim_module._lower_row(recorder, result, 1.0, 1.0, Log())
    assert row.qcode == 7 and recorder.calls[-1] == (32, 7)
    expected_bandwidth, expected_ripple, _ = magnitude_figures(model.respond(32, 7))
    assert row.bandwidth == pytest.approx(expected_bandwidth, rel=1e-9)
    assert [row.qcode for row in result.rows] == [0, 4, 7, 8, 9, 10]
    assert result.evaluations == len(recorder.calls) == 7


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
    lambda model: find_q_code(model.respond, 32, coarse_step=0, log=Log()),
    lambda model: find_q_code(model.respond, 32, coarse_step=2.5, log=Log()),
    lambda model: find_q_code(model.respond, 32, coarse_step="4", log=Log()),
    lambda model: find_q_code(model.respond, 32, coarse_coupling=None, log=Log()),
])
def test_garbled_trim_input_fails(call):
    with pytest.raises(MeasureError):
        call(analytic.CoupledTanks())


def test_unmeasurable_tuning_code_fails():
    model = analytic.CoupledTanks(start=845e6, stop=855e6, points=201)
    with pytest.raises(TrimError, match="fcode"):
        find_frequency_code(model.respond, 0, log=Log())


# Choice among the candidates

def row(qcode, bandwidth, coupling):
    return trim_module.TrimRow(qcode=qcode, stable=True, phase_offset=0.0, bandwidth=bandwidth, ripple=0.5,
                               centre=850e6, coupling=coupling, candidate=True)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_largest_coupling_inside_the_window(order):
    rows = [row(20, 18.1e6, 1.2), row(21, 17.7e6, 1.6), row(22, 16.4e6, 2.0)][::order]
    assert trim_module.choose(rows, 18e6, 1.5e6).qcode == 21


@pytest.mark.parametrize("order", [1, -1])
def test_choice_falls_back_to_the_nearest_bandwidth(order):
    rows = [row(5, 16.2e6, 1.0), row(6, 15.9e6, 1.3)][::order]
    assert trim_module.choose(rows, 18e6, 1.5e6).qcode == 5
    assert trim_module.choose(rows, 18e6, 0.0).qcode == 5


def test_choice_of_a_zero_window_is_the_nearest_bandwidth():
    rows = [row(20, 18.1e6, 1.2), row(21, 17.7e6, 1.6)]
    assert trim_module.choose(rows, 18e6, 0.0).qcode == 20


@pytest.mark.parametrize("window", [-1.0, float("nan"), "wide", None])
def test_choice_refuses_a_garbled_window(window):
    with pytest.raises(MeasureError):
        trim_module.choose([row(20, 18.1e6, 1.2)], 18e6, window)


def test_choice_of_nothing_fails():
    with pytest.raises(TrimError):
        trim_module.choose([], 18e6, 1.5e6)


def test_q_search_prefers_the_larger_coupling_near_the_target():
    model = analytic.CoupledTanks()
    every = find_q_code(model.respond, 32, log=Log(), coarse_step=1, bandwidth_window=0.0)
    chosen = find_q_code(model.respond, 32, log=Log(), coarse_step=1)
    inside = [entry for entry in chosen.rows if entry.candidate and abs(entry.bandwidth - 18e6) <= 1.5e6]
    assert chosen.qcode == max(inside, key=lambda entry: entry.coupling).qcode
    assert chosen.coupling > every.coupling and chosen.qcode != every.qcode
    assert abs(chosen.bandwidth - 18e6) <= 1.5e6
