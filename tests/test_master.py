"""Master bench measurement tests"""

import math

import numpy as np
import pytest

from juleq import master, measure


def tank(freq, conductance=-1e-4, capacitance=5e-12, inductance=7e-9):
    omega = 2 * math.pi * np.asarray(freq)
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_resonance_of_a_parallel_tank():
    freq = np.linspace(600e6, 1100e6, 501)
    found = master.resonance(freq, tank(freq))
    assert found.freq == pytest.approx(1 / (2 * math.pi * math.sqrt(7e-9 * 5e-12)), rel=1e-4)
    assert found.conductance == pytest.approx(-1e-4, rel=1e-6)
    assert found.capacitance == pytest.approx(5e-12, rel=1e-3)


@pytest.mark.parametrize("conductance", [2e-4, -3e-4])
def test_resonance_keeps_the_sign_of_the_conductance(conductance):
    freq = np.linspace(600e6, 1100e6, 501)
    assert master.resonance(freq, tank(freq, conductance)).conductance == pytest.approx(conductance, rel=1e-6)


def test_resonance_outside_the_sweep_fails():
    freq = np.linspace(1000e6, 1100e6, 101)
    with pytest.raises(measure.MeasureError):
        master.resonance(freq, tank(freq))


def test_resonance_of_garbled_input_fails():
    freq = np.linspace(600e6, 1100e6, 501)
    values = tank(freq)
    values[10] = np.nan
    with pytest.raises(measure.MeasureError):
        master.resonance(freq, values)
    with pytest.raises(measure.MeasureError):
        master.resonance(freq[:-1], tank(freq))
    with pytest.raises(measure.MeasureError):
        master.resonance(None, tank(freq))


def test_frequency_of_a_sine_and_its_divided_square():
    time = np.arange(0, 100e-9, 10e-12)
    sine = 0.1 * np.sin(2 * math.pi * 850e6 * time + 0.3)
    assert master.frequency(time, sine) == pytest.approx(850e6, rel=1e-5)
    square = 1.2 * (np.sin(2 * math.pi * 850e6 / 8 * time) > 0)
    assert master.frequency(time, square, 0.6) == pytest.approx(850e6 / 8, rel=1e-3)


def test_crossings_are_rising_only():
    time = np.arange(0, 10e-9, 10e-12)
    rising = master.crossings(time, np.sin(2 * math.pi * 1e9 * time - 0.1))
    falling = master.crossings(time, -np.sin(2 * math.pi * 1e9 * time - 0.1))
    assert np.allclose(np.diff(rising), 1e-9, rtol=1e-4)
    assert rising[0] == pytest.approx(0.1 / (2 * math.pi * 1e9), rel=1e-3)
    assert falling[0] == pytest.approx(rising[0] + 0.5e-9, rel=1e-3)


def test_frequency_without_enough_crossings_fails():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        master.frequency(time, np.full(time.size, 0.2))
    with pytest.raises(measure.MeasureError):
        master.frequency(time, ["a"] * time.size)


def test_peak_amplitude_is_half_the_swing():
    time = np.arange(0, 100e-9, 10e-12)
    values = 0.18 * np.sin(2 * math.pi * 850e6 * time) * (time > 50e-9)
    assert master.peak_amplitude(time, values, 60e-9, 100e-9) == pytest.approx(0.18, rel=2e-3)
    assert master.peak_amplitude(time, values, 0, 40e-9) == 0
    with pytest.raises(measure.MeasureError):
        master.peak_amplitude(time, values, 200e-9, 300e-9)


def test_kick_current_carries_the_tank_charge():
    assert master.kick_current(0.2, 5e-12) * master.KICK_WIDTH == pytest.approx(1e-12)
    assert master.kick_current(0.4, 5e-12) == pytest.approx(2 * master.kick_current(0.2, 5e-12))


@pytest.mark.parametrize("ratios", [(8.0, 8.016), (8.016, 8.0)])
def test_division_error_takes_the_worst_channel(ratios):
    found = [master.Oscillation(freq=850e6, amplitude=0.2, divided=850e6 / ratio, current=3e-3) for ratio in ratios]
    assert master.division_error(found) == pytest.approx(0.2, rel=1e-6)


def test_division_error_of_a_divider_by_4_is_large():
    found = [master.Oscillation(freq=850e6, amplitude=0.2, divided=850e6 / 4, current=3e-3)]
    assert master.division_error(found) == pytest.approx(50)
    with pytest.raises(measure.MeasureError):
        master.division_error([])


def test_back_off_is_one_code_more_in_the_lower_band():
    assert master.q_back(825e6) == 7
    assert master.q_back(850e6) == 6
    assert master.q_back(875e6) == 6
