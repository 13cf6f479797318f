"""Filter testbench"""

import dataclasses

import numpy as np

from . import measure, ngspice, trim

SOURCE_OHMS = 100.0
REFERENCE_AMPS = 100e-6
CODE_OHMS = 1e3
OUT = "v(op)-v(on)"
TANK1 = "v(xdut.t1p)-v(xdut.t1n)"
TANK2 = "v(xdut.t2p)-v(xdut.t2n)"
SWEEP = (700e6, 1000e6, 601)


def bits(code):
    if not 0 <= int(code) <= 63:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


@dataclasses.dataclass
class Stimulus:
    """What drives the filter in one deck. Strings are ngspice source values."""
    signal: str = "dc 0 ac 1"
    extra: tuple = ()
    supply: str = ""
    ramp: float = 0.0


def fixture(setup, fcode, qcode, stimulus=Stimulus()):
    """The bench around juleq: supply, reference, source, code drivers and the mixer load."""
    vdd = setup.vdd
    lines = ["* supply and reference"]
    if stimulus.ramp:
        lines.append(f"vdd vdd 0 pwl(0 0 {stimulus.ramp:g} {vdd}) {stimulus.supply}")
    else:
        lines.append(f"vdd vdd 0 dc {vdd} {stimulus.supply}")
    lines += ["vss vss 0 0", f"iref vdd ibias dc {REFERENCE_AMPS:g}"]

    # differential source, 100 ohm, AC-coupled
    half = SOURCE_OHMS / 2
    values = [stimulus.signal, *stimulus.extra]
    nodes = ["sp", *(f"sx{index}" for index in range(1, len(values))), "sn"]
    lines.append("* source")
    lines += [f"vsig{index or ''} {nodes[index]} {nodes[index + 1]} {value}" for index, value in enumerate(values)]
    lines += ["rsig sn 0 1g", f"rsp sp ap {half:g}", f"rsn sn an {half:g}", "csp ap in_p 10p", "csn an in_n 10p"]

    # code drivers from vdd through 1 kOhm
    lines.append("* code drivers")
    for prefix, code in (("fcode", fcode), ("qcode", qcode)):
        for bit, level in enumerate(bits(code)):
            node = f"{prefix}{bit}"
            if stimulus.ramp:
                value = f"pwl(0 0 {stimulus.ramp:g} {vdd * level:g})"
            else:
                value = f"dc {vdd * level:g}"
            lines += [f"v{node} d{node} 0 {value}", f"r{node} d{node} {node} {CODE_OHMS:g}"]

    lines += ["* filter and mixer input",
              "xdut in_p in_n out_p out_n ibias fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 "
              "qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 vdd vss juleq",
              "xmix out_p out_n op on vdd vss vdd vss mixer_load"]
    return "\n".join(lines)


def code_alters(fcode, qcode, vdd):
    """Control lines that set the code drivers for the next analysis."""
    lines = []
    for prefix, code in (("fcode", fcode), ("qcode", qcode)):
        for bit, level in enumerate(bits(code)):
            lines.append(f"alter v{prefix}{bit} dc={vdd * level}")
    return lines


class Filter:
    """AC responses of the whole filter at one corner, cached by code pair."""

    def __init__(self, setup, sweep=SWEEP, batch=8):
        self.setup = setup
        self.sweep = sweep
        self.batch = batch
        self.cache = {}
        self.runs = 0

    def respond(self, fcode, qcode):
        if (fcode, qcode) not in self.cache:
            self.prefetch([(fcode, qcode + step) for step in range(self.batch) if qcode + step <= 63])
        return self.cache[(fcode, qcode)]

    def prefetch(self, pairs):
        pairs = [pair for pair in pairs if pair not in self.cache]
        if not pairs:
            return
        self.runs += 1
        name = f"ac{self.runs:03d}"
        start, stop, points = self.sweep
        control = [".control", "set wr_singlescale", "set wr_vecnames", "set units=radians"]
        for index, (fcode, qcode) in enumerate(pairs):
            control += code_alters(fcode, qcode, self.setup.vdd)
            control += [f"ac lin {points} {start:g} {stop:g}",
                        f"let outr=real({OUT})", f"let outi=imag({OUT})",
                        f"let t1r=real({TANK1})", f"let t1i=imag({TANK1})",
                        f"let t2r=real({TANK2})", f"let t2i=imag({TANK2})",
                        f"wrdata {name}_{index}.txt outr outi t1r t1i t2r t2i", "destroy all"]
        control += [".endc"]
        body = fixture(self.setup, pairs[0][0], pairs[0][1]) + "\n" + "\n".join(control)
        ngspice.run(self.setup, name, body)
        for index, pair in enumerate(pairs):
            _, data = ngspice.read_table(self.setup.folder / f"{name}_{index}.txt", 7)
            self.cache[pair] = trim.Response(freq=data[:, 0], out=data[:, 1] + 1j * data[:, 2],
                                             tank1=data[:, 3] + 1j * data[:, 4], tank2=data[:, 5] + 1j * data[:, 6])


def kick(setup, fcode, qcode, name="kick", stop=300e-9, step=25e-12):
    """Ringing of the output after a 1 ns input pulse at 5 ns. Returns (time from the kick, output)."""
    start = 5e-9
    signal = f"dc 0 pulse(0 0.2 {start:g} 50p 50p 1n 1)"
    body = fixture(setup, fcode, qcode, Stimulus(signal=signal)) + "\n" + "\n".join([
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
