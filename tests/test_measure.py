"""Measurement tests."""

import math

import numpy as np
import pytest

import analytic
from juleq import measure
from juleq.measure import MeasureError


HALF_POWER = 10 * math.log10(2)


def sweep(start=700e6, stop=1000e6, step=10e3):
    return np.arange(start, stop + step / 2, step)


def uneven_time(stop, period, seed=1, shortest=1 / 40, longest=1 / 10):
    """Time axis with random steps between the given fractions of a period, as from ngspice."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest * period, longest * period, int(stop / (shortest * period)) + 2)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


# Levels

def test_db_and_dbm():
    assert measure.db(10.0) == pytest.approx(20.0)
    assert measure.db(-0.1) == pytest.approx(-20.0)
    assert measure.db(1j) == pytest.approx(0.0)
    assert np.allclose(measure.db([1.0, 2.0]), [0.0, 20 * math.log10(2)])
    assert measure.dbm(1.0, 50.0) == pytest.approx(10 * math.log10(10.0))
    assert measure.dbm(0.2, 100.0) == pytest.approx(10 * math.log10(0.2 ** 2 / 200 / 1e-3))
    for bad in (0.0, [1.0, 0.0], None, "1", [], [1.0, np.nan], True):
        with pytest.raises(MeasureError):
            measure.db(bad)
    with pytest.raises(MeasureError):
        measure.dbm(0.0)
    with pytest.raises(MeasureError):
        measure.dbm(1.0, 0.0)


# Magnitude response

def test_peak_picks_higher_of_two_in_both_orders():
    freq = sweep()
    low = 1.0 / np.abs(1 + 1j * (freq - 800e6) / 5e6)
    high = 1.0 / np.abs(1 + 1j * (freq - 900e6) / 5e6)
    assert measure.peak(freq, 2 * low + high)[0] == pytest.approx(800e6, abs=0.5e6)
    assert measure.peak(freq, low + 2 * high)[0] == pytest.approx(900e6, abs=0.5e6)
    assert measure.peak(freq, 2 * low + high)[1] == pytest.approx(2 + 1 / math.sqrt(401), rel=1e-3)


def test_peak_is_refined_between_samples():
    freq = sweep(step=1e6)
    mag = analytic.single_tuned(freq, 850.4e6, 40)
    frequency, magnitude = measure.peak(freq, mag)
    assert frequency == pytest.approx(850.4e6, abs=20e3)
    assert magnitude == pytest.approx(1.0, abs=1e-3)


def test_single_tuned_bandwidth_is_f0_over_q():
    freq = sweep()
    for quality in (20.0, 47.2):
        mag = analytic.single_tuned(freq, 850e6, quality)
        low, high = measure.band_edges(freq, mag, HALF_POWER)
        assert low < 850e6 < high
        assert measure.bandwidth(freq, mag, HALF_POWER) == pytest.approx(850e6 / quality, rel=1e-5)
        assert measure.centre(freq, mag, HALF_POWER) == pytest.approx(
            analytic.single_tuned_centre(850e6, quality), abs=1e3)
        assert measure.bandwidth(freq, mag) == pytest.approx(0.9976 * 850e6 / quality, rel=1e-4)
        assert measure.ripple_db(freq, mag) == 0.0


@pytest.mark.parametrize("coupling", [0.6, 1.0, 1.3, 2.0])
def test_two_pole_bandwidth_and_centre(coupling):
    freq = sweep()
    mag = analytic.two_pole(freq, 851e6, 60.0, coupling)
    expected = analytic.two_pole_bandwidth(851e6, 60.0, coupling)
    low, high = measure.band_edges(freq, mag, HALF_POWER)
    assert low == pytest.approx(851e6 - expected / 2, abs=2e3)
    assert high == pytest.approx(851e6 + expected / 2, abs=2e3)
    assert measure.bandwidth(freq, mag, HALF_POWER) == pytest.approx(expected, rel=2e-4)
    assert measure.centre(freq, mag) == pytest.approx(851e6, abs=2e3)


def test_band_edges_of_lopsided_response():
    freq = sweep()
    mag = np.where(freq < 850e6, analytic.single_tuned(freq, 850e6, 85), analytic.single_tuned(freq, 850e6, 17))
    expected_low = 850e6 * (math.sqrt(1 + 1 / (4 * 85 ** 2)) - 1 / (2 * 85))
    expected_high = 850e6 * (math.sqrt(1 + 1 / (4 * 17 ** 2)) + 1 / (2 * 17))
    low, high = measure.band_edges(freq, mag, HALF_POWER)
    assert low == pytest.approx(expected_low, abs=2e3)
    assert high == pytest.approx(expected_high, abs=2e3)
    assert measure.centre(freq, mag, HALF_POWER) == pytest.approx((expected_low + expected_high) / 2, abs=2e3)
    assert measure.band_edges(freq, mag, drop_db=1.0)[1] < high


def test_band_edges_need_fall_on_both_sides():
    freq = sweep(845e6, 1000e6)
    mag = analytic.single_tuned(freq, 850e6, 40)
    with pytest.raises(MeasureError, match="low side"):
        measure.band_edges(freq, mag)
    freq = sweep(700e6, 855e6)
    with pytest.raises(MeasureError, match="high side"):
        measure.band_edges(freq, analytic.single_tuned(freq, 850e6, 40))
    with pytest.raises(MeasureError):
        measure.bandwidth(np.linspace(1, 3, 3), [1.0, 1.0, 1.0])


@pytest.mark.parametrize("coupling", [1.2, 1.5, 2.0, 3.0])
def test_ripple_of_coupled_pair(coupling):
    freq = sweep(step=50e3)
    mag = analytic.two_pole(freq, 850e6, 60.0, coupling)
    assert measure.ripple_db(freq, mag) == pytest.approx(analytic.two_pole_ripple(coupling), abs=0.05)


def test_ripple_with_unequal_peaks_in_both_orders():
    def response(freq, first_height, second_height):
        first = 1.0 / np.abs(1 + 1j * (freq - 845e6) / 3e6)
        second = 1.0 / np.abs(1 + 1j * (freq - 855e6) / 3e6)
        return first_height * first + second_height * second

    # Compare a coarse sweep with the extremes of a fine one
    fine = sweep(840e6, 860e6, 1e3)
    coarse = sweep(step=700e3)
    for heights in ((1.0, 0.8), (0.8, 1.0)):
        levels = measure.db(response(fine, *heights))
        between = levels[(fine > 844e6) & (fine < 856e6)]
        expected = levels.max() - between.min()
        assert expected > 1.0
        assert measure.ripple_db(coarse, response(coarse, *heights)) == pytest.approx(expected, abs=0.01)


def test_ripple_is_zero_below_critical_coupling():
    freq = sweep()
    assert measure.ripple_db(freq, analytic.two_pole(freq, 850e6, 60.0, 0.8)) == 0.0


# Tones

def test_tone_amplitude_on_uneven_steps():
    period = 1 / 850e6
    times = uneven_time(400e-9, period)
    wave = 0.37 * np.cos(2 * np.pi * 850e6 * times + 0.7) + 0.6
    assert measure.tone_amplitude(times, wave, 850e6, 100e-9, 300e-9) == pytest.approx(0.37, rel=1e-5)
    assert measure.tone_amplitude(times, 2 * wave, 850e6, 100e-9, 300e-9) == pytest.approx(0.74, rel=1e-5)


def test_two_tones_100_mhz_apart():
    # Fit both tones at once, then each alone over whole periods of both
    for first, second in ((0.25, 0.004), (0.004, 0.25)):
        times = uneven_time(300e-9, 1 / 950e6, seed=2, longest=1 / 20)
        wave = first * np.sin(2 * np.pi * 850e6 * times) + second * np.cos(2 * np.pi * 950e6 * times + 1.0)
        amplitudes = measure.tones_amplitudes(times, wave, [850e6, 950e6], 100e-9, 200e-9)
        assert amplitudes == pytest.approx([first, second], rel=1e-4)
        assert measure.tone_amplitude(times, wave, 850e6, 100e-9, 200e-9) == pytest.approx(first, rel=0.02)
        assert measure.tone_amplitude(times, wave, 950e6, 100e-9, 200e-9) == pytest.approx(second, rel=0.02)


def test_tone_amplitude_ignores_harmonic():
    times = uneven_time(300e-9, 1 / 850e6, seed=3, shortest=1 / 60, longest=1 / 20)
    wave = 0.5 * np.cos(2 * np.pi * 850e6 * times) + 0.1 * np.cos(2 * np.pi * 1700e6 * times + 0.3)
    assert measure.tone_amplitude(times, wave, 850e6, 100e-9, 200e-9) == pytest.approx(0.5, rel=2e-3)


def test_tone_amplitude_refuses_bad_windows():
    times = uneven_time(100e-9, 1 / 850e6)
    wave = np.cos(2 * np.pi * 850e6 * times)
    with pytest.raises(MeasureError, match="4"):
        measure.tone_amplitude(times, wave, 850e6, 10e-9, 13e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_amplitude(times, wave, 850e6, 50e-9, 150e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_amplitude(times, wave, 850e6, -10e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(times, wave, 850e6, 50e-9, 20e-9)
    coarse = np.arange(0, 100e-9, 0.3 / 850e6)
    with pytest.raises(MeasureError, match="coarser"):
        measure.tone_amplitude(coarse, np.cos(2 * np.pi * 850e6 * coarse), 850e6, 10e-9, 90e-9)
    with pytest.raises(MeasureError, match="distinct"):
        measure.tones_amplitudes(times, wave, [850e6, 850e6], 10e-9, 90e-9)
    with pytest.raises(MeasureError, match="separated"):
        measure.tones_amplitudes(times, wave, [850e6, 850.001e6], 10e-9, 90e-9)


# Compression and desense

@pytest.mark.parametrize("limit", [0.05, 0.4])
def test_compression_of_tanh_limiter(limit):
    inputs = limit * np.logspace(-2, 0.5, 26)
    outputs = 3.0 * analytic.limiter(inputs, limit)
    expected_in, expected_out = analytic.limiter_compression(limit)
    found_in, found_out = measure.compression_point(inputs, outputs)
    assert measure.db(found_in / expected_in) == pytest.approx(0.0, abs=0.2)
    assert measure.db(found_out / (3.0 * expected_out)) == pytest.approx(0.0, abs=0.2)
    assert found_out / found_in == pytest.approx(outputs[0] / inputs[0] * 10 ** (-1 / 20), rel=1e-9)


def test_compression_after_expansion():
    inputs = np.array([0.01, 0.02, 0.04, 0.08, 0.16])
    gains_db = np.array([10.0, 10.5, 9.5, 8.5, 7.0])
    outputs = inputs * 10 ** (gains_db / 20)
    found_in, found_out = measure.compression_point(inputs, outputs)
    assert measure.db(found_in) == pytest.approx(measure.db(0.04) + 0.5 * 6.0206, abs=1e-6)
    assert measure.db(found_out) - measure.db(found_in) == pytest.approx(9.0, abs=1e-9)


def test_compression_must_be_bracketed_and_increasing():
    inputs = np.array([0.01, 0.02, 0.04])
    with pytest.raises(MeasureError, match="bracketed"):
        measure.compression_point(inputs, 2 * inputs)
    with pytest.raises(MeasureError, match="increasing"):
        measure.compression_point(inputs[::-1], 2 * inputs)
    with pytest.raises(MeasureError):
        measure.compression_point(inputs[:2], inputs[:2])


def test_desense_point():
    blockers = np.logspace(-3, 0, 31)
    knee = 0.05
    wanted = 0.01 / (1 + (blockers / knee) ** 2)
    # 1 dB fall where 1 + (b / knee)^2 reaches 10^(1/20)
    expected = knee * math.sqrt(10 ** (1 / 20) - 1)
    assert measure.desense_point(blockers, wanted) == pytest.approx(expected, rel=0.03)
    assert measure.desense_point(blockers, wanted, drop_db=3.0) == pytest.approx(
        knee * math.sqrt(10 ** (3 / 20) - 1), rel=0.03)
    with pytest.raises(MeasureError, match="bracketed"):
        measure.desense_point(blockers[:5], wanted[:5])


# Noise

def test_integrated_noise_flat_is_exact():
    freq = np.linspace(800e6, 900e6, 11)
    density = np.full(freq.size, 4e-9)
    assert measure.integrated_noise(freq, density, 849.5e6, 850.5e6) == pytest.approx(4e-9 * math.sqrt(1e6), rel=1e-12)
    assert measure.integrated_noise(freq, density, 800e6, 900e6) == pytest.approx(4e-9 * 1e4, rel=1e-12)


def test_integrated_noise_sloped():
    # A density whose square rises linearly is integrated exactly by the trapezoid rule
    freq = np.linspace(800e6, 900e6, 11)
    slope = 1e-25
    density = np.sqrt(slope * freq)
    expected = math.sqrt(slope * (873.3e6 ** 2 - 812.1e6 ** 2) / 2)
    assert measure.integrated_noise(freq, density, 812.1e6, 873.3e6) == pytest.approx(expected, rel=1e-12)

    # A density rising linearly on a fine grid
    freq = np.linspace(800e6, 900e6, 2001)
    density = 1e-9 * freq / 850e6
    expected = 1e-9 / 850e6 * math.sqrt((860e6 ** 3 - 840e6 ** 3) / 3)
    assert measure.integrated_noise(freq, density, 840e6, 860e6) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_band_inside_data():
    freq = np.linspace(800e6, 900e6, 11)
    density = np.full(freq.size, 1e-9)
    with pytest.raises(MeasureError, match="inside"):
        measure.integrated_noise(freq, density, 790e6, 850e6)
    with pytest.raises(MeasureError, match="inside"):
        measure.integrated_noise(freq, density, 850e6, 901e6)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, density, 860e6, 850e6)


# Ringing

@pytest.mark.parametrize("time_constant", [30e-9, 80e-9, -150e-9])
def test_envelope_decay(time_constant):
    kick = 20e-9
    times = uneven_time(330e-9, 1 / 850e6, seed=4)
    ringing = np.exp(-(times - kick) / time_constant) * np.sin(2 * np.pi * 850e6 * (times - kick))
    wave = 0.6 + np.where(times >= kick, ringing, 0.0)
    expected = 20 * math.log10(math.e) * 200e-9 / time_constant
    assert measure.envelope_decay_db(times, wave, 850e6, kick_time=kick) == pytest.approx(expected, abs=0.05)


def test_envelope_decay_needs_windows_inside_data():
    times = uneven_time(280e-9, 1 / 850e6)
    wave = np.exp(-times / 50e-9) * np.sin(2 * np.pi * 850e6 * times)
    with pytest.raises(MeasureError, match="outside"):
        measure.envelope_decay_db(times, wave, 850e6)
    with pytest.raises(MeasureError):
        measure.envelope_decay_db(times, wave, 850e6, late=(200e-9,))
    with pytest.raises(MeasureError, match="no ringing"):
        measure.envelope_decay_db(times, np.ones_like(times), 850e6, late=(200e-9, 250e-9))


# Picking and stability

def test_worst_in_both_orders():
    assert measure.worst([17.5, 19.2], "max") == 19.2
    assert measure.worst([19.2, 17.5], "max") == 19.2
    assert measure.worst([17.5, 19.2], "min") == 17.5
    assert measure.worst([19.2, 17.5], "min") == 17.5
    assert measure.worst([-3.0, 2.0], "min") == -3.0
    for bad in ([], [1.0, np.nan], None, ["a", "b"], "12"):
        with pytest.raises(MeasureError):
            measure.worst(bad, "max")
    with pytest.raises(MeasureError, match="mode"):
        measure.worst([1.0], "mean")


@pytest.mark.parametrize("phase, reference, stable", [
    (179.0, -179.0, True),
    (-179.0, 179.0, True),
    (10.0, -75.0, True),
    (10.0, -85.0, False),
    (-85.0, 10.0, False),
    (100.0, 0.0, False),
    (-100.0, 0.0, False),
    (0.0, 180.0, False),
    (300.0, 0.0, True),
    (89.9, 0.0, True),
])
def test_stable_phase(phase, reference, stable):
    assert measure.stable_phase(phase, reference) is stable


def test_phase_offset_wraps():
    assert measure.phase_offset(179.0, -179.0) == pytest.approx(-2.0)
    assert measure.phase_offset(-179.0, 179.0) == pytest.approx(2.0)
    assert measure.phase_offset(0.0, 180.0) == pytest.approx(180.0)


def test_stable_phase_tells_sign_of_conductance():
    model = analytic.CoupledTanks()
    freq = np.array([840e6, 850e6, 862e6])
    reference = np.degrees(np.angle(model.impedances(freq, 32, 0)[0]))
    for qcode, stable in ((10, True), (39, True), (41, False), (63, False)):
        phases = np.degrees(np.angle(model.impedances(freq, 32, qcode)[0]))
        magnitudes = np.abs(model.impedances(freq, 32, qcode)[1])
        assert (model.conductance(qcode) > 0) is stable
        assert measure.stable_phase(phases[1], reference[1]) is stable
        assert np.all(magnitudes > 0)


def test_coupling_factor_of_coupled_tanks():
    model = analytic.CoupledTanks()
    frequency = model.resonance(32)
    z11, z21 = model.impedances([frequency], 32, 20)
    expected = 2 * math.pi * frequency * model.coupling_capacitance / model.conductance(20)
    assert measure.coupling_factor(z11[0], z21[0]) == pytest.approx(expected, rel=1e-6)
    assert measure.coupling_factor(2.0, 1.0) == 0.5
    assert measure.coupling_factor(1.0, 2.0) == 2.0
    with pytest.raises(MeasureError):
        measure.coupling_factor(0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.coupling_factor(None, 1.0)


# Garbled input

GOOD_FREQ = np.linspace(800e6, 900e6, 101)
GOOD_MAG = analytic.single_tuned(GOOD_FREQ, 850e6, 40)


@pytest.mark.parametrize("call", [
    lambda: measure.peak(None, GOOD_MAG),
    lambda: measure.peak([], []),
    lambda: measure.peak(GOOD_FREQ, GOOD_MAG[:-1]),
    lambda: measure.band_edges("freq", GOOD_MAG),
    lambda: measure.band_edges(GOOD_FREQ.astype(str), GOOD_MAG),
    lambda: measure.band_edges(GOOD_FREQ, np.where(GOOD_FREQ == 850e6, np.nan, GOOD_MAG)),
    lambda: measure.band_edges(GOOD_FREQ, -GOOD_MAG),
    lambda: measure.band_edges(GOOD_FREQ[::-1], GOOD_MAG),
    lambda: measure.band_edges(GOOD_FREQ, GOOD_MAG, drop_db=-3.0),
    lambda: measure.band_edges(GOOD_FREQ, GOOD_MAG * (1 + 0j)),
    lambda: measure.bandwidth(GOOD_FREQ, [None] * GOOD_FREQ.size),
    lambda: measure.centre(GOOD_FREQ, np.stack([GOOD_MAG, GOOD_MAG])),
    lambda: measure.ripple_db(GOOD_FREQ, np.zeros(GOOD_FREQ.size)),
    lambda: measure.tone_amplitude(None, None, 850e6, 0, 1e-8),
    lambda: measure.tone_amplitude([0.0, 1e-9], [0.0], 850e6, 0, 1e-9),
    lambda: measure.tone_amplitude([0.0, 1e-9, 0.5e-9], [0.0, 1.0, 0.0], 850e6, 0, 1e-9),
    lambda: measure.tone_amplitude(np.linspace(0, 1e-7, 2000), np.zeros(2000), np.nan, 0, 1e-7),
    lambda: measure.tone_amplitude(np.linspace(0, 1e-7, 2000), np.zeros(2000), -850e6, 0, 1e-7),
    lambda: measure.tones_amplitudes(np.linspace(0, 1e-7, 2000), np.zeros(2000), [], 0, 1e-7),
    lambda: measure.tone_amplitude(np.linspace(0, 1e-7, 2000), np.zeros(2000), 850e6, "0", 1e-7),
    lambda: measure.compression_point([0.1, 0.2, np.inf], [0.1, 0.2, 0.3]),
    lambda: measure.compression_point([0.1, 0.2, 0.3], [0.1, 0.2]),
    lambda: measure.compression_point([0.0, 0.2, 0.3], [0.1, 0.2, 0.3]),
    lambda: measure.desense_point(None, [0.1, 0.2, 0.3]),
    lambda: measure.integrated_noise(GOOD_FREQ, GOOD_MAG[:-2], 810e6, 820e6),
    lambda: measure.integrated_noise(GOOD_FREQ, -GOOD_MAG, 810e6, 820e6),
    lambda: measure.integrated_noise(GOOD_FREQ, GOOD_MAG, None, 820e6),
    lambda: measure.envelope_decay_db([], [], 850e6),
    lambda: measure.stable_phase(np.nan, 0.0),
    lambda: measure.stable_phase("10", 0.0),
    lambda: measure.stable_phase(None, 0.0),
    lambda: measure.value_at(GOOD_FREQ, GOOD_MAG, 950e6),
])
def test_garbled_input_fails(call):
    with pytest.raises(MeasureError):
        call()


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)
