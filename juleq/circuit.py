"""Filter testbench"""

import dataclasses
import math

import numpy as np

from . import measure, ngspice, trim

FIXTURE = ngspice.ROOT / "benches" / "fixture.sp"
OUT = "v(op)-v(on)"
TANK1 = "v(xdut.t1p)-v(xdut.t1n)"
TANK2 = "v(xdut.t2p)-v(xdut.t2n)"
SWEEP = (700e6, 1000e6, 601)

# narrowed AC sweeps
SPAN = 150e6
GUARD_DB = 10.0

# The kick steps at 50 ps, which halves its CPU against 25 ps. Trapezoidal steps slow the decay of an 850 MHz
# ring by about (pi f h)^2, and the 300 ns decay moved by 0.3 to 0.7 dB at the four corners.
KICK_STEP = 50e-12


def bits(code):
    if not 0 <= int(code) <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


@dataclasses.dataclass
class Stimulus:
    """Source levels of one deck, given to the fixture as its parameters."""
    signal_ac: float = 1.0
    tones: tuple = ()
    kick: float = 0.0
    kick_at: float = 5e-9
    supply_ac: float = 0.0
    ramp: float = 0.0
    cal_level: float = 0.0
    cal_at: float = 5e-9
    pd_level: float = 0.0


def fixture(setup, fcode, qcode, stimulus=Stimulus()):
    """The bench deck around juleq (benches/fixture.sp) without its title and end, set to the codes and stimulus.

    Its parameter line is overridden by one placed after it, because ngspice keeps the last value of a parameter."""
    bits(fcode), bits(qcode)
    if len(stimulus.tones) > 2:
        raise ValueError(f"the fixture has two tone sources, {len(stimulus.tones)} tones were asked for")
    lines = FIXTURE.read_text().strip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError(f"{FIXTURE} does not end with .end")
    values = {"fcode": int(fcode), "qcode": int(qcode), "signal_ac": stimulus.signal_ac, "kick": stimulus.kick,
              "kick_at": stimulus.kick_at, "supply_ac": stimulus.supply_ac, "ramp": stimulus.ramp,
              "cal_level": stimulus.cal_level, "cal_at": stimulus.cal_at, "pd_level": stimulus.pd_level}
    for index, (frequency, amplitude) in enumerate(stimulus.tones, start=1):
        values[f"tone{index}"] = amplitude
        values[f"freq{index}"] = frequency
    settings = ".param " + " ".join(f"{name}={value:g}" for name, value in values.items())
    return "\n".join(lines[1:-1] + ["* codes and stimulus of this run", settings])


def code_alters(fcode, qcode, vdd):
    """Control lines that set the code drivers for the next analysis."""
    lines = []
    for prefix, code in (("fcode", fcode), ("qcode", qcode)):
        for bit, level in enumerate(bits(code)):
            lines.append(f"alter v{prefix}{bit} dc={vdd * level}")
    return lines


class Filter(ngspice.Sessions):
    """AC responses of the whole filter at one corner, cached by code pair.

    Every sweep runs in one ngspice session. With a span, once a centre is
    known near a frequency code, the sweep keeps only the points of the full
    grid within that span around it, and a sweep whose ends are not GUARD_DB
    below its peak is run again over the full grid. The kept points are the
    full grid's own, so every figure is the one that the full sweep gives.
    """

    def __init__(self, setup, sweep=SWEEP, span=None, log=None):
        self.setup = setup
        self.sweep = sweep
        self.span = span
        self.log = log or (lambda message: None)
        self.cache = {}
        self.centres = {}
        self.session = None
        self.sweeps = 0
        self.repeats = 0

    def summary(self):
        return f"ac: {self.sweeps} sweeps in one ngspice session, {self.repeats} of them repeated in full"

    def respond(self, fcode, qcode):
        pair = (fcode, qcode)
        if pair not in self.cache:
            window = self.window(fcode)
            response = self.run(fcode, qcode, window)
            if window != self.full() and not contained(response):
                self.log(f"ac: fcode {fcode} qcode {qcode} is not {GUARD_DB:g} dB down at the ends of "
                         f"{response.freq[0] / 1e6:.1f} to {response.freq[-1] / 1e6:.1f} MHz, sweeping in full")
                self.repeats += 1
                response = self.run(fcode, qcode, self.full())
            self.cache[pair] = response
            try:
                self.centres[pair] = measure.centre(response.freq, np.abs(response.out))
            except measure.MeasureError:
                pass
        return self.cache[pair]

    def prefetch(self, pairs):
        for fcode, qcode in pairs:
            self.respond(fcode, qcode)

    def full(self):
        return 0, self.sweep[2] - 1

    def window(self, fcode):
        """Grid indices to sweep at fcode, from the centre measured at the nearest frequency code within 2."""
        if self.span is None:
            return self.full()
        known = [(abs(code - fcode), -index, centre)
                 for index, ((code, _), centre) in enumerate(self.centres.items()) if abs(code - fcode) <= 2]
        if not known:
            return self.full()
        centre = min(known)[2]
        start, stop, points = self.sweep
        step = (stop - start) / (points - 1)
        low = max(0, math.floor((centre - self.span / 2 - start) / step))
        high = min(points - 1, math.ceil((centre + self.span / 2 - start) / step))
        return (low, high) if high - low >= 2 else self.full()

    def run(self, fcode, qcode, window):
        start, stop, points = self.sweep
        step = (stop - start) / (points - 1)
        low, high = window

        # Start the session at the first pair
        if self.session is None:
            self.session = ngspice.Session(self.setup, "ac", fixture(self.setup, fcode, qcode))
            self.session.command(["set wr_singlescale", "set wr_vecnames", "set units=radians"])

        # Sweep the window of the grid
        self.sweeps += 1
        name = f"ac{self.sweeps:03d}.txt"
        path = self.setup.folder / name
        path.unlink(missing_ok=True)
        self.session.command(code_alters(fcode, qcode, self.setup.vdd) + [
            f"ac lin {high - low + 1} {start + low * step:.6f} {start + high * step:.6f}",
            f"let outr=real({OUT})", f"let outi=imag({OUT})", f"let t1r=real({TANK1})", f"let t1i=imag({TANK1})",
            f"let t2r=real({TANK2})", f"let t2i=imag({TANK2})", f"wrdata {name} outr outi t1r t1i t2r t2i",
            "destroy all"])
        _, data = ngspice.read_table(path, 7)
        if len(data) != high - low + 1:
            raise ngspice.SimulationError(f"{name} has {len(data)} points, expected {high - low + 1}")
        return trim.Response(freq=data[:, 0], out=data[:, 1] + 1j * data[:, 2],
                             tank1=data[:, 3] + 1j * data[:, 4], tank2=data[:, 5] + 1j * data[:, 6])


def contained(response):
    """True when both ends of a sweep lie GUARD_DB or more below its largest sample."""
    levels = measure.db(np.maximum(np.abs(response.out), 1e-30))
    return bool(max(levels[0], levels[-1]) <= levels.max() - GUARD_DB)


def kick(setup, fcode, qcode, name="kick", stop=300e-9, step=KICK_STEP):
    """Ringing of the output after a 1 ns input pulse at 5 ns. Returns (time from the kick, output)."""
    start = 5e-9
    body = fixture(setup, fcode, qcode, Stimulus(kick=0.2, kick_at=start)) + "\n" + "\n".join([
        ".save v(op) v(on)", f".tran {step:g} {start + stop:g} 0 {step:g}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt v(op)-v(on)", ".endc"])
    ngspice.run(setup, name, body)
    _, data = ngspice.read_table(setup.folder / f"{name}.txt", 2)
    return data[:, 0] - start, data[:, 1]


def decay(setup, fcode, qcode, centre, name="kick", long=True):
    """Fall of the ringing envelope in dB: 50-100 ns against 250-300 ns, or 25-50 against 125-150 ns."""
    if long:
        time, out = kick(setup, fcode, qcode, name, 300e-9)
        return measure.envelope_decay_db(time, out, centre, (50e-9, 100e-9), (250e-9, 300e-9))
    time, out = kick(setup, fcode, qcode, name, 150e-9)
    return measure.envelope_decay_db(time, out, centre, (25e-9, 50e-9), (125e-9, 150e-9))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Write the bench fixture as a whole deck, with an AC sweep, to run by hand.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fcode", type=int, default=26)
    parser.add_argument("--qcode", type=int, default=21)
    parser.add_argument("--folder", default="build/fixture")
    parser.add_argument("--schematic", action="store_true", help="the tank core's schematic, not its extraction")
    args = parser.parse_args(argv)
    setup = ngspice.from_corner(args.corner, f"{args.folder}/{args.corner}", schematic=args.schematic)
    start, stop, points = SWEEP
    body = fixture(setup, args.fcode, args.qcode) + "\n" + "\n".join([
        ".control", f"ac lin {points} {start:g} {stop:g}", "let gain_db = db(v(op) - v(on))",
        "meas ac peak_db max gain_db", "plot gain_db", ".endc"])
    deck = ngspice.write_deck(setup, "fixture", body)
    print(f"wrote {deck}; run it with: cd {deck.parent} && ngspice {deck.name}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
