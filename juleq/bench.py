"""Filter benches"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import sys

import numpy as np

from . import circuit, master, measure, ngspice, trim, tuned
from . import model as behavioural
from .trimming import TUNING_QCODE, figure, report_trim, say, trimmed

CHANNEL = (825e6, 875e6)
BLOCKER_OFFSET = 100e6
NOISE_BAND = 1e6
DWELL = 200e-9
WINDOW = 40e-9
STEP = 40e-12
POINTS = 6
REFINE_NEAR = 1.02

# Steps a cycle of the centre in the tuned blocker runs, where the margin lies within a dB of 18. At 825 MHz
# twice as many moved it by less than 0.1 dB, and the 40 ps of the other tone runs (29 a cycle) by up to 0.25 dB.
TUNED_BLOCKER_STEPS = 50

# Channels between those of the tuned benches, on either side of the back-off's change at 837.5 MHz
CHANNEL_STEP = 0.5e6
BANDS = {"lower": (825e6, 837e6), "upper": (837.5e6, 875e6)}

# Parallel runs inside the channel sweep, one folder and one ngspice thread each
SWEEP_JOBS = int(os.environ.get("JULEQ_JOBS", "4"))


# Tone transients

def tones(setup, fcode, qcode, parts, name, stop, window=WINDOW, ramp=0.0, probes=(circuit.OUT,), step=STEP):
    """Run one transient with the given sine sources, each (frequency, amplitude), and fit every tone at each probe.

    Returns the amplitudes as an array of probes by tones."""
    stimulus = circuit.Stimulus(tones=tuple(parts), ramp=ramp)
    nodes = sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(probes))))
    body = circuit.fixture(setup, fcode, qcode, stimulus) + "\n" + "\n".join([
        ".save " + " ".join(f"v({node})" for node in nodes), f".tran {step:g} {stop:g} 0 {step:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {' '.join(probes)}", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", len(probes) + 1)
    frequencies = [frequency for frequency, _ in parts]
    return np.array([measure.tones_amplitudes(data[:, 0], data[:, column], frequencies, stop - window, stop)
                     for column in range(1, len(probes) + 1)])


def compression_sweep(setup, fcode, qcode, centre, first_amplitude, name, passes=2, step=STEP):
    """Output against input at the centre, 4 dB steps, until the 1 dB point is bracketed.

    Returns (input, output) at the 1 dB point and the gain drop of each tank at that input."""
    probes = (circuit.OUT, circuit.TANK1, circuit.TANK2)
    inputs, levels = [], []

    def at(amplitude):
        found = tones(setup, fcode, qcode, [(centre, amplitude)], f"{name}_{len(inputs)}", DWELL, probes=probes,
                      step=step)[:, 0]
        say(f"{name}: input {amplitude * 1e3:.2f} mV peak gives output {found[0] * 1e3:.2f} mV, "
            f"tank 1 {found[1] * 1e3:.1f} mV, tank 2 {found[2] * 1e3:.1f} mV peak")
        inputs.append(amplitude)
        levels.append(found)
        return measure.db(found[0] / amplitude)

    small = at(first_amplitude)

    # Jump 10 dB up, then towards the 1 dB point as if the gain fell with the square of the input
    amplitude = first_amplitude * 10 ** (10 / 20)
    for _ in range(passes * POINTS - 2):
        drop = small - at(amplitude)
        if drop >= 1.0:
            break
        amplitude *= min(max(math.sqrt(1.0 / max(drop, 1e-3)), 10 ** (1 / 20)), 10 ** (6 / 20))

    # refine once at the interpolated point, since gain falls faster than linearly in dB, unless a step already
    # lies within 2 % of it
    estimate, _ = measure.compression_point(inputs, [level[0] for level in levels])
    if min(abs(math.log(estimate / amplitude)) for amplitude in inputs) > math.log(REFINE_NEAR):
        at(estimate)
    order = np.argsort(inputs)
    inputs = list(np.array(inputs)[order])
    levels = np.array(levels)[order]
    point = measure.compression_point(inputs, levels[:, 0])

    # gain drop of each tank at the output's 1 dB point
    drops = []
    for column in (1, 2):
        gain = measure.db(levels[:, column] / np.array(inputs)) - measure.db(levels[0, column] / inputs[0])
        drops.append(float(np.interp(math.log(point[0]), np.log(inputs), gain)))
    return point, drops


# Benches

def tune(setup):
    centres = []
    with circuit.Filter(setup, sweep=(650e6, 1050e6, 801), span=circuit.SPAN, log=say) as filt:
        for fcode in range(64):
            response = filt.respond(fcode, TUNING_QCODE)
            centres.append(measure.centre(response.freq, np.abs(response.out)))
            say(f"tune: fcode {fcode} centre {centres[-1] / 1e6:.2f} MHz")
    centres = np.array(centres)
    inside = [abs(centres[code + 1] - centres[code]) for code in range(63)
              if CHANNEL[0] <= centres[code] <= CHANNEL[1] or CHANNEL[0] <= centres[code + 1] <= CHANNEL[1]]
    if not inside:
        raise measure.MeasureError("no frequency code has its centre between 825 and 875 MHz")
    figure("f_low_mhz", centres.min() / 1e6)
    figure("f_high_mhz", centres.max() / 1e6)
    figure("step_mhz", max(inside) / 1e6)
    figure("reversals", int(np.sum(np.diff(centres) > 0)))


def trimmed_on_ac(setup, filt):
    """The trim without its kick, for benches that have no kick row. The trim is deterministic, so these are the
    codes that the passband bench confirms with its own kick."""
    return trimmed(setup, filt, None)


def confirmation(setup, check):
    """The trim's kick check at a corner. A mismatch sample is judged on AC figures alone, so its trim leaves
    the kick out."""
    return check if not setup.seed else None


def passband(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, decay = trimmed(setup, filt, confirmation(setup, "long"))
    report_trim(result)
    figure("bw_mhz", result.bandwidth / 1e6)
    figure("ripple_db", result.ripple)
    if decay is not None:
        figure("decay_db", decay)
    figure("coupling", result.coupling)


def edges(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        for target in CHANNEL:
            result, _ = trimmed(setup, filt, None, target=target)
            label = f"{target / 1e6:.0f}"
            figure(f"centre_{label}_mhz", result.centre / 1e6)
            figure(f"bw_{label}_mhz", result.bandwidth / 1e6)
            figure(f"ripple_{label}_db", result.ripple)


def noise_rms(setup, fcode, qcode, centre):
    """Output noise in 1 MHz about the centre, from .noise with the source's own 100 ohm."""
    low, high = centre - NOISE_BAND / 2, centre + NOISE_BAND / 2
    body = circuit.fixture(setup, fcode, qcode) + "\n" + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(op,on) vsig lin 41 {low - 0.05e6:g} {high + 0.05e6:g}",
        "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"])
    ngspice.run(setup, "noise", body)
    _, data = ngspice.read_table(setup.folder / "noise.txt", 2)
    return measure.integrated_noise(data[:, 0], data[:, 1], low, high)


def dr(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, _ = trimmed_on_ac(setup, filt)
    report_trim(result)
    noise = noise_rms(setup, result.fcode, result.qcode, result.centre)
    say(f"dr: output noise {noise * 1e6:.2f} uV rms in 1 MHz")
    (_, output), drops = compression_sweep(setup, result.fcode, result.qcode, result.centre, 8e-3, "dr")
    figure("noise_uv", noise * 1e6)
    figure("out_1db_mv", output * 1e3)
    figure("tank1_drop_db", drops[0])
    figure("tank2_drop_db", drops[1])
    figure("dr_db", measure.db(output / math.sqrt(2) / noise))


def blocker_margin(setup, fcode, qcode, centre, name="blocker", step=STEP):
    """In-band input 1 dB point at the centre, and the blocker level 100 MHz above it that desenses a tone 20 dB
    below that point by 1 dB, both as the source's differential peak EMF."""
    (input_1db, _), _ = compression_sweep(setup, fcode, qcode, centre, 8e-3, f"{name}_inband", step=step)
    wanted = input_1db / 10
    points = {}

    def wanted_out(level):
        out = tones(setup, fcode, qcode, [(centre, wanted), (centre + BLOCKER_OFFSET, level)],
                    f"{name}_{len(points)}", DWELL, step=step)[0, 0]
        say(f"{name}: {level * 1e3:.1f} mV peak blocker leaves the wanted tone at {out * 1e3:.3f} mV peak")
        points[level] = out
        return out

    # reference with a blocker at the in-band 1 dB point, then the specification's 18 dB margin
    reference = wanted_out(input_1db)
    level = input_1db * 10 ** (18 / 20)
    wanted_out(level)

    # Step to where the desense reaches 1 dB if it grows with the blocker's square, aiming 0.5 dB past it so
    # that one step usually brackets it.
    while measure.db(points[level] / reference) > -1.0 and len(points) < POINTS + 1:
        drop = max(-measure.db(points[level] / reference), 0.05)
        level *= min(max(math.sqrt(1.0 / drop) * 10 ** (0.5 / 20), 10 ** (1 / 20)), 10 ** (12 / 20))
        wanted_out(level)

    # a desense past 1 dB at the first step gets a point 3 dB below it, to keep the bracket narrow
    if len(points) == 2 and measure.db(points[level] / reference) <= -1.0:
        wanted_out(level * 10 ** (-3 / 20))
    levels = sorted(points)
    desense = measure.desense_point(levels, [points[level] for level in levels])
    return input_1db, desense


def blocker(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, _ = trimmed_on_ac(setup, filt)
    report_trim(result)
    input_1db, desense = blocker_margin(setup, result.fcode, result.qcode, result.centre)
    figure("inband_1db_mv", input_1db * 1e3)
    figure("blocker_1db_mv", desense * 1e3)
    figure("margin_db", measure.db(desense / input_1db))


def tuned_blocker(setup):
    """Blocker margin at the codes that the tuner writes for each channel, at about 50 steps a cycle of the
    centre."""
    found = tuned.tuner_codes(setup)
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        centres = {channel: tuned.passband(filt, codes.fcode, codes.qcode).centre for channel, codes in found.items()}
    for channel, codes in found.items():
        name = tuned.label(channel)
        step = 1 / (TUNED_BLOCKER_STEPS * centres[channel])
        input_1db, desense = blocker_margin(setup, codes.fcode, codes.qcode, centres[channel], f"blocker_{name}",
                                            step)
        say(f"tuned_blocker: {name} MHz fcode {codes.fcode} qcode {codes.qcode}, centre "
            f"{centres[channel] / 1e6:.2f} MHz, {step * 1e12:.1f} ps steps: in-band 1 dB point "
            f"{input_1db * 1e3:.2f} mV, blocker {desense * 1e3:.1f} mV")
        figure(f"fcode_{name}", codes.fcode)
        figure(f"qcode_{name}", codes.qcode)
        figure(f"inband_1db_{name}_mv", input_1db * 1e3)
        figure(f"blocker_1db_{name}_mv", desense * 1e3)
        figure(f"margin_{name}_db", measure.db(desense / input_1db))


def lowest(values):
    """The key with the smallest value, and that value. A value that is not a finite number is an error."""
    if not values:
        raise measure.MeasureError("no values to take the lowest of")
    broken = [key for key, value in values.items() if not math.isfinite(value)]
    if broken:
        raise measure.MeasureError(f"no finite value at {', '.join(str(key) for key in broken)}")
    key = min(values, key=values.get)
    return key, values[key]


def channel_codes(setup, card, channel):
    result = tuned.calibrate(setup, card, channel)
    return result.fcode, result.qcode


def pair_margin(setup, fcode, qcode, centre):
    """Blocker margin at one code pair, in a folder of its own."""
    folder = setup.folder / f"pair_{fcode}_{qcode}"
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (TUNED_BLOCKER_STEPS * centre)
    input_1db, desense = blocker_margin(dataclasses.replace(setup, folder=folder), fcode, qcode, centre,
                                        f"blocker_{fcode}_{qcode}", step)
    say(f"channel_blocker: fcode {fcode} qcode {qcode}, centre {centre / 1e6:.2f} MHz: in-band 1 dB point "
        f"{input_1db * 1e3:.2f} mV, blocker {desense * 1e3:.1f} mV")
    return measure.db(desense / input_1db)


def channel_blocker(setup, band):
    """Blocker margin at the codes that the tuner writes for every channel of a band, 0.5 MHz apart, and at the
    codes that the master's small-signal threshold gives less the back-off, on the behavioural card and on
    transistors. The tuner reads a threshold where the master grows to its detection level within the settle
    time, so near a code's edge it can read one code above the small-signal threshold. The margin depends on
    the codes alone, so each code pair is searched once."""
    low, high = BANDS[band]
    channels = [low + step * CHANNEL_STEP for step in range(round((high - low) / CHANNEL_STEP) + 1)]
    with master.Admittance(setup, log=say) as admittance:
        card = tuned.fit_master(setup, admittance).card

        # run the tuner at each channel
        with concurrent.futures.ProcessPoolExecutor(SWEEP_JOBS) as pool:
            codes = dict(zip(channels, pool.map(channel_codes, *zip(*[(setup, card, channel)
                                                                      for channel in channels]))))

        # small-signal thresholds at the tuner's frequency codes
        fcodes = sorted({fcode for fcode, _ in codes.values()})
        thresholds = {fcode: (tuned.card_threshold(card, fcode),
                              admittance.threshold(fcode, tuned.card_threshold(card, fcode))) for fcode in fcodes}
    static = {}
    for channel, (fcode, _) in codes.items():
        static[channel] = sorted({max(threshold - master.q_back(channel), 0) for threshold in thresholds[fcode]})
        say(f"channel_blocker: {channel / 1e6:g} MHz fcode {fcode}: threshold {thresholds[fcode][0]} on the card, "
            f"{thresholds[fcode][1]} on transistors, written Q code {codes[channel][1]}")
    pairs = sorted(set(codes.values()) | {(codes[channel][0], qcode) for channel in channels
                                          for qcode in static[channel]})
    say(f"channel_blocker: {len(channels)} channels from {low / 1e6:g} to {high / 1e6:g} MHz give "
        f"{len(set(codes.values()))} written code pairs, {len(pairs)} with those from the thresholds")

    # centre of each pair on AC, then its blocker search
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        centres = [tuned.passband(filt, fcode, qcode).centre for fcode, qcode in pairs]
    with concurrent.futures.ProcessPoolExecutor(SWEEP_JOBS) as pool:
        margins = dict(zip(pairs, pool.map(pair_margin, *zip(*[(setup, fcode, qcode, centre)
                                                               for (fcode, qcode), centre in zip(pairs, centres)]))))

    # every channel, then the worst
    from_thresholds = {channel: min(margins[(codes[channel][0], qcode)] for qcode in static[channel])
                       for channel in channels}
    for channel in channels:
        fcode, qcode = codes[channel]
        name = f"{channel / 1e5:.0f}"
        say(f"channel_blocker: {channel / 1e6:g} MHz fcode {fcode} qcode {qcode} margin "
            f"{margins[codes[channel]]:.2f} dB, {from_thresholds[channel]:.2f} dB at Q code "
            f"{' or '.join(str(code) for code in static[channel])} from the thresholds")
        figure(f"fcode_{name}", fcode)
        figure(f"qcode_{name}", qcode)
        figure(f"margin_{name}_db", margins[codes[channel]])
        figure(f"margin_threshold_{name}_db", from_thresholds[channel])
    worst, margin = lowest({channel: margins[codes[channel]] for channel in channels})
    figure("margin_min_db", margin)
    figure("worst_channel_mhz", worst / 1e6)
    worst, margin = lowest(from_thresholds)
    figure("margin_threshold_min_db", margin)
    figure("worst_threshold_channel_mhz", worst / 1e6)


def psr(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, _ = trimmed(setup, filt, confirmation(setup, "short"))
        signal = filt.respond(result.fcode, result.qcode)
    report_trim(result)
    gain = abs(measure.value_at(signal.freq, signal.out, result.centre))

    # supply as the only AC source
    body = circuit.fixture(setup, result.fcode, result.qcode, circuit.Stimulus(signal_ac=0, supply_ac=1)) + "\n" + \
        "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                   f"ac lin 1 {result.centre:g} {result.centre:g}",
                   "let outr=real(v(op)-v(on))", "let outi=imag(v(op)-v(on))", "wrdata psr.txt outr outi", ".endc"])
    ngspice.run(setup, "psr", body)
    _, data = ngspice.read_table(setup.folder / "psr.txt", 3)
    supply = abs(complex(data[0, 1], data[0, 2]))
    figure("signal_gain_db", measure.db(gain))
    figure("supply_gain_db", measure.db(supply))
    figure("psrr_db", measure.db(gain / supply))


def power(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, _ = trimmed_on_ac(setup, filt)
    report_trim(result)
    stop = 100e-9
    body = circuit.fixture(setup, result.fcode, result.qcode) + "\n" + "\n".join([
        ".save i(vdd)", f".tran 50p {stop:g}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata power.txt i(vdd)", ".endc"])
    ngspice.run(setup, "power", body)
    _, data = ngspice.read_table(setup.folder / "power.txt", 2)
    time, current = data[:, 0], -data[:, 1]
    window = time >= stop / 2
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if not average > 0:
        raise measure.MeasureError(f"supply current {average} A is not positive")
    figure("idd_ma", average * 1e3)
    figure("p_mw", average * setup.vdd * 1e3)


def function(setup):
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        result, _ = trimmed_on_ac(setup, filt)
    report_trim(result)
    centre = result.centre
    # The supply ramp starts the tanks ringing near their limit, which takes some 300 ns to die away.
    stop = 700e-9
    # The tones' ratio does not need the compression benches' 40 ps steps, and this is the longest transient.
    amplitudes = tones(setup, result.fcode, result.qcode, [(centre, 5e-3), (centre + BLOCKER_OFFSET, 5e-3)],
                       "function", stop, window=100e-9, ramp=100e-9, step=circuit.KICK_STEP)[0]
    say(f"function: centre tone {amplitudes[0] * 1e3:.3f} mV, tone 100 MHz above {amplitudes[1] * 1e3:.4f} mV")
    figure("selectivity_db", measure.db(amplitudes[0] / amplitudes[1]))


def model(setup):
    behavioural.run(setup)


BENCHES = {"master": master.run, "quiet": master.quiet_window, "ip": master.beside_filter, "tuned": tuned.run, "model": model, "tune": tune,
           "passband": passband, "edges": edges, "dr": dr, "blocker": blocker, "tuned_blocker": tuned_blocker,
           "channel_blocker_lower": lambda setup: channel_blocker(setup, "lower"),
           "channel_blocker_upper": lambda setup: channel_blocker(setup, "upper"), "psr": psr, "power": power,
           "function": function}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one filter bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run outside the sign-off command at this corner")
    parser.add_argument("--folder", default="build/run", help="run folder outside the sign-off command")
    parser.add_argument("--schematic", action="store_true", help="simulate the tank core's schematic, not its extraction")
    args = parser.parse_args(argv)
    if args.corner:
        setup = ngspice.from_corner(args.corner, f"{args.folder}/{args.bench}_{args.corner}", schematic=args.schematic)
    else:
        setup = ngspice.from_signoff()
    say(f"{args.bench}: corner {setup.corner}, {setup.vdd} V, {setup.temp} C, seed {setup.seed}")
    try:
        BENCHES[args.bench](setup)
    except (measure.MeasureError, ngspice.SimulationError) as error:
        say(f"{args.bench}: failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
