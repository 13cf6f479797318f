"""Tuned filter bench"""

import dataclasses
import math
import re

import numpy as np

from . import circuit, loop, master, measure, ngspice, trimming

# Temperatures at which the codes found at the corner's temperature are held, in kelvin from it
DRIFT = (-2.0, 0.0, 2.0)

# The prescaler's specified sensitivity, which its deck holds at every corner. Taking it as the detection level
# makes the behavioural master reach it later than the cell does.
DETECT = 0.08

# Mid-band frequency code, where the Q bits and the capacitance are measured
MIDBAND = 32

# Kick decay over 60 ns, which asks more than the 10 dB over 200 ns of the specification's kick row
KICK_STOP = 100e-9
KICK_WINDOWS = ((20e-9, 40e-9), (80e-9, 100e-9))

# The limit amplitude is taken at 25 ps steps, which move the frequency but not the amplitude
AMPLITUDE_STEP = 25e-12

# Mean offset of the master's frequency one code past threshold from the filter's trimmed centre at the same
# frequency code, over the four corners (master bench). The tuner's target carries it.
MASTER_OFFSET = -1.5e6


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
            "ttail": ttail, "alim": alim, "adet": DETECT}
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


def tail_time(setup, fcode):
    """Time constant of the master's supply current after cal_en rises, from the time it takes to reach 90 % of
    its final value. Q code 0 keeps the master from oscillating."""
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
    return (reached[0] - master.CAL_EDGE) / math.log(10)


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
    centre: float
    bandwidth: float
    ripple: float
    decay: float


def passband(setup, filt, fcode, qcode, name):
    response = filt.respond(fcode, qcode)
    magnitude = np.abs(response.out)
    low, high = measure.band_edges(response.freq, magnitude)
    centre = (low + high) / 2
    time, out = circuit.kick(setup, fcode, qcode, name, KICK_STOP)
    decay = measure.envelope_decay_db(time, out, centre, *KICK_WINDOWS)
    return Passband(centre=centre, bandwidth=high - low, ripple=measure.ripple_db(response.freq, magnitude),
                    decay=decay)


def amplitude(setup, fcode, qcode, capacitance):
    """Differential peak amplitude that the transistor master reaches one code past threshold. The amplitude does
    not need the 10 ps steps of the frequency runs."""
    time, tank, _, _ = master.oscillate(setup, fcode, qcode, master.KICK_GUESS, capacitance, "amplitude",
                                        AMPLITUDE_STEP, master.FINE_STOP)
    found = master.peak_amplitude(time, tank, master.FINE_STOP - 10e-9, master.FINE_STOP)
    if found < 0.01:
        raise measure.MeasureError(f"the master does not oscillate at fcode {fcode} qcode {qcode}")
    return found


def fit_master(setup, middle, fcodes=()):
    """Behavioural master card fitted to the transistor master at the setup's corner and temperature, with the
    limit amplitude and the tail's time constant taken one code past threshold at frequency code middle. Returns
    the card and the transistor master's threshold at each of fcodes."""
    with master.Admittance(setup, log=trimming.say) as admittance:
        thresholds = [admittance.threshold(fcode) for fcode in fcodes]
        past = min(admittance.threshold(middle) + 1, 63)
        capacitance = admittance.resonance(middle, past).capacitance
        ttail = tail_time(setup, middle)
        alim = amplitude(setup, middle, past, capacitance)
        card = fit(admittance, alim, ttail)
    trimming.say(f"tuned: master card c {card['c'] * 1e12:.3f} pF, g0 {card['g0'] * 1e3:.3f} mS, "
                 f"goff {card['goff'] * 1e3:.3f} mS, ttail {ttail * 1e9:.1f} ns, alim {alim * 1e3:.1f} mV")
    return card, thresholds


def label(value):
    return f"{value / 1e6:.0f}"


def drift_label(delta):
    return {-2.0: "m2", 0.0: "0", 2.0: "p2"}[delta]


def run(setup):
    say = trimming.say

    # bench trim at each channel, for comparison
    trims = {}
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        for channel in master.CHANNELS:
            trims[channel], _ = trimming.trimmed(setup, filt, None, target=channel)

    # behavioural master fitted to the transistor master at this corner
    card, thresholds = fit_master(setup, trims[850e6].fcode, [trims[channel].fcode for channel in master.CHANNELS])
    thresholds = dict(zip(master.CHANNELS, thresholds))
    for channel in master.CHANNELS:
        fcode = trims[channel].fcode
        say(f"tuned: {label(channel)} MHz fcode {fcode}: threshold {thresholds[channel]} on transistors, "
            f"{card_threshold(card, fcode)} from the card")
        trimming.figure(f"threshold_{label(channel)}", thresholds[channel])
        trimming.figure(f"card_threshold_{label(channel)}", card_threshold(card, fcode))

    # closed loop from reset through start to done at each channel
    found = {}
    for channel in master.CHANNELS:
        result = loop.run(setup.folder / f"loop_{label(channel)}", corner=setup.corner, master=card,
                          target=target(channel), q_back=master.q_back(channel), log=say)
        if result.error:
            raise measure.MeasureError(f"the tuner ended with error {result.error} at {label(channel)} MHz")
        found[channel] = result
        trimming.figure(f"tuner_fcode_{label(channel)}", result.fcode)
        trimming.figure(f"tuner_qcode_{label(channel)}", result.qcode)
        trimming.figure(f"trim_fcode_{label(channel)}", trims[channel].fcode)
        trimming.figure(f"trim_qcode_{label(channel)}", trims[channel].qcode)
        trimming.figure(f"cal_time_{label(channel)}_us", result.time_us)

    # the filter on transistors at the tuner's codes, at the corner's temperature and 2 K either side
    rows = []
    for delta in DRIFT:
        shifted = at_temperature(setup, delta)
        with circuit.Filter(shifted, span=circuit.SPAN, log=say) as filt:
            for channel in master.CHANNELS:
                codes = found[channel]
                name = f"{label(channel)}_{drift_label(delta)}"
                band = passband(shifted, filt, codes.fcode, codes.qcode, f"kick_{name}")
                say(f"tuned: {label(channel)} MHz at {shifted.temp:g} C, fcode {codes.fcode} qcode {codes.qcode}: "
                    f"centre {band.centre / 1e6:.2f} MHz, bandwidth {band.bandwidth / 1e6:.2f} MHz, "
                    f"ripple {band.ripple:.2f} dB, kick decay {band.decay:.1f} dB")
                trimming.figure(f"centre_{name}_mhz", band.centre / 1e6)
                trimming.figure(f"bw_{name}_mhz", band.bandwidth / 1e6)
                trimming.figure(f"ripple_{name}_db", band.ripple)
                trimming.figure(f"decay_{name}_db", band.decay)
                rows.append((channel, band))

    # worst of every channel and temperature
    for name, value in worst(rows).items():
        trimming.figure(name, value)
    trimming.figure("cal_time_us", max(result.time_us for result in found.values()))


def worst(rows):
    """Worst centre error, bandwidths, ripple and decay over (channel, Passband) rows, in MHz and dB."""
    if not rows:
        raise measure.MeasureError("no tuned passband was measured")
    return {"centre_error_mhz": max(abs(band.centre - channel) for channel, band in rows) / 1e6,
            "bw_min_mhz": min(band.bandwidth for _, band in rows) / 1e6,
            "bw_max_mhz": max(band.bandwidth for _, band in rows) / 1e6,
            "ripple_db": max(band.ripple for _, band in rows),
            "decay_db": min(band.decay for _, band in rows)}

