"""Tuned filter bench"""

import dataclasses
import math
import re

import numpy as np

from . import circuit, loop, master, measure, ngspice, trim, trimming

# Temperatures at which the codes found at the corner's temperature are held, in kelvin from it
DRIFT = (-2.0, 0.0, 2.0)

# Mid-band frequency code, where the Q bits and the capacitance are measured
MIDBAND = 32

# Channel whose frequency code gives the card its limit amplitude and tail time
MIDDLE_CHANNEL = 850e6

# Kick decay over 60 ns, which asks more than the 10 dB over 200 ns of the specification's kick row
KICK_STOP = 100e-9
KICK_WINDOWS = ((20e-9, 40e-9), (80e-9, 100e-9))

# The limit amplitude is taken at 25 ps steps, which move the frequency but not the amplitude
AMPLITUDE_STEP = 25e-12

# Mean offset of the master's frequency one code past threshold from the filter's trimmed centre at the same
# frequency code, over the four corners (master bench). The tuner's target carries it.
MASTER_OFFSET = -1.9e6

say = trimming.say


def target(channel):
    """Count that the tuner must find in its full window for a channel."""
    return loop.target_count(channel + MASTER_OFFSET)


def fit(admittance, alim, ttail):
    """Behavioural master card from the transistor master's admittance at single bits of each code."""
    def x(resonance):
        return 1 / (2 * math.pi * resonance.freq) ** 2

    base = admittance.resonance(0, 0)
    middle = admittance.resonance(MIDBAND, 0)
    card = {"x0": x(base), "g0": base.conductance, "c": middle.capacitance,
            "goff": admittance.resonance(MIDBAND, 0, cal_en=False).conductance,
            "ttail": ttail, "alim": alim, "adet": master.DETECT}
    for bit in range(6):
        found = admittance.resonance(2 ** bit, 0)
        card[f"xf{bit}"] = x(found) - card["x0"]
        card[f"gf{bit}"] = found.conductance - base.conductance
    for bit in range(6):
        found = admittance.resonance(MIDBAND, 2 ** bit)
        card[f"xq{bit}"] = x(found) - x(middle)
        card[f"gq{bit}"] = found.conductance - middle.conductance
    if card["goff"] <= 0:
        raise measure.MeasureError(f"the master's conductance with its tail off is {card['goff'] * 1e3:.3f} mS")
    return card


def card_conductance(card, fcode, qcode):
    bits = [(fcode >> bit) & 1 for bit in range(6)], [(qcode >> bit) & 1 for bit in range(6)]
    return card["g0"] + sum(card[f"gf{bit}"] for bit in range(6) if bits[0][bit]) + \
        sum(card[f"gq{bit}"] for bit in range(6) if bits[1][bit])


def card_threshold(card, fcode):
    """Lowest Q code at which the card's conductance is negative, or 64 for none."""
    return next((code for code in range(64) if card_conductance(card, fcode, code) < 0), 64)


def middle_code(card, channel=MIDDLE_CHANNEL):
    """Frequency code at which the card oscillates one code past threshold nearest the channel, less the
    master's mean offset from the filter."""
    def error(fcode):
        qcode = min(card_threshold(card, fcode) + 1, 63)
        return abs(loop.master_frequency(card, fcode, qcode) - (channel + MASTER_OFFSET))

    return min(range(64), key=lambda fcode: (error(fcode), fcode))


def tail_time(setup, fcode):
    """Time constant of the master's supply current after cal_en rises, from the time it takes to reach 90 % of
    its final value, and that final current. Q code 0 keeps the master from oscillating."""
    edge = f"pwl(0 0 {master.CAL_EDGE:g} 0 {master.CAL_EDGE + 100e-12:g} {{vdd}})"
    stop = 2e-6
    body = master.deck(fcode, 0, cal_en=f"dc 0 {edge}") + "\n" + "\n".join([
        ".save i(vddm)", f".tran 1n {stop:g} 0 1n", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata tail.txt i(vddm)", ".endc"])
    ngspice.run(setup, "tail", body)
    _, data = ngspice.read_table(setup.folder / "tail.txt", 2)
    time, current = data[:, 0], -data[:, 1]
    final = current[time > stop * 0.9].mean()
    start = current[time < master.CAL_EDGE].mean()
    reached = time[(time > master.CAL_EDGE) & (current - start >= 0.9 * (final - start))]
    if not len(reached) or final - start <= 0:
        raise measure.MeasureError("the master's current does not rise after cal_en")
    return (reached[0] - master.CAL_EDGE) / math.log(10), float(final)


def at_temperature(setup, delta):
    """The same corner with its temperature moved by delta, in a folder of its own."""
    header, count = re.subn(r"^\.temp\s+\S+", f".temp {setup.temp + delta:g}", setup.header, flags=re.M)
    if count != 1:
        raise measure.MeasureError(f"the corner's header has {count} .temp lines, not one")
    folder = setup.folder / f"temp_{setup.temp + delta:g}"
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(setup, header=header, temp=setup.temp + delta, folder=folder)


@dataclasses.dataclass
class Passband:
    """The filter at one code pair. decay is None where no kick was run, and stable comes from the tank-1 phase."""
    centre: float
    bandwidth: float
    ripple: float
    decay: float | None = None
    stable: bool = True


def kick(setup, fcode, qcode, name):
    """Ringing of the output after a 1 ns input pulse at 5 ns, as circuit.kick, with the supply current. Returns
    time from the kick, output and current."""
    start = 5e-9
    body = circuit.fixture(setup, fcode, qcode, circuit.Stimulus(kick=0.2, kick_at=start)) + "\n" + "\n".join([
        ".save v(op) v(on) i(vdd)", f".tran {circuit.KICK_STEP:g} {start + KICK_STOP:g} 0 {circuit.KICK_STEP:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt v(op)-v(on) i(vdd)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 3)
    return data[:, 0] - start, data[:, 1], -data[:, 2]


def asleep_power(setup, fcode, qcode, name):
    """Supply power of the filter with pd high, as the tuner's busy holds it through a calibration."""
    stop = 20e-9
    body = circuit.fixture(setup, fcode, qcode, circuit.Stimulus(pd_level=setup.vdd)) + "\n" + "\n".join([
        ".save i(vdd)", f".tran 50p {stop:g}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.txt i(vdd)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 2)
    return mean_over(data[:, 0], -data[:, 1], stop / 2) * setup.vdd


def mean_over(time, values, start):
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"fewer than 10 samples after {start * 1e9:g} ns")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def passband(filt, fcode, qcode):
    """Centre, bandwidth, ripple and stability on AC. Stability is the trim's test: the tank-1 phase at the
    centre of Q code 0 against its phase there. An unstable code can still show a passband, so it is measured
    where it has one, and is given the centre of Q code 0 and no bandwidth where it has none."""
    reference_freq, reference_phase = trim.phase_reference(filt.respond(fcode, 0))
    response = filt.respond(fcode, qcode)
    phase = float(np.degrees(np.angle(measure.value_at(response.freq, response.tank1, reference_freq))))
    stable = measure.stable_phase(phase, reference_phase)
    magnitude = np.abs(response.out)
    try:
        low, high = measure.band_edges(response.freq, magnitude)
        ripple = measure.ripple_db(response.freq, magnitude)
    except measure.MeasureError:
        if stable:
            raise
        return Passband(centre=reference_freq, bandwidth=math.nan, ripple=math.nan, stable=False)
    return Passband(centre=(low + high) / 2, bandwidth=high - low, ripple=ripple, stable=stable)


def amplitude(setup, fcode, qcode, capacitance):
    """Differential peak amplitude that the transistor master reaches one code past threshold, and its mean supply
    current there with the prescaler dividing. The amplitude does not need the 10 ps steps of the frequency runs."""
    time, tank, _, current = master.oscillate(setup, fcode, qcode, master.KICK_GUESS, capacitance, "amplitude",
                                              AMPLITUDE_STEP, master.FINE_STOP)
    found = master.peak_amplitude(time, tank, master.FINE_STOP - 10e-9, master.FINE_STOP)
    if found < 0.01:
        raise measure.MeasureError(f"the master does not oscillate at fcode {fcode} qcode {qcode}")
    return found, mean_over(time, current, master.FINE_WINDOW[0])


@dataclasses.dataclass
class Fit:
    """Behavioural master card with the codes it was fitted at and the transistor master's current there."""
    card: dict
    middle: int
    past: int
    oscillating_current: float
    quiet_current: float


def fit_master(setup, admittance, middle=None):
    """Behavioural master card fitted to the transistor master at the setup's corner and temperature, with the
    limit amplitude and the tail's time constant taken one code past threshold at frequency code middle. The
    middle code defaults to the card's own code for the middle channel."""
    card = fit(admittance, alim=0.0, ttail=0.0)
    if middle is None:
        middle = middle_code(card)
    past = min(admittance.threshold(middle, card_threshold(card, middle)) + 1, 63)
    capacitance = admittance.resonance(middle, past).capacitance
    ttail, quiet = tail_time(setup, middle)
    alim, oscillating = amplitude(setup, middle, past, capacitance)
    card |= {"ttail": ttail, "alim": alim}
    say(f"tuned: master card at fcode {middle} qcode {past}: c {card['c'] * 1e12:.3f} pF, "
        f"g0 {card['g0'] * 1e3:.3f} mS, goff {card['goff'] * 1e3:.3f} mS, ttail {ttail * 1e9:.1f} ns, "
        f"alim {alim * 1e3:.1f} mV, {oscillating * 1e3:.3f} mA oscillating")
    return Fit(card=card, middle=middle, past=past, oscillating_current=oscillating, quiet_current=quiet)


class Supply(master.MasterSession):
    """Operating-point currents of the master deck by code pair, in one ngspice session: the master's own supply
    (vddm, with its prescaler) and the bench supply (vdd, the bias cell and its reference)."""

    def summary(self):
        return f"supply: {len(self.cache)} operating points in one ngspice session"

    def currents(self, fcode, qcode, cal_en=True):
        return self.cached(fcode, qcode, cal_en)

    def run(self, fcode, qcode, cal_en):
        if self.session is None:
            self.session = ngspice.Session(self.setup, "master_op", master.deck(fcode, qcode))
        printed = self.session.command(circuit.code_alters(fcode, qcode, self.setup.vdd) + [
            f"alter vcal dc={self.setup.vdd if cal_en else 0}", "op", "let master_current = -vddm#branch",
            "let bench_current = -vdd#branch", "echo supply_currents $&master_current $&bench_current",
            "destroy all"])
        found = re.search(r"^supply_currents (\S+) (\S+)", printed, re.M)
        if not found:
            raise ngspice.SimulationError(f"no operating point at fcode {fcode} qcode {qcode}")
        return float(found.group(1)), float(found.group(2))

    def idle(self):
        """Currents with cal_en low. The master's tails and its bias leg are off then, so the codes do not matter
        and one operating point serves every code pair."""
        return self.currents(0, 0, cal_en=False)

    def master_power(self, fcode, qcode):
        """Power of the master and its prescaler on vddm, and of the master's bias leg, which is the bias cell's
        current with cal_en high less that with it low."""
        running, bench = self.currents(fcode, qcode)
        return self.setup.vdd * (running + bench - self.idle()[1])

    def quenched_power(self):
        return self.setup.vdd * self.idle()[0]


def calibration_power(fitted, supply, dwell):
    """Mean and peak power of the master side over one calibration.

    Operating points stand for every code pair. Where the card oscillates, the current is moved by what the
    oscillating run one code past threshold drew against its operating point. The peak keeps the larger of the
    two, because every trial starts from noise at the operating point."""
    offset = fitted.oscillating_current * supply.setup.vdd - \
        supply.setup.vdd * supply.currents(fitted.middle, fitted.past)[0]
    power, peak = {}, {}
    for fcode, qcode in dwell.running:
        quiet = supply.master_power(fcode, qcode)
        running = card_conductance(fitted.card, fcode, qcode) < 0
        power[(fcode, qcode)] = quiet + offset if running else quiet
        peak[(fcode, qcode)] = max(quiet, power[(fcode, qcode)])
    return loop.calibration_power(dwell, power, peak, supply.quenched_power())


def label(value):
    return f"{value / 1e6:.0f}"


def drift_label(delta):
    return {-2.0: "m2", 0.0: "0", 2.0: "p2"}[delta]


def calibrate(setup, card, channel):
    """The tuner from reset through start to done at one channel, with the behavioural master card."""
    result = loop.run(setup.folder / f"loop_{channel / 1e6:g}", setup.vdd, setup.temp, master=card,
                      target=target(channel), q_back=master.q_back(channel), log=say)
    if result.error:
        raise measure.MeasureError(f"the tuner ended with error {result.error} at {label(channel)} MHz")
    return result


def tuner_codes(setup):
    """The tuner's results at each channel, with the master card fitted at the setup's corner."""
    with master.Admittance(setup, log=say) as admittance:
        fitted = fit_master(setup, admittance)
    return {channel: calibrate(setup, fitted.card, channel) for channel in master.CHANNELS}


def run(setup):
    # behavioural master fitted to the transistor master, then the loop from reset through start to done
    found, power = {}, {}
    with master.Admittance(setup, log=say) as admittance, Supply(setup, log=say) as supply:
        fitted = fit_master(setup, admittance)
        card = fitted.card
        op_current = supply.currents(fitted.middle, fitted.past)[0]
        leg = supply.currents(fitted.middle, 0)[1] - supply.idle()[1]
        say(f"tuned: master at fcode {fitted.middle}: {fitted.quiet_current * 1e3:.3f} mA at Q code 0 after "
            f"a cal_en edge against {supply.currents(fitted.middle, 0)[0] * 1e3:.3f} mA at its operating point; "
            f"{fitted.oscillating_current * 1e3:.3f} mA oscillating at Q code {fitted.past} against "
            f"{op_current * 1e3:.3f} mA at its operating point; bias leg {leg * 1e6:.2f} uA")
        for channel in master.CHANNELS:
            result = calibrate(setup, card, channel)
            found[channel] = result
            trimming.figure(f"tuner_fcode_{label(channel)}", result.fcode)
            trimming.figure(f"tuner_qcode_{label(channel)}", result.qcode)
            trimming.figure(f"cal_time_{label(channel)}_us", result.time_us)

        # the card against the transistor master at the tuner's frequency codes
        for channel, result in found.items():
            threshold = admittance.threshold(result.fcode, card_threshold(card, result.fcode))
            say(f"tuned: {label(channel)} MHz fcode {result.fcode}: threshold {threshold} on transistors, "
                f"{card_threshold(card, result.fcode)} from the card")
            trimming.figure(f"threshold_{label(channel)}", threshold)
            trimming.figure(f"card_threshold_{label(channel)}", card_threshold(card, result.fcode))

        # master side's power over each calibration
        for channel, result in found.items():
            dwell = result.dwells[-1]
            power[channel] = calibration_power(fitted, supply, dwell)
            busiest = max(dwell.running, key=dwell.running.get)
            say(f"tuned: {label(channel)} MHz calibration of {dwell.span() * 1e6:.2f} us over "
                f"{len(dwell.running)} code pairs, {dwell.quenched * 1e6:.2f} us quenched, longest at fcode "
                f"{busiest[0]} qcode {busiest[1]} ({dwell.running[busiest] * 1e6:.2f} us): mean "
                f"{power[channel][0] * 1e3:.3f} mW, peak {power[channel][1] * 1e3:.3f} mW")
            trimming.figure(f"cal_power_{label(channel)}_mw", power[channel][0] * 1e3)
            trimming.figure(f"cal_power_peak_{label(channel)}_mw", power[channel][1] * 1e3)
    trimming.figure("cal_power_mw", max(mean for mean, _ in power.values()) * 1e3)
    trimming.figure("cal_power_peak_mw", max(peak for _, peak in power.values()) * 1e3)

    # The filter on transistors at the tuner's codes on AC at the corner's temperature and 2 K either side, with
    # one kick at the corner's temperature, whose supply current is the filter's own in reception, and a short
    # run with pd high for its share while the master side runs.
    rows, unstable, whole = [], [], []
    for delta in DRIFT:
        shifted = at_temperature(setup, delta)
        with circuit.Filter(shifted, span=circuit.SPAN, log=say) as filt:
            for channel in master.CHANNELS:
                codes = found[channel]
                name = f"{label(channel)}_{drift_label(delta)}"
                band = passband(filt, codes.fcode, codes.qcode)
                if delta == 0.0:
                    time, out, current = kick(shifted, codes.fcode, codes.qcode, f"kick_{name}")
                    band.decay = measure.envelope_decay_db(time, out, band.centre, *KICK_WINDOWS)
                    filter_power = mean_over(time, current, KICK_STOP / 2) * setup.vdd
                    asleep = asleep_power(shifted, codes.fcode, codes.qcode, f"asleep_{name}")
                    whole.append(asleep + power[channel][0])
                say(f"tuned: {label(channel)} MHz at {shifted.temp:g} C, fcode {codes.fcode} qcode {codes.qcode}: "
                    f"{'stable' if band.stable else 'unstable'}, centre {band.centre / 1e6:.2f} MHz, bandwidth "
                    f"{band.bandwidth / 1e6:.2f} MHz, ripple {band.ripple:.2f} dB"
                    + (f", kick decay {band.decay:.1f} dB" if band.decay is not None else ""))
                if delta == 0.0:
                    say(f"tuned: {label(channel)} MHz filter {filter_power * 1e3:.3f} mW receiving, "
                        f"{asleep * 1e3:.3f} mW with pd high, whole IP with the master side's mean during "
                        f"calibration {whole[-1] * 1e3:.3f} mW")
                    trimming.figure(f"decay_{name}_db", band.decay)
                    trimming.figure(f"ip_cal_power_{label(channel)}_mw", whole[-1] * 1e3)
                trimming.figure(f"stable_{name}", int(band.stable))
                if not band.stable:
                    unstable.append(f"{label(channel)} MHz at {shifted.temp:g} C")
                if math.isfinite(band.bandwidth):
                    trimming.figure(f"centre_{name}_mhz", band.centre / 1e6)
                    trimming.figure(f"bw_{name}_mhz", band.bandwidth / 1e6)
                    trimming.figure(f"ripple_{name}_db", band.ripple)
                    rows.append((channel, band))

    # worst of every channel and temperature
    for name, value in worst(rows).items():
        trimming.figure(name, value)
    trimming.figure("unstable_points", len(unstable))
    trimming.figure("ip_cal_power_mw", max(whole) * 1e3)
    trimming.figure("cal_time_us", max(result.time_us for result in found.values()))

    # The kick no longer sees the points 2 K either side, so an unstable one also fails the bench.
    if unstable:
        raise measure.MeasureError(f"the tuner's codes are unstable at {', '.join(unstable)}")


def worst(rows):
    """Worst centre error, bandwidths, ripple and decay over (channel, Passband) rows, in MHz and dB. The decay
    is taken over the rows that have a kick."""
    if not rows:
        raise measure.MeasureError("no tuned passband was measured")
    decays = [band.decay for _, band in rows if band.decay is not None]
    if not decays:
        raise measure.MeasureError("no tuned passband has a kick")
    return {"centre_error_mhz": max(abs(band.centre - channel) for channel, band in rows) / 1e6,
            "bw_min_mhz": min(band.bandwidth for _, band in rows) / 1e6,
            "bw_max_mhz": max(band.bandwidth for _, band in rows) / 1e6,
            "ripple_db": max(band.ripple for _, band in rows),
            "decay_db": min(decays)}
