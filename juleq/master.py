"""Master tank bench"""

import dataclasses
import math

import numpy as np

from . import circuit, measure, ngspice, trimming

MASTER = ngspice.ROOT / "spice" / "master.spice"
CHANNELS = (825e6, 850e6, 875e6)
SWEEP = (680e6, 1020e6, 341)

# Q codes between the master's threshold and the filter's code, as the tuner is set for each channel. The
# threshold lies 4 or 5 codes above the filter's trim. Below the trim the in-band 1 dB point rises by about a
# dB a code while the blocker that desenses stays, so each channel takes the smallest back-off whose codes
# hold 16 to 20 MHz and 2 dB from 2 K below to 2 K above the calibration temperature at every corner. One code
# less narrows 825 MHz below 16 MHz at ff_cold 2 K below it, and lifts the ripple past 2 dB there at ss_hot
# at 850 and 875 MHz; one code more widens 875 MHz past 20 MHz at ss_hot 2 K above it.
def q_back(channel):
    return 6 if channel < 837.5e6 else 5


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

# The prescaler's designed detection level, differential peak at the tank (prescaler_level deck)
DETECT = 0.040

# The start-up run carries on this long past the first osc_div edge, to see the edges that follow at f/8
START_AFTER = 60e-9
START_EDGES = 4

# The tuner's fine search counts this many Q codes above the threshold (its FINE_MARGIN)
FINE_MARGIN = 4

# Supply power is averaged over about five osc_div periods at the end of a run. A run below Q code 63 kicks the
# master to near its limit cycle once its tail has settled (36 to 42 ns by the bias deck), because a code a few
# above threshold grows too slowly from what is left of a kick at the cal_en edge.
POWER_KICK = 60e-9
POWER_STOP = 130e-9
POWER_WINDOW = 50e-9

# Seeded noise one code below threshold: the tank's own thermal noise as a current across it, over a span that
# the bench can afford, and over the tuner's full window outside CI
NOISE_SAMPLE = 2.5e-9
NOISE_STEP = 50e-12
NOISE_SPAN = 400e-9
NOISE_SETTLE = 20e-9
FULL_WINDOW = 312 / 26e6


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
        "xbias ibias vtail vbin vbout vdd vss cal_en vtailm bias",
        f"vcal dcal 0 {cal_en}",
        "rcal dcal cal_en 1k",
        *codes("f", fcode),
        *codes("q", qcode),
        "xm tp tn cal_en vtailm vbin vbout q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 osc_div vddm vss master",
        "cdiv osc_div vss 30f",
        f"iprobe tn tp {probe}"])


def beside_juleq(setup, filter_codes, fcode, qcode, probe):
    """The master beside juleq in the filter's bench fixture, as the datasheet connects it: its tail gate and gate
    biases from juleq's vtailm, vbin and vbout pins, cal_en from the fixture's driver (rising at CAL_EDGE) on
    juleq's pin and the master's, pd held high as the tuner's busy holds it through a calibration, its codes from
    drivers of their own, the counter's load on osc_div and a current probe across its tank. Both share the
    fixture's supply, so i(vdd) is the current of the whole IP."""
    stimulus = circuit.Stimulus(cal_level=setup.vdd, cal_at=CAL_EDGE, pd_level=setup.vdd)
    fixture = circuit.fixture(setup, *filter_codes, stimulus)
    return "\n".join([
        fixture,
        f'.include "{MASTER}"',
        *codes("mf", fcode),
        *codes("mq", qcode),
        "xm tp tn cal_en vtailm vbin vbout mq0 mq1 mq2 mq3 mq4 mq5 mf0 mf1 mf2 mf3 mf4 mf5 osc_div vdd vss master",
        "cdiv osc_div vss 30f",
        f"iprobe tn tp {probe}"])


@dataclasses.dataclass
class Resonance:
    """Differential admittance of the master's tank where its imaginary part crosses zero."""
    freq: float
    conductance: float
    capacitance: float


class MasterSession(ngspice.Sessions):
    """One ngspice session of the master deck, whose results are kept by code pair and cal_en."""

    def __init__(self, setup, log=None):
        self.setup = setup
        self.log = log or (lambda message: None)
        self.session = None
        self.cache = {}

    def cached(self, fcode, qcode, cal_en):
        key = (fcode, qcode, cal_en)
        if key not in self.cache:
            self.cache[key] = self.run(fcode, qcode, cal_en)
        return self.cache[key]


class Admittance(MasterSession):
    """AC admittance of the master tank across tp and tn, by code pair, in one ngspice session."""

    def summary(self):
        return f"master: {len(self.cache)} admittance sweeps in one ngspice session"

    def resonance(self, fcode, qcode, cal_en=True):
        return self.cached(fcode, qcode, cal_en)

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

    def threshold(self, fcode, guess=None):
        """Lowest Q code at which the master's tank has a negative conductance at its resonance, or 64 for none.

        A guess starts a walk from that code, which takes two or three sweeps where the guess is near, in place of
        a bisection over the whole range."""
        if guess is not None:
            return self.walk(fcode, min(max(int(guess), 0), 63))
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

    def walk(self, fcode, code):
        negative = self.resonance(fcode, code).conductance < 0
        step = -1 if negative else 1
        while True:
            following = code + step
            if following < 0:
                return 0
            if following > 63:
                return 64
            if (self.resonance(fcode, following).conductance < 0) != negative:
                return code if negative else following
            code = following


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


def noise_density(setup, fcode, qcode, freq):
    """Noise current density across the master's tank at freq in A/sqrt(Hz), from .noise with the probe between
    the tank nodes as the input, so that ngspice refers the tank's output noise to it."""
    body = deck(fcode, qcode) + "\n" + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(tp,tn) iprobe lin 3 {freq - 1e6:g} {freq + 1e6:g}",
        "setplot noise1", "wrdata noise_in.txt inoise_spectrum", ".endc"])
    ngspice.run(setup, "noise_in", body)
    _, data = ngspice.read_table(setup.folder / "noise_in.txt", 2)
    density = float(np.interp(freq, data[:, 0], data[:, 1]))
    if not density > 0:
        raise measure.MeasureError(f"noise current density {density} at {freq / 1e6:.1f} MHz is not positive")
    return density


def noise_source(density, freq, span, seed):
    """Seeded current noise across the tank with the given one-sided density about freq: two baseband noises in
    quadrature on a carrier at freq. Each is a PWL of samples NOISE_SAMPLE apart, which puts a breakpoint only
    every NOISE_SAMPLE, where white noise at the carrier would need one every 50 ps. Samples of sigma joined by
    straight lines have a two-sided density of sigma^2 T, flat to 10 % within 50 MHz of the carrier, which is
    far wider than the tank's noise band near threshold."""
    generator = np.random.default_rng(seed)
    count = int(math.ceil(span / NOISE_SAMPLE)) + 2
    sigma = density / math.sqrt(NOISE_SAMPLE)
    lines = []
    for name in ("inphase", "quadrature"):
        values = generator.normal(0.0, sigma, count)
        points = [f"{index * NOISE_SAMPLE:.6g} {value:.4e}" for index, value in enumerate(values)]
        lines.append(f"vnoise_{name} noise_{name} 0 pwl(")
        lines += ["+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        lines.append("+ )")
    lines.append(f"bnoise tn tp i = v(noise_inphase) * cos({2 * math.pi * freq:.9g} * time) + "
                 f"v(noise_quadrature) * sin({2 * math.pi * freq:.9g} * time)")
    return "\n".join(lines)


@dataclasses.dataclass
class Quiet:
    edges: int
    rms: float
    peak: float


def below_threshold(setup, fcode, qcode, freq, span, name, log):
    """The master held one code below its threshold with its thermal noise, seeded by the corner's sample:
    osc_div edges and the tank's rms and peak after the first NOISE_SETTLE."""
    density = noise_density(setup, fcode, qcode, freq)
    seed = 1000 + 97 * setup.seed + fcode
    body = deck(fcode, qcode) + "\n" + noise_source(density, freq, span, seed) + "\n" + "\n".join([
        ".save v(tp) v(tn) v(osc_div)", f".tran {NOISE_STEP:g} {span:g} 0 {NOISE_STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(tp)-v(tn) v(osc_div)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 3)
    time, tank, divided = data[:, 0], data[:, 1], data[:, 2]
    after = time >= NOISE_SETTLE
    if np.count_nonzero(after) < 100:
        raise measure.MeasureError(f"the noise run {name} has too few samples")
    found = Quiet(edges=len(crossings(time[after], divided[after], setup.vdd / 2)),
                  rms=float(np.sqrt(np.mean(tank[after] ** 2))), peak=float(np.abs(tank[after]).max()))
    log(f"master: fcode {fcode} qcode {qcode} with {density * 1e12:.2f} pA/rtHz of noise for {span * 1e9:.0f} ns: "
        f"tank {found.rms * 1e3:.3f} mV rms, {found.peak * 1e3:.3f} mV peak, {found.edges} osc_div edges")
    return found


@dataclasses.dataclass
class Startup:
    time: float
    detect_time: float
    amplitude: float
    period_error: float
    idle: float
    dip: float


def startup_kick(capacitance):
    """Current pulse at the cal_en edge that leaves the master's tank ringing at 1 mV."""
    return f"dc 0 pulse(0 {kick_current(1e-3, capacitance):g} {CAL_EDGE:g} 20p 20p {KICK_WIDTH - 20e-12:g} 1)"


def startup_waveforms(setup, top, supply, tail, name):
    """Run a start-up deck to START_AFTER past the first rising osc_div edge. Returns time, the differential tank
    voltage, osc_div, the current of the named supply and the filter's tail gate."""
    probes = f"v(tp)-v(tn) v(osc_div) i({supply}) v({tail})"
    body = top + "\n" + "\n".join([
        f".save v(tp) v(tn) v(osc_div) i({supply}) v({tail})",
        f".tran {START_STEP:g} {START_STOP:g} 0 {START_STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"stop when v(osc_div) > {setup.vdd / 2:g}", "run",
        "let carry_on = time[length(time) - 1] + " + f"{START_AFTER:g}",
        "delete all", "stop when time > $&carry_on", "resume",
        f"wrdata {name}.txt {probes}", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 5)
    return data[:, 0], data[:, 1], data[:, 2], -data[:, 3], data[:, 4]


def startup(setup, fcode, capacitance, freq, log):
    """Start-up at Q code 63 from a 1 mV differential ring started at the cal_en edge: the first rising osc_div
    edge, the time at which the tank's amplitude first reaches the detection level, the amplitude at the first
    edge, and the spacing of the edges that follow against 8 tank periods, with the current drawn before the edge
    and the largest move of the filter's tail-gate net.

    The ring is a short current pulse rather than an initial condition, because an initial condition across
    the coil also leaves a current in it, which rings at several times the amplitude. 1 mV is far below the
    detection level, so the first edge must come from the master's own growth."""
    edge = f"pwl(0 0 {CAL_EDGE:g} 0 {CAL_EDGE + 100e-12:g} {{vdd}})"
    top = deck(fcode, 63, cal_en=f"dc 0 {edge}", probe=startup_kick(capacitance))
    time, tank, divided, current, tail = startup_waveforms(setup, top, "vddm", "vtail", "startup")
    return read_startup(time, tank, divided, current, tail, freq, setup.vdd, log)


def read_startup(time, tank, divided, current, tail, freq, vdd, log):
    edges = crossings(time, divided, vdd / 2)
    edges = edges[edges > CAL_EDGE]
    if len(edges) < START_EDGES:
        raise measure.MeasureError(f"{len(edges)} osc_div edges within {time[-1] * 1e9:.0f} ns of the start, "
                                   f"{START_EDGES} needed")
    reached = time[(time > CAL_EDGE) & (np.abs(tank) >= DETECT)]
    if not len(reached):
        raise measure.MeasureError(f"the tank never reaches the detection level of {DETECT * 1e3:.0f} mV")

    # amplitude over the tank period before the first edge
    before = (time > edges[0] - 1.5 / freq) & (time <= edges[0])
    amplitude = float(np.abs(tank[before]).max())
    spacing = np.diff(edges[1:START_EDGES])
    period_error = float(np.abs(spacing * freq / 8 - 1).max())
    idle_window = time < CAL_EDGE
    idle = float(np.trapezoid(current[idle_window], time[idle_window]) /
                 (time[idle_window][-1] - time[idle_window][0]))
    dip = float(tail[idle_window].mean() - tail[time >= CAL_EDGE].min())
    found = Startup(time=edges[0] - CAL_EDGE, detect_time=reached[0] - CAL_EDGE, amplitude=amplitude,
                    period_error=period_error, idle=idle, dip=dip)
    log(f"master: tank reaches {DETECT * 1e3:.0f} mV {found.detect_time * 1e9:.1f} ns after cal_en, first osc_div "
        f"edge at {found.time * 1e9:.1f} ns with {found.amplitude * 1e3:.1f} mV at the tank, the next edges "
        f"within {found.period_error * 100:.2f} % of 8 periods, idle current {found.idle * 1e6:.3f} uA, "
        f"filter tail gate move {found.dip * 1e3:.1f} mV")
    return found


def run(setup):
    say = trimming.say
    trims = {}
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        for channel in CHANNELS:
            trims[channel], _ = trimming.trimmed(setup, filt, None, target=channel)

    thresholds, resonances = {}, {}
    with Admittance(setup, log=say) as master:
        guess = None
        for channel in CHANNELS:
            fcode = trims[channel].fcode
            thresholds[channel] = master.threshold(fcode, guess)
            guess = thresholds[channel] - 3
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

    started = startup(setup, trims[850e6].fcode, resonances[850e6].capacitance, resonances[850e6].freq, say)
    trimming.figure("startup_ns", started.time * 1e9)
    trimming.figure("startup_detect_ns", started.detect_time * 1e9)
    trimming.figure("startup_amplitude_mv", started.amplitude * 1e3)
    trimming.figure("startup_period_error_pct", started.period_error * 100)
    trimming.figure("idle_ua", started.idle * 1e6)
    trimming.figure("tail_dip_mv", started.dip * 1e3)

    # one code below threshold with its own noise, over the span that CI affords
    below = max(thresholds[850e6] - 1, 0)
    quiet = below_threshold(setup, trims[850e6].fcode, below, resonances[850e6].freq, NOISE_SPAN, "quiet", say)
    trimming.figure("noise_edges", quiet.edges)
    trimming.figure("noise_rms_mv", quiet.rms * 1e3)
    trimming.figure("noise_peak_mv", quiet.peak * 1e3)


def quiet_window(setup):
    """The master one code below its threshold at the frequency code for 850 MHz with its own noise, over the
    tuner's full window. This runs outside CI, because a full window costs about 25 CPU minutes a corner."""
    say = trimming.say
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        trim, _ = trimming.trimmed(setup, filt, None)
    with Admittance(setup, log=say) as master:
        threshold = master.threshold(trim.fcode)
        if threshold > 63:
            raise measure.MeasureError(f"the master does not oscillate at fcode {trim.fcode}")
        below = max(threshold - 1, 0)
        freq = master.resonance(trim.fcode, below).freq
    quiet = below_threshold(setup, trim.fcode, below, freq, FULL_WINDOW, "quiet_window", say)
    trimming.figure("threshold", threshold)
    trimming.figure("window_us", FULL_WINDOW * 1e6)
    trimming.figure("edges", quiet.edges)
    trimming.figure("rms_mv", quiet.rms * 1e3)
    trimming.figure("peak_mv", quiet.peak * 1e3)


def dividing_power(time, divided, current, vdd):
    """Mean supply power over the last POWER_WINDOW of a run, which must hold at least two rising osc_div edges."""
    time = measure.as_array("time", time, 3)
    start = time[-1] - POWER_WINDOW
    edges = crossings(time, divided, vdd / 2)
    if np.count_nonzero(edges > start) < 2:
        raise measure.MeasureError(f"osc_div rises {np.count_nonzero(edges > start)} times in the last "
                                   f"{POWER_WINDOW * 1e9:.0f} ns, so the master is not running")
    window = time >= start
    current = measure.as_array("current", current, 3)
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])) * vdd


def running_power(setup, filter_codes, fcode, qcode, capacitance, name):
    """Supply power of the whole IP with the master beside juleq running at qcode, kicked to about its limit
    cycle after the cal_en edge, averaged over the last POWER_WINDOW with the prescaler dividing."""
    kick_at = CAL_EDGE + POWER_KICK
    kick = f"dc 0 pulse(0 {kick_current(KICK_GUESS, capacitance):g} {kick_at:g} 20p 20p {KICK_WIDTH - 20e-12:g} 1)"
    body = beside_juleq(setup, filter_codes, fcode, qcode, kick) + "\n" + "\n".join([
        ".save v(osc_div) i(vdd)", f".tran {START_STEP:g} {POWER_STOP:g} 0 {START_STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt v(osc_div) i(vdd)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 3)
    power = dividing_power(data[:, 0], data[:, 1], -data[:, 2], setup.vdd)
    say = trimming.say
    say(f"ip: whole IP at master codes {fcode}/{qcode}, filter codes {filter_codes[0]}/{filter_codes[1]}: "
        f"{power * 1e3:.3f} mW")
    return power


def beside_filter(setup):
    """The master's start-up beside juleq on juleq's own bias cell, with cal_en driven through juleq's pin and the
    filter at its trimmed codes for 850 MHz. The master's capacitance and frequency at Q code 63, which size the
    1 mV kick and the edge spacing, come from the master deck's admittance."""
    say = trimming.say
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        trim, _ = trimming.trimmed(setup, filt, None)
    trimming.report_trim(trim)
    with Admittance(setup, log=say) as admittance:
        found = admittance.resonance(trim.fcode, 63)
        threshold = admittance.threshold(trim.fcode, trim.qcode + q_back(850e6))
        fine = min(threshold + FINE_MARGIN, 63)
        at_fine = admittance.resonance(trim.fcode, fine)
    top = beside_juleq(setup, (trim.fcode, trim.qcode), trim.fcode, 63, startup_kick(found.capacitance))
    time, tank, divided, current, tail = startup_waveforms(setup, top, "vdd", "xdut.vtail", "startup_juleq")
    started = read_startup(time, tank, divided, current, tail, found.freq, setup.vdd, say)
    trimming.figure("startup_ns", started.time * 1e9)
    trimming.figure("startup_amplitude_mv", started.amplitude * 1e3)
    trimming.figure("startup_period_error_pct", started.period_error * 100)
    trimming.figure("tail_dip_mv", started.dip * 1e3)

    # whole IP with the master running at Q code 63, as in every coarse trial, from the end of the start-up run,
    # and at the fine search's code
    coarse = dividing_power(time, divided, current, setup.vdd)
    say(f"ip: whole IP at master codes {trim.fcode}/63 after its first osc_div edge: {coarse * 1e3:.3f} mW")
    fine_power = running_power(setup, (trim.fcode, trim.qcode), trim.fcode, fine, at_fine.capacitance, "power_fine")
    trimming.figure("threshold", threshold)
    trimming.figure("power_coarse_mw", coarse * 1e3)
    trimming.figure("power_fine_mw", fine_power * 1e3)
