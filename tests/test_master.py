"""Master bench measurement tests"""

import math
import re

import numpy as np
import pytest

from juleq import master, measure, ngspice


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


def test_back_off_is_one_code_more_below_837_5_mhz():
    assert master.q_back(825e6) == 6
    assert master.q_back(837.4e6) == 6
    assert master.q_back(837.5e6) == 5
    assert master.q_back(850e6) == 5
    assert master.q_back(875e6) == 5


def startup_waveform(growth_at=100e-9, freq=850e6, early_edge=None, divide=8):
    """A tank that starts at 1 mV and grows to 200 mV from growth_at, with osc_div toggling at f/divide once the
    tank passes 30 mV, or from early_edge if given."""
    time = np.arange(0, 400e-9, 20e-12)
    envelope = np.where(time < growth_at, 1e-3, np.minimum(1e-3 * np.exp((time - growth_at) / 10e-9), 0.2))
    tank = envelope * np.sin(2 * math.pi * freq * time)
    start = early_edge if early_edge is not None else time[np.argmax(envelope >= 0.03)]
    phase = np.where(time >= start, (time - start) * freq / divide, 0.0)
    divided = np.where((time >= start) & ((phase % 1.0) < 0.5), 1.2, 0.0)
    current = np.where(time < master.CAL_EDGE, 1e-7, 5e-3)
    tail = np.where((time > 50e-9) & (time < 60e-9), 0.398, 0.4)
    return time, tank, divided, current, tail


def test_startup_is_read_from_the_grown_tank():
    found = master.read_startup(*startup_waveform(), 850e6, 1.2, lambda message: None)
    assert found.detect_time == pytest.approx(100e-9 + 10e-9 * math.log(master.DETECT / 1e-3) - master.CAL_EDGE,
                                              abs=2e-9)
    assert found.time == pytest.approx(100e-9 + 10e-9 * math.log(30) - master.CAL_EDGE, abs=2e-9)
    assert 0.025 < found.amplitude < 0.04
    assert found.period_error < 0.01
    assert found.idle == pytest.approx(1e-7)
    assert found.dip == pytest.approx(2e-3, rel=0.05)


def test_an_edge_from_the_kick_shows_a_small_amplitude():
    found = master.read_startup(*startup_waveform(early_edge=20e-9), 850e6, 1.2, lambda message: None)
    assert found.time == pytest.approx(15e-9, abs=1e-9)
    assert found.amplitude < 2e-3


def test_a_divider_by_4_shows_in_the_edge_spacing():
    found = master.read_startup(*startup_waveform(divide=4), 850e6, 1.2, lambda message: None)
    assert found.period_error == pytest.approx(0.5, abs=0.01)


def test_startup_without_enough_edges_fails():
    time, tank, divided, current, tail = startup_waveform()
    divided = np.zeros_like(divided)
    with pytest.raises(measure.MeasureError):
        master.read_startup(time, tank, divided, current, tail, 850e6, 1.2, lambda message: None)


def test_startup_below_the_detection_level_fails():
    time, tank, divided, current, tail = startup_waveform()
    with pytest.raises(measure.MeasureError):
        master.read_startup(time, tank * 0.01, divided, current, tail, 850e6, 1.2, lambda message: None)


def test_noise_source_has_the_density_at_the_carrier():
    density, freq = 10e-12, 850e6
    text = master.noise_source(density, freq, 20e-6, seed=3)
    values = {}
    for name in ("inphase", "quadrature"):
        block = text.split(f"vnoise_{name} ")[1].split("+ )")[0]
        numbers = [float(word) for word in " ".join(line.lstrip("+ ") for line in block.splitlines()[1:]).split()]
        values[name] = np.array(numbers[1::2])
        assert np.allclose(np.diff(numbers[0::2]), master.NOISE_SAMPLE)
    sigma = density / math.sqrt(master.NOISE_SAMPLE)
    for name in values:
        assert np.std(values[name]) == pytest.approx(sigma, rel=0.05)
    assert abs(np.corrcoef(values["inphase"], values["quadrature"])[0, 1]) < 0.1
    assert f"{2 * math.pi * freq:.9g}" in text


def test_noise_source_repeats_with_its_seed():
    first = master.noise_source(1e-11, 850e6, 1e-6, seed=5)
    assert master.noise_source(1e-11, 850e6, 1e-6, seed=5) == first
    assert master.noise_source(1e-11, 850e6, 1e-6, seed=6) != first


class LinearMaster(master.Admittance):
    """A master whose conductance falls by 10 uS a Q code and crosses zero between codes 20 and 21."""

    def __init__(self, crossing=20.5):
        super().__init__(setup=None)
        self.crossing = crossing

    def run(self, fcode, qcode, cal_en):
        return master.Resonance(freq=850e6, conductance=1e-5 * (self.crossing - qcode), capacitance=5e-12)


@pytest.mark.parametrize("guess", [None, 0, 17, 20, 21, 24, 63])
def test_threshold_walk_agrees_with_the_bisection(guess):
    assert LinearMaster().threshold(26, guess) == 21


def test_threshold_walk_from_a_near_guess_takes_few_sweeps():
    found = LinearMaster()
    assert found.threshold(26, 22) == 21
    assert len(found.cache) <= 3


@pytest.mark.parametrize("guess", [None, 5, 63])
def test_threshold_at_the_ends_of_the_range(guess):
    assert LinearMaster(crossing=70).threshold(26, guess) == 64
    assert LinearMaster(crossing=-3).threshold(26, guess) == 0


# The master beside juleq

def instance(deck, name):
    """Nodes of one instance line of a deck, with its continuation lines, without the subcircuit's name."""
    lines = deck.split("\n")
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words[1:-1]


def test_master_beside_juleq_runs_from_juleqs_own_bias_cell(tmp_path):
    setup = ngspice.Setup(folder=tmp_path, header="* no models\n", netlist=tmp_path / "cells.spice", corner="tt",
                          vdd=1.2, temp=27.0)
    deck = master.beside_juleq(setup, (26, 21), 25, 63, "dc 0")
    filter_pins = instance(deck, "xdut")
    master_pins = instance(deck, "xm")
    assert filter_pins[17:22] == ["cal_en", "pd", "vtailm", "vbin", "vbout"]
    assert master_pins[2:6] == [filter_pins[17]] + filter_pins[19:22]
    assert not [line for line in deck.split("\n") if line.split()[-1:] == ["bias"]]


def test_master_beside_juleq_takes_its_own_codes(tmp_path):
    setup = ngspice.Setup(folder=tmp_path, header="* no models\n", netlist=tmp_path / "cells.spice", corner="tt",
                          vdd=1.2, temp=27.0)
    deck = master.beside_juleq(setup, (26, 21), 5, 40, "dc 0")
    levels = {line.split()[0]: line.split(" dc ")[1] for line in deck.split("\n") if line.startswith("vm")}
    assert [levels[f"vmfcode{bit}"] for bit in range(6)] == ["{vdd * 1}", "{vdd * 0}", "{vdd * 1}"] + ["{vdd * 0}"] * 3
    assert [levels[f"vmqcode{bit}"] for bit in range(6)] == ["{vdd * 0}"] * 3 + ["{vdd * 1}", "{vdd * 0}", "{vdd * 1}"]
    assert ".param" in deck and "cal_level=1.2" in deck and "pd_level=1.2" in deck


# Supply power with the master running

def divider_run(current, edge_period=9.4e-9, stop=150e-9, step=50e-12):
    time = np.arange(0, stop + step / 2, step)
    divided = np.where((time % edge_period) < edge_period / 2, 1.2, 0.0)
    return time, divided, current(time)


def test_dividing_power_is_the_mean_over_the_last_window():
    # 10 mA for the first 100 ns, then 5 mA with a 2 mA square ripple: the last 50 ns average 5 mA
    time, divided, current = divider_run(lambda t: np.where(t < 100e-9, 10e-3,
                                                            5e-3 + 2e-3 * np.sign(np.sin(2 * np.pi * t / 5e-9))))
    assert master.dividing_power(time, divided, current, 1.2) == pytest.approx(6e-3, rel=0.01)


def test_dividing_power_scales_with_the_supply():
    time, divided, current = divider_run(lambda t: np.full_like(t, 8e-3))
    assert master.dividing_power(time, divided, current, 1.08) == pytest.approx(8.64e-3, rel=1e-6)


def test_dividing_power_refuses_a_master_that_stopped():
    time, divided, current = divider_run(lambda t: np.full_like(t, 8e-3))
    divided[time > 110e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        master.dividing_power(time, divided, current, 1.2)


def test_dividing_power_refuses_garbled_current():
    time, divided, _ = divider_run(lambda t: np.full_like(t, 8e-3))
    with pytest.raises(measure.MeasureError):
        master.dividing_power(time, divided, "8 mA", 1.2)


def test_fine_margin_is_the_tuners():
    source = (ngspice.ROOT / "rtl" / "tuner.sv").read_text()
    found = re.search(r"parameter\s+int\s+FINE_MARGIN\s*=\s*(\d+)", source)
    assert found and int(found.group(1)) == master.FINE_MARGIN
