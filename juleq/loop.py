"""Calibration loop with a behavioural master"""

import dataclasses
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import ngspice

TUNER = ngspice.ROOT / "rtl" / "tuner.sv"
WRAPPER = ngspice.ROOT / "benches" / "tuner_cosim.sv"
MASTER_SOURCE = ngspice.ROOT / "model" / "master.va"
MASTER_OSDI = ngspice.ROOT / "build" / "model" / "master.osdi"

REFERENCE = 26e6
DIVIDE = 8
FULL_WINDOW = 312
RESET_RELEASE = 100e-9
EDGE = 1e-9
PULSE_CYCLES = 4
MAX_STEP = 1e-9
TIMEOUT = 200e-6

# ngspice only warns about these, but each leaves the loop wired or parametrised wrongly
WARNINGS = re.compile(r"^.*(unrecognized parameter|mismatched XSPICE/co-simulator).*$", re.I | re.M)

# The tuner sees an action about four reference cycles late, so done from the action before is ignored for eight.
IGNORE_CYCLES = 8

INPUTS = ("ref_clk", "rst_n", "start", "track", "manual", "osc_div")


def bus(name, width=6):
    return tuple(f"{name}{bit}" for bit in reversed(range(width)))


# Same order as the wrapper's output vector, most significant bit first
OUTPUTS = ("cal_en", *bus("mf"), *bus("mq"), *bus("fc"), *bus("qc"), "busy", "done", "error1", "error0")
ACTIONS = ("start", "track")


def say(message):
    print(message, file=sys.stderr, flush=True)


@dataclasses.dataclass
class Trial:
    """One master run, from cal_en rising."""
    time_us: float
    master_fcode: int
    master_qcode: int


@dataclasses.dataclass
class Dwell:
    """Time of one search at each master code pair with cal_en high, and with cal_en low, in seconds."""
    running: dict
    quenched: float

    def span(self):
        return sum(self.running.values()) + self.quenched


@dataclasses.dataclass
class Result:
    """The tuner's outputs at the end of a run. time_us runs from the last action to done, and searches_us holds
    that time for every action, as dwells holds the master's codes over it."""
    fcode: int
    qcode: int
    master_fcode: int
    master_qcode: int
    error: int
    done: bool
    time_us: float
    searches_us: list
    trials: list
    cpu_s: float
    dwells: list


# Master parameters

def master_parameters(top=920e6, bottom=770e6, capacitance=5e-12, coil_q=8.0, threshold=26.0, pull=1e-15,
                      alim=0.18, adet=0.08):
    """A plausible master card: binary frequency and Q weights, the loss of a coil of constant Q, and oscillation
    from the threshold Q code in the middle of the frequency range.

    pull is the capacitance that the array's least significant bit adds to the tank."""
    x_top = 1 / (2 * math.pi * top) ** 2
    x_bottom = 1 / (2 * math.pi * bottom) ** 2
    x_step = (x_bottom - x_top) / 63

    # loss of the coil, which rises as the frequency falls
    g_top = 2 * math.pi * top * capacitance / coil_q
    g_bottom = g_top * top / bottom
    g_step = (g_bottom - g_top) / 63

    # Put the threshold half a code below the given one, so that the given code is the first to oscillate.
    q_step = -(g_top + 32 * g_step) / (threshold - 0.5)
    card = {"x0": x_top, "c": capacitance, "g0": g_top, "goff": g_bottom, "alim": alim, "adet": adet}
    card |= {f"xf{bit}": x_step * 2 ** bit for bit in range(6)}
    card |= {f"xq{bit}": (x_top + 32 * x_step) * pull / capacitance * 2 ** bit for bit in range(6)}
    card |= {f"gf{bit}": g_step * 2 ** bit for bit in range(6)}
    card |= {f"gq{bit}": q_step * 2 ** bit for bit in range(6)}
    return card


def master_frequency(card, fcode, qcode):
    x = card["x0"] + sum(card.get(f"xf{bit}", 0.0) for bit in range(6) if (fcode >> bit) & 1)
    x += sum(card.get(f"xq{bit}", 0.0) for bit in range(6) if (qcode >> bit) & 1)
    return 1 / (2 * math.pi * math.sqrt(x))


def target_count(frequency, window=FULL_WINDOW):
    """osc_div edges that the tuner counts in its full window at this frequency."""
    return round(frequency * window / (DIVIDE * REFERENCE))


# Tuner

def compile_tuner(folder, target, q_back=0, fcode_pin=0, qcode_pin=0, timing=None, source=TUNER):
    """Compile the wrapped tuner for d_cosim and return the vvp file."""
    compiler = shutil.which("iverilog")
    if not compiler:
        raise ngspice.SimulationError("iverilog is not installed, so the tuner cannot be compiled")
    source = Path(source)
    if not source.exists():
        raise ngspice.SimulationError(f"no tuner source at {source}")
    for name, value, top in [("target", target, 65535), ("q_back", q_back, 7), ("fcode_pin", fcode_pin, 63),
                             ("qcode_pin", qcode_pin, 63)]:
        if not 0 <= int(value) <= top:
            raise ValueError(f"{name} {value} is outside 0 to {top}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "tuner.vvp"
    command = [compiler, "-g2012", "-o", str(vvp), "-s", "tuner_cosim",
               f"-Ptuner_cosim.TARGET={int(target)}", f"-Ptuner_cosim.Q_BACK={int(q_back)}",
               f"-Ptuner_cosim.FCODE_PIN={int(fcode_pin)}", f"-Ptuner_cosim.QCODE_PIN={int(qcode_pin)}"]
    if timing:
        command.append("-DTUNER_TIMING=" + ", ".join(f".{name}({int(value)})" for name, value in timing.items()))
    command += [str(WRAPPER), str(source)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise ngspice.SimulationError(f"iverilog failed on {source.name}: {(done.stdout + done.stderr).strip()}")
    return vvp


# Deck

def pulses(times, vdd, width):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6g} 0", f"{time + EDGE:.6g} {vdd}", f"{time + width:.6g} {vdd}",
                   f"{time + width + EDGE:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def check_actions(actions):
    """Actions as (name, time) pairs in time order, each after the reset and clear of the one before."""
    actions = [(str(name), float(time)) for name, time in actions]
    if not actions:
        raise ValueError("the loop needs at least one action")
    period = 1 / REFERENCE
    earliest = RESET_RELEASE + IGNORE_CYCLES * period
    for name, time in actions:
        if name not in ACTIONS:
            raise ValueError(f"unknown action {name}; the actions are {', '.join(ACTIONS)}")
        if time < earliest:
            raise ValueError(f"{name} at {time * 1e6:.3f} us comes before {earliest * 1e6:.3f} us")
        earliest = time + IGNORE_CYCLES * period
    return actions


def card_lines(card, name="master_card"):
    words = [f"{key}={value:.9g}" for key, value in card.items()]
    return [f".model {name} juleq_master"] + ["+ " + " ".join(words[start:start + 6])
                                              for start in range(0, len(words), 6)]


def master_lines(master_pins, handover):
    """The master instance, or two of them with osc_div taken from the second after the handover time."""
    if handover is None:
        return [f"nmaster {master_pins} osc_div env 0 master_card"]
    return [f"nmaster {master_pins} osc_first env 0 master_card",
            f"nlater {master_pins} osc_later env_later 0 later_card",
            f"bhandover osc_div 0 v = u({handover:.6g} - time) * v(osc_first) + u(time - {handover:.6g}) * v(osc_later)"]


def deck_body(vvp, vdd, actions, manual, stop, probes, handover=None):
    period = 1 / REFERENCE
    width = PULSE_CYCLES * period
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    master_pins = " ".join(["cal_en", *reversed(bus("mf")), *reversed(bus("mq"))])
    gate = actions[-1][1] + IGNORE_CYCLES * period
    saved = ["v(finished)"] + (["v(cal_en)", "v(osc_div)", "v(env)", "v(done)"] if probes else [])

    lines = [
        # supply, clock, reset and actions
        f"vdd vdd 0 {vdd}",
        f"vref ref_clk 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd})",
        *(f"v{action} {action} 0 {pulses([time for name, time in actions if name == action], vdd, width)}"
          for action in ACTIONS),
        f"vmanual manual 0 {vdd if manual else 0}",

        # tuner between bridges with 10 ps delays
        f"aadc [{' '.join(INPUTS)}] [{digital_in}] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-11 fall_delay=1e-11",
        f"atuner [{digital_in}] [{digital_out}] tuner",
        f'.model tuner d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-11',
        f"adac [{digital_out}] [{' '.join(OUTPUTS)}] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10",

        # master
        *master_lines(master_pins, handover),

        # done, once the last action has reached the tuner
        f"bfinished finished 0 v = v(done) * u(time - {gate:.6g})",

        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(saved),
        f"stop when v(finished) > {vdd / 2}",
        f"tran {MAX_STEP} {stop:.6g} 0 {MAX_STEP}",
        "let last = length(time) - 1",
        "let end_time = time[last]",
        "echo loop_end = $&end_time",
        "echo loop_points = $&last",
        f"eprvcd {digital_out} > loop.vcd",
        *(["wrdata loop_probes.txt v(cal_en) v(osc_div) v(env) v(done)"] if probes else []),
        ".endc",
    ]
    return "\n".join(lines)


# Results

def read_vcd(path):
    """Changes of each node as (time, value) lists, by node name without its d_ prefix."""
    path = Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"ngspice wrote no {path.name}")
    names, changes = {}, {}
    time = 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = path.read_text()
    found = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not found or found.group(2) not in units:
        raise ngspice.SimulationError(f"{path.name} has no readable timescale")
    scale = int(found.group(1)) * units[found.group(2)]
    for key, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        names[key] = name.removeprefix("d_")
        changes[names[key]] = []
    body = text.split("$enddefinitions", 1)[-1]
    for word in body.split():
        if word.startswith("#"):
            time = int(word[1:]) * scale
        elif word[0] in "01xzXZ" and word[1:] in names:
            changes[names[word[1:]]].append((time, word[0].lower()))
    if not names:
        raise ngspice.SimulationError(f"{path.name} holds no nodes")
    return changes


def value_at(changes, name, time):
    value = "x"
    for when, level in changes[name]:
        if when > time:
            break
        value = level
    return value


def word_at(changes, names, time):
    levels = [value_at(changes, name, time) for name in names]
    if any(level not in "01" for level in levels):
        raise ngspice.SimulationError(f"{names[0]} to {names[-1]} unknown at {time * 1e6:.3f} us")
    return int("".join(levels), 2)


def rising(changes, name, after=0.0):
    edges, previous = [], "x"
    for when, level in changes[name]:
        if level == "1" and previous != "1" and when > after:
            edges.append(when)
        previous = level
    return edges


def collect(changes, actions, end, cpu):
    """What the tuner did, from its outputs' changes."""
    period = 1 / REFERENCE

    # one search for each action, finished by done before the next
    searches, dwells = [], []
    for index, (name, time) in enumerate(actions):
        following = actions[index + 1][1] if index + 1 < len(actions) else math.inf
        finished = [edge for edge in rising(changes, "done", time + IGNORE_CYCLES * period) if edge < following]
        if not finished:
            limit = "the end" if math.isinf(following) else f"the next action at {following * 1e6:.3f} us"
            raise ngspice.SimulationError(f"done never rose after the {name} at {time * 1e6:.3f} us, up to {limit} "
                                          f"(run ended at {end * 1e6:.3f} us)")
        searches.append((finished[0] - time) * 1e6)
        dwells.append(dwell(changes, time, finished[0]))

    trials = [Trial(time_us=edge * 1e6, master_fcode=word_at(changes, bus("mf"), edge),
                    master_qcode=word_at(changes, bus("mq"), edge)) for edge in rising(changes, "cal_en")]
    return Result(fcode=word_at(changes, bus("fc"), end), qcode=word_at(changes, bus("qc"), end),
                  master_fcode=word_at(changes, bus("mf"), end), master_qcode=word_at(changes, bus("mq"), end),
                  error=word_at(changes, ("error1", "error0"), end), done=value_at(changes, "done", end) == "1",
                  time_us=searches[-1], searches_us=searches, trials=trials, cpu_s=cpu, dwells=dwells)


def dwell(changes, start, stop):
    """Time between start and stop at each master code pair with cal_en high, and with cal_en low."""
    if not stop > start:
        raise ValueError(f"the search ends at {stop * 1e6:.3f} us, not after its start at {start * 1e6:.3f} us")
    names = ("cal_en", *bus("mf"), *bus("mq"))
    times = sorted({when for name in names for when, _ in changes[name] if start < when < stop})
    bounds = [start, *times, stop]
    running, quenched = {}, 0.0
    for left, right in zip(bounds, bounds[1:]):
        level = value_at(changes, "cal_en", left)
        if level == "0":
            quenched += right - left
        elif level == "1":
            pair = (word_at(changes, bus("mf"), left), word_at(changes, bus("mq"), left))
            running[pair] = running.get(pair, 0.0) + right - left
        else:
            raise ngspice.SimulationError(f"cal_en unknown at {left * 1e6:.3f} us")
    return Dwell(running=running, quenched=quenched)


def calibration_power(dwell, power, peak=None, quenched=0.0):
    """Mean and peak supply power over one search. power and peak map each master code pair to its power while
    cal_en is high (peak defaults to power), and quenched is the power with cal_en low."""
    peak = power if peak is None else peak
    span = dwell.span()
    if not span > 0:
        raise ValueError("the search has no duration")
    missing = sorted(pair for pair in dwell.running if pair not in power or pair not in peak)
    if missing:
        raise KeyError(f"no power for master codes {', '.join(f'{f}/{q}' for f, q in missing)}")
    energy = sum(time * power[pair] for pair, time in dwell.running.items()) + dwell.quenched * quenched
    highest = max([peak[pair] for pair in dwell.running] + [quenched])
    return energy / span, highest


# Run

def setup_for(folder, vdd, temp):
    """A loop run at this supply and temperature. The behavioural master needs no kit models."""
    vdd, temp = float(vdd), float(temp)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V is not a positive voltage")
    if not (math.isfinite(temp) and temp > -273.15):
        raise ValueError(f"temperature {temp} C is not a finite one above absolute zero")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = f".option {ngspice.OPTIONS}\n.temp {temp:g}"
    return ngspice.Setup(folder=folder, header=header, netlist=folder / "master_card.spice",
                         corner=f"{vdd:g} V {temp:g} C", vdd=vdd, temp=temp)


def check_master_library():
    """The compiled master must be there and newer than its source, unless a start-up file is given."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    if not MASTER_OSDI.exists() or MASTER_OSDI.stat().st_mtime < MASTER_SOURCE.stat().st_mtime:
        raise ngspice.SimulationError(f"{MASTER_OSDI} is missing or older than {MASTER_SOURCE.name}; run make model")


def run(folder, vdd, temp, master=None, target=None, frequency=850e6, actions=(("start", 0.5e-6),), q_back=0,
        manual=False, fcode_pin=0, qcode_pin=0, timing=None, tuner=TUNER, timeout=TIMEOUT, probes=False, log=say,
        later=None):
    """Run the tuner against the behavioural master at a supply and temperature until done rises after the last
    action. A bench passes its own corner's vdd and temp, so that the loop runs at any corner or crossing.

    The target defaults to the count for frequency in the tuner's full window. later, a (time, card) pair, hands
    osc_div over to a second master with that card at that time, as if the part had moved to another
    temperature. A run that fails, or in which done does not rise within timeout of the last action, raises
    SimulationError."""
    if not shutil.which("ngspice"):
        raise ngspice.SimulationError("ngspice is not installed")
    check_master_library()
    actions = check_actions(actions)
    setup = setup_for(folder, vdd, temp)
    pins = {"vth": setup.vdd / 2, "vhigh": setup.vdd}
    master = pins | (master_parameters() if master is None else dict(master))
    target = target_count(frequency) if target is None else int(target)

    # compile the tuner and write the master card
    vvp = compile_tuner(setup.folder, target, q_back, fcode_pin, qcode_pin, timing, tuner)
    cards = card_lines(master)
    if later is not None:
        if not actions[0][1] < later[0] < actions[-1][1]:
            raise ValueError("the handover must fall between the first and the last action")
        cards += card_lines(pins | dict(later[1]), "later_card")
    setup.netlist.write_text("\n".join(cards) + "\n")
    (setup.folder / "loop.vcd").unlink(missing_ok=True)
    log(f"loop: {Path(tuner).name} at {setup.corner}, target {target}, "
        + ", ".join(f"{name} at {time * 1e6:.2f} us" for name, time in actions))

    # run ngspice and time it
    stop = actions[-1][1] + timeout
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    handover = None if later is None else later[0]
    output = ngspice.run(setup, "loop", deck_body(vvp, setup.vdd, actions, manual, stop, probes, handover),
                         upper_levels=False, title=f"* tuner loop at {setup.corner}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    warned = WARNINGS.search(output)
    if warned:
        raise ngspice.SimulationError(f"ngspice warned '{warned.group(0).strip()}' in {setup.folder / 'loop.sp'}")

    # read where the run ended and what the tuner did
    found = re.search(r"^loop_end = (\S+)", output, re.M)
    if not found:
        raise ngspice.SimulationError("the loop deck printed no end time")
    # ngspice echoes the end time to six digits, which can fall short of done's edge in the waveform
    changes = read_vcd(setup.folder / "loop.vcd")
    end = max([float(found.group(1))] + [when for levels in changes.values() for when, _ in levels])
    result = collect(changes, actions, end, cpu)
    if not result.done:
        raise ngspice.SimulationError(f"done is low at the end of the run ({end * 1e6:.3f} us)")
    points = re.search(r"^loop_points = (\S+)", output, re.M)
    log(f"loop: fcode {result.fcode} qcode {result.qcode} error {result.error} after {result.time_us:.2f} us, "
        f"{len(result.trials)} trials, {cpu:.1f} s of CPU for {float(points.group(1)) if points else 0:.0f} points")
    return result


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run the tuner against the behavioural master at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/loop")
    parser.add_argument("--frequency", type=float, default=850e6)
    parser.add_argument("--q-back", type=int, default=0)
    parser.add_argument("--threshold", type=float, default=26.0, help="first Q code at which the master oscillates")
    args = parser.parse_args(argv)

    # look the corner up for a run by hand
    table = ngspice.corners()
    if args.corner not in table:
        parser.error(f"unknown corner {args.corner}; the corners are {', '.join(table)}")
    corner = table[args.corner]
    master = master_parameters(threshold=args.threshold)
    result = run(f"{args.folder}/{args.corner}", corner["vdd"], corner["temp"], master=master,
                 frequency=args.frequency, q_back=args.q_back)
    for trial in result.trials:
        say(f"loop: {trial.time_us:8.3f} us master fcode {trial.master_fcode:2d} qcode {trial.master_qcode:2d}")
    found = master_frequency(master, result.fcode, result.qcode)
    print(f"fcode = {result.fcode}\nqcode = {result.qcode}\nerror = {result.error}\n"
          f"time_us = {result.time_us:.3f}\nmaster_mhz = {found / 1e6:.3f}\ncpu_s = {result.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
