"""Master tank bench"""

import dataclasses
import math

import numpy as np

from . import circuit, measure, ngspice, trimming

MASTER = ngspice.ROOT / "spice" / "master.spice"
CHANNELS = (825e6, 850e6, 875e6)
SWEEP = (600e6, 1100e6, 501)

# Q codes between the master's threshold and the filter's code, as the tuner is set for each channel. Below
# 837.5 MHz the passband is narrower at the same coupling-to-loss product, so one more code widens it.
def q_back(channel):
    return 7 if channel < 837.5e6 else 6


# The frequency run steps at 10 ps, where trapezoidal steps shorten the period by (2 pi f h)^2 / 12, about 0.03 %.
# A kick to about the amplitude that one code past threshold settles at starts it near its limit cycle.
FINE_STEP = 10e-12
FINE_STOP = 50e-9
FINE_WINDOW = (20e-9, 50e-9)
KICK_GUESS = 0.19
KICK_WIDTH = 100e-12
START_STEP = 50e-12
START_STOP = 1100e-9
CAL_EDGE = 5e-9


def codes(prefix, code):
    """Code drivers from vdd through 1 kOhm, as the tuner's outputs drive the master."""
    lines = []
    for bit, level in enumerate(circuit.bits(code)):
        lines.append(f"v{prefix}code{bit} d{prefix}{bit} 0 dc {{vdd * {level}}}")
        lines.append(f"r{prefix}code{bit} d{prefix}{bit} {prefix}{bit} 1k")
    return lines


def deck(fcode, qcode, cal_en="dc {vdd}", probe="dc 0 ac 1"):
    """The master with the bias cell, its code drivers, the counter's load on osc_div and a current probe
    across the tank. The master has a supply of its own, so that its current is read alone."""
    return "\n".join([
        f'.include "{MASTER}"',
        "vdd vdd 0 {vdd}",
        "vddm vddm 0 {vdd}",
        "vss vss 0 0",
        "iref vdd ibias 100u",
        "xbias ibias vtail vbin vbout vdd vss bias",
        f"vcal dcal 0 {cal_en}",
        "rcal dcal cal_en 1k",
        *codes("f", fcode),
        *codes("q", qcode),
        "xm tp tn cal_en vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 osc_div vddm vss master",
        "cdiv osc_div vss 30f",
        f"iprobe tn tp {probe}"])


@dataclasses.dataclass
class Resonance:
    """Differential admittance of the master's tank where its imaginary part crosses zero."""
    freq: float
    conductance: float
    capacitance: float


class Admittance(ngspice.Sessions):
    """AC admittance of the master tank across tp and tn, by code pair, in one ngspice session."""

    def __init__(self, setup, log=None):
        self.setup = setup
        self.log = log or (lambda message: None)
        self.session = None
        self.cache = {}

    def summary(self):
        return f"master: {len(self.cache)} admittance sweeps in one ngspice session"

    def resonance(self, fcode, qcode, cal_en=True):
        key = (fcode, qcode, cal_en)
        if key not in self.cache:
            self.cache[key] = self.run(fcode, qcode, cal_en)
        return self.cache[key]

    def run(self, fcode, qcode, cal_en):
        if self.session is None:
            self.session = ngspice.Session(self.setup, "master_ac", deck(fcode, qcode))
            self.session.command(["set wr_singlescale", "set wr_vecnames"])
        name = f"master_ac{len(self.cache):03d}.txt"
        path = self.setup.folder / name
        path.unlink(missing_ok=True)
        start, stop, points = SWEEP
        self.session.command(circuit.code_alters(fcode, qcode, self.setup.vdd) +
                             [f"alter vcal dc={self.setup.vdd if cal_en else 0}",
                              f"ac lin {points} {start:g} {stop:g}", "let y = 1 / (v(tp) - v(tn))",
                              "let yr = real(y)", "let yi = imag(y)", f"wrdata {name} yr yi", "destroy all"])
        _, data = ngspice.read_table(path, 3)
        return resonance(data[:, 0], data[:, 1] + 1j * data[:, 2])

    def threshold(self, fcode):
        """Lowest Q code at which the master's tank has a negative conductance at its resonance, or 64 for none."""
        if self.resonance(fcode, 63).conductance >= 0:
            return 64
        if self.resonance(fcode, 0).conductance < 0:
            return 0
        low, high = 0, 63
        while high - low > 1:
            middle = (low + high) // 2
            if self.resonance(fcode, middle).conductance < 0:
                high = middle
            else:
                low = middle
        return high


def resonance(freq, admittance):
    """Resonance of a tank from its admittance: where the susceptance rises through zero, with the conductance and
    the capacitance (half the slope of the susceptance against omega) there."""
    freq = measure.as_array("freq", freq, 3)
    admittance = measure.as_array("admittance", admittance, 3, complex_ok=True).astype(complex)
    if admittance.size != freq.size:
        raise measure.MeasureError(f"admittance has {admittance.size} points but freq has {freq.size}")
    susceptance = admittance.imag
    rising = np.where((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise measure.MeasureError(f"the susceptance crosses zero upward {len(rising)} times, not once")
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    frequency = freq[index] + share * (freq[index + 1] - freq[index])
    conductance = admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index])
    slope = (susceptance[index + 1] - susceptance[index]) / (2 * math.pi * (freq[index + 1] - freq[index]))
    return Resonance(freq=float(frequency), conductance=float(conductance), capacitance=float(slope / 2))


def crossings(time, values, level=0.0):
    """Times at which values rise through level, interpolated between samples."""
    time = measure.as_array("time", time, 3)
    values = measure.as_array("values", values, 3) - level
    rising = np.where((values[:-1] < 0) & (values[1:] >= 0))[0]
    return time[rising] - values[rising] * (time[rising + 1] - time[rising]) / (values[rising + 1] - values[rising])


def frequency(time, values, level=0.0, minimum=3):
    """Mean frequency over the whole rising crossings of a waveform."""
    found = crossings(time, values, level)
    if len(found) < minimum:
        raise measure.MeasureError(f"{len(found)} rising crossings, at least {minimum} needed")
    return (len(found) - 1) / (found[-1] - found[0])


def kick_current(amplitude, capacitance):
    """Peak of a 100 ps current pulse that leaves a tank of this capacitance ringing at this amplitude."""
    return amplitude * capacitance / KICK_WIDTH


def oscillate(setup, fcode, qcode, amplitude, capacitance, name, step, stop):
    """Transient of the master after a kick. Returns time, differential tank voltage, osc_div and supply current."""
    pulse = f"dc 0 pulse(0 {kick_current(amplitude, capacitance):g} 1n 20p 20p {KICK_WIDTH - 20e-12:g} 1)"
    body = deck(fcode, qcode, probe=pulse) + "\n" + "\n".join([
        ".save v(tp) v(tn) v(osc_div) i(vddm)", f".tran {step:g} {stop:g} 0 {step:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(tp)-v(tn) v(osc_div) i(vddm)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 4)
    return data[:, 0], data[:, 1], data[:, 2], -data[:, 3]


def peak_amplitude(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"fewer than 10 samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    return float(values[window].max() - values[window].min()) / 2


@dataclasses.dataclass
class Oscillation:
    freq: float
    amplitude: float
    divided: float
    current: float


def one_code_past(setup, fcode, qcode, capacitance, label, log):
    """Frequency, amplitude, divided frequency and current of the master oscillating at qcode."""
    time, tank, divided, current = oscillate(setup, fcode, qcode, KICK_GUESS, capacitance, f"oscillate_{label}",
                                             FINE_STEP, FINE_STOP)
    window = (time >= FINE_WINDOW[0]) & (time <= FINE_WINDOW[1])
    amplitude = peak_amplitude(time, tank, FINE_STOP - 10e-9, FINE_STOP)
    if amplitude < 0.01:
        raise measure.MeasureError(f"the master does not oscillate at fcode {fcode} qcode {qcode}")
    found = Oscillation(freq=frequency(time[window], tank[window]), amplitude=amplitude,
                        divided=frequency(time[window], divided[window], setup.vdd / 2),
                        current=float(np.trapezoid(current[window], time[window]) /
                                      (time[window][-1] - time[window][0])))
    early = peak_amplitude(time, tank, FINE_WINDOW[0], FINE_WINDOW[0] + 10e-9)
    log(f"master: {label} oscillates at {found.freq / 1e6:.3f} MHz, {found.amplitude * 1e3:.1f} mV "
        f"({early * 1e3:.1f} mV at {FINE_WINDOW[0] * 1e9:.0f} ns), osc_div {found.divided / 1e6:.4f} MHz, "
        f"{found.current * 1e3:.3f} mA")
    return found


def division_error(oscillations):
    """Largest departure of the tank's frequency over osc_div's from 8, in percent."""
    if not oscillations:
        raise measure.MeasureError("no oscillation was measured")
    return 100 * max(abs(found.freq / found.divided / 8 - 1) for found in oscillations)


def startup(setup, fcode, capacitance, log):
    """Time from the cal_en edge to the first rising osc_div edge at Q code 63, from a 1 mV differential ring
    started at that edge, with the current drawn before the edge and the dip of the bias cell's tail gate.

    The ring is a short current pulse rather than an initial condition, because an initial condition across
    the coil also leaves a current in it, which rings at several times the amplitude. The ring decays while
    the tail gate charges, so the oscillation grows from far below the thermal amplitude, and the time is an
    upper bound on a start from noise."""
    edge = f"pwl(0 0 {CAL_EDGE:g} 0 {CAL_EDGE + 100e-12:g} {{vdd}})"
    kick = (f"dc 0 pulse(0 {kick_current(1e-3, capacitance):g} {CAL_EDGE:g} 20p 20p "
            f"{KICK_WIDTH - 20e-12:g} 1)")
    body = deck(fcode, 63, cal_en=f"dc 0 {edge}", probe=kick) + "\n" + "\n".join([
        ".save v(osc_div) i(vddm) v(vtail)", f".tran {START_STEP:g} {START_STOP:g} 0 {START_STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", f"stop when v(osc_div) > {setup.vdd / 2:g}", "run",
        "wrdata startup.txt v(osc_div) i(vddm) v(vtail)", ".endc"])
    ngspice.run(setup, "startup", body)
    _, data = ngspice.read_table(setup.folder / "startup.txt", 4)
    time, divided, current, tail = data[:, 0], data[:, 1], -data[:, 2], data[:, 3]
    edges = crossings(time, divided, setup.vdd / 2)
    edges = edges[edges > CAL_EDGE]
    if not len(edges):
        raise measure.MeasureError(f"no osc_div edge within {START_STOP * 1e9:.0f} ns of cal_en")
    before = time < CAL_EDGE
    idle = float(np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0]))
    dip = float(tail[time < CAL_EDGE].mean() - tail[time >= CAL_EDGE].min())
    log(f"master: first osc_div edge {(edges[0] - CAL_EDGE) * 1e9:.1f} ns after cal_en, idle current "
        f"{idle * 1e6:.3f} uA, tail gate dip {dip * 1e3:.1f} mV")
    return edges[0] - CAL_EDGE, idle, dip


def run(setup):
    say = trimming.say
    trims = {}
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        for channel in CHANNELS:
            trims[channel], _ = trimming.trimmed(setup, filt, None, target=channel)

    thresholds, resonances = {}, {}
    with Admittance(setup, log=say) as master:
        for channel in CHANNELS:
            fcode = trims[channel].fcode
            thresholds[channel] = master.threshold(fcode)
            code = min(thresholds[channel] + 1, 63)
            resonances[channel] = master.resonance(fcode, code)
            say(f"master: {channel / 1e6:.0f} MHz channel, fcode {fcode}: threshold at Q code {thresholds[channel]}, "
                f"{resonances[channel].freq / 1e6:.3f} MHz and {resonances[channel].conductance * 1e6:.1f} uS "
                f"at Q code {code}")

    oscillations = []
    for channel in CHANNELS:
        label = f"{channel / 1e6:.0f}"
        result = trims[channel]
        if thresholds[channel] > 63:
            raise measure.MeasureError(f"the master does not oscillate at fcode {result.fcode} ({label} MHz)")
        code = min(thresholds[channel] + 1, 63)
        found = one_code_past(setup, result.fcode, code, resonances[channel].capacitance, label, say)
        trimming.figure(f"fcode_{label}", result.fcode)
        trimming.figure(f"qcode_{label}", result.qcode)
        trimming.figure(f"centre_{label}_mhz", result.centre / 1e6)
        trimming.figure(f"threshold_{label}", thresholds[channel])
        trimming.figure(f"back_off_{label}", thresholds[channel] - result.qcode)
        trimming.figure(f"freq_{label}_mhz", found.freq / 1e6)
        trimming.figure(f"freq_ac_{label}_mhz", resonances[channel].freq / 1e6)
        trimming.figure(f"offset_{label}_mhz", (found.freq - result.centre) / 1e6)
        trimming.figure(f"amplitude_{label}_mv", found.amplitude * 1e3)
        trimming.figure(f"div_ratio_{label}", found.freq / found.divided)
        trimming.figure(f"current_{label}_ma", found.current * 1e3)
        oscillations.append(found)
    trimming.figure("div_error_pct", division_error(oscillations))
    trimming.figure("headroom_825", 63 - thresholds[825e6])
    trimming.figure("headroom_875", thresholds[875e6] - q_back(875e6))

    time, idle, dip = startup(setup, trims[850e6].fcode, resonances[850e6].capacitance, say)
    trimming.figure("startup_ns", time * 1e9)
    trimming.figure("idle_ua", idle * 1e6)
    trimming.figure("tail_dip_mv", dip * 1e3)
