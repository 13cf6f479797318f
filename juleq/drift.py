"""Drift record: codes held from a 27 C trim against codes that track follows"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os

import numpy as np

from . import circuit, loop, master, measure, ngspice, trim, trimming, tuned

CALIBRATION_TEMP = 27.0
CHANNEL = 850e6
TEMPERATURES = (-20, -15, -10, -5, 0, 5, 10, 15, 20, 27, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85)

# The held codes leave the rows within some 10 K of the trim, so they are also taken at every kelvin there
HELD_ONLY = tuple(temp for temp in range(17, 48) if temp not in TEMPERATURES)

# The full calibration ends within 100 us of its start, so track follows after it with the second card
START = 0.5e-6
HANDOVER = 105e-6
TRACK = 110e-6

# Rows that a calibration must keep, as the tuned bench judges them
BANDWIDTH = (16e6, 20e6)
RIPPLE_DB = 2.0
DECAY_DB = 10.0

COLUMNS = ("temp_c", "codes", "fcode", "qcode", "stable", "centre_mhz", "bw_mhz", "ripple_db", "decay_db", "holds")

say = trimming.say


@dataclasses.dataclass
class Point:
    temp: float
    codes: str
    fcode: int
    qcode: int
    stable: bool
    centre: float
    bandwidth: float
    ripple: float
    decay: float

    def holds(self):
        return (self.stable and BANDWIDTH[0] <= self.bandwidth <= BANDWIDTH[1] and self.ripple <= RIPPLE_DB
                and self.decay >= DECAY_DB)

    def row(self):
        return {"temp_c": f"{self.temp:g}", "codes": self.codes, "fcode": self.fcode, "qcode": self.qcode,
                "stable": int(self.stable), "centre_mhz": f"{self.centre / 1e6:.3f}",
                "bw_mhz": f"{self.bandwidth / 1e6:.3f}", "ripple_db": f"{self.ripple:.3f}",
                "decay_db": f"{self.decay:.2f}", "holds": int(self.holds())}


def evaluate(setup, filt, fcode, qcode, codes):
    """The filter at one code pair: stability from the tank-1 phase against Q code 0, the passband where it
    has one, and the fall of the ringing after a kick."""
    reference_freq, reference_phase = trim.phase_reference(filt.respond(fcode, 0))
    response = filt.respond(fcode, qcode)
    phase = float(np.degrees(np.angle(measure.value_at(response.freq, response.tank1, reference_freq))))
    stable = measure.stable_phase(phase, reference_phase)

    # An oscillating filter can still show a passband on AC, so it is measured either way
    magnitude = np.abs(response.out)
    try:
        low, high = measure.band_edges(response.freq, magnitude)
        centre, bandwidth = (low + high) / 2, high - low
        ripple = measure.ripple_db(response.freq, magnitude)
    except measure.MeasureError as error:
        say(f"drift: {codes} codes at {setup.temp:g} C have no passband ({error})")
        centre, bandwidth, ripple = reference_freq, math.nan, math.nan

    time, out = circuit.kick(setup, fcode, qcode, f"kick_{codes}", tuned.KICK_STOP)
    decay = measure.envelope_decay_db(time, out, centre, *tuned.KICK_WINDOWS)
    point = Point(temp=setup.temp, codes=codes, fcode=fcode, qcode=qcode, stable=stable, centre=centre,
                  bandwidth=bandwidth, ripple=ripple, decay=decay)
    say(f"drift: {setup.temp:g} C {codes} fcode {fcode} qcode {qcode}: {'stable' if stable else 'unstable'}, "
        f"centre {centre / 1e6:.2f} MHz, bandwidth {bandwidth / 1e6:.2f} MHz, ripple {ripple:.2f} dB, "
        f"kick decay {decay:.1f} dB")
    return point


def previous(temp):
    """The temperature one step nearer the calibration temperature, from which track starts."""
    ladder = sorted(TEMPERATURES)
    index = ladder.index(temp)
    if temp > CALIBRATION_TEMP:
        return ladder[index - 1]
    if temp < CALIBRATION_TEMP:
        return ladder[index + 1]
    return temp


def fit_card(base, temp, fcode):
    setup = tuned.at_temperature(base, temp - base.temp)
    with master.Admittance(setup, log=say) as admittance:
        return temp, tuned.fit_master(setup, admittance, fcode).card


def track_at(base, temp, cards, held):
    """A full calibration with the master fitted one step nearer 27 C, then track with the master fitted at
    temp, and the filter at temp at the codes held from the trim and at the codes that track wrote."""
    setup = tuned.at_temperature(base, temp - base.temp)
    result = loop.run(setup.folder / "loop", setup.vdd, setup.temp, master=cards[previous(temp)],
                      target=tuned.target(CHANNEL), q_back=master.q_back(CHANNEL),
                      actions=(("start", START), ("track", TRACK)), later=(HANDOVER, cards[temp]), log=say)
    if result.error:
        raise measure.MeasureError(f"track at {temp:g} C ended with error {result.error}")
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        points = [evaluate(setup, filt, held[0], held[1], "held"),
                  evaluate(setup, filt, result.fcode, result.qcode, "tracked")]
    return points, result.searches_us[-1]


def hold_at(base, temp, held):
    """The filter at temp at the codes held from the trim."""
    setup = tuned.at_temperature(base, temp - base.temp)
    with circuit.Filter(setup, span=circuit.SPAN, log=say) as filt:
        return evaluate(setup, filt, held[0], held[1], "held")


def hold_range(points):
    """Lowest and highest temperature of the unbroken run of held points that keep every row, around 27 C."""
    held = {point.temp: point.holds() for point in points if point.codes == "held"}
    ladder = sorted(held)
    if CALIBRATION_TEMP not in held or not held[CALIBRATION_TEMP]:
        raise measure.MeasureError("the trimmed codes do not hold at the calibration temperature")
    index = ladder.index(CALIBRATION_TEMP)
    low = index
    while low > 0 and held[ladder[low - 1]]:
        low -= 1
    high = index
    while high < len(ladder) - 1 and held[ladder[high + 1]]:
        high += 1
    return ladder[low], ladder[high]


def write_csv(path, points):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=COLUMNS)
        writer.writeheader()
        for point in sorted(points, key=lambda point: (point.codes, point.temp)):
            writer.writerow(point.row())


def plot(path, points, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for codes, style in (("held", "o-"), ("tracked", "s-")):
        chosen = sorted((point for point in points if point.codes == codes), key=lambda point: point.temp)
        temps = [point.temp for point in chosen]
        upper.plot(temps, [point.bandwidth / 1e6 for point in chosen], style, label=f"codes {codes}", markersize=4)
        lower.plot(temps, [point.decay for point in chosen], style, label=f"codes {codes}", markersize=4)
        unstable = [point for point in chosen if not point.stable]
        upper.plot([point.temp for point in unstable], [point.bandwidth / 1e6 for point in unstable], "rx",
                   markersize=8)
        lower.plot([point.temp for point in unstable], [point.decay for point in unstable], "rx", markersize=8)
    for limit in BANDWIDTH:
        upper.axhline(limit / 1e6, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(DECAY_DB, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("3 dB bandwidth (MHz)")
    upper.set_ylim(10, 40)
    lower.set_ylabel("kick decay (dB)")
    lower.set_xlabel("temperature (C)")
    upper.set_title(f"850 MHz, trimmed at 27 C, {corner}, extracted core (x: unstable)", fontsize=10)
    upper.legend(loc="upper right")
    lower.legend(loc="lower right")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the codes of a 27 C trim over temperature, and track.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/drift")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--plot", default="doc/drift.png")
    args = parser.parse_args(argv)

    # trim at 27 C
    base = ngspice.from_corner(args.corner, f"{args.folder}/{args.corner}")
    calibration = tuned.at_temperature(base, CALIBRATION_TEMP - base.temp)
    with circuit.Filter(calibration, span=circuit.SPAN, log=say) as filt:
        trimmed, _ = trimming.trimmed(calibration, filt, target=CHANNEL)
    held = (trimmed.fcode, trimmed.qcode)
    say(f"drift: {args.corner} trimmed at 27 C to fcode {held[0]} qcode {held[1]}")

    # master card at every temperature, then track and the filter at each
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        cards = dict(pool.map(lambda temp: fit_card(base, temp, held[0]), TEMPERATURES))
        runs = list(pool.map(lambda temp: track_at(base, temp, cards, held), TEMPERATURES))
        points = [point for found, _ in runs for point in found]
        points += list(pool.map(lambda temp: hold_at(base, temp, held), HELD_ONLY))

    # write the record
    path = ngspice.ROOT / "build" / f"drift_{args.corner}.csv"
    write_csv(path, points)
    low, high = hold_range(points)
    tracked = [point for point in points if point.codes == "tracked"]
    print(f"held_low_c = {low:g}\nheld_high_c = {high:g}")
    print(f"tracked_holds = {sum(point.holds() for point in tracked)} of {len(tracked)}")
    print(f"track_time_max_us = {max(time for _, time in runs):.2f}")
    for point in tracked:
        if not point.holds():
            print(f"drift: tracked codes miss at {point.temp:g} C")
    say(f"drift: wrote {path}")
    if args.plot:
        plot(args.plot, points, args.corner)
        say(f"drift: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
