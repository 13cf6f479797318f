"""Master oscillator model tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model" / "master.va"
VDD = 1.2
BOLTZMANN = 1.380649e-23
# ngspice's default temperature of 27 C
TEMPERATURE = 300.15

# 920 MHz at code 0 to 770 MHz at 63, with a small pull from the Q code
X0 = 1 / (2 * math.pi * 920e6) ** 2
X_STEP = (1 / (2 * math.pi * 770e6) ** 2 - X0) / 63
XQ_STEP = 7e-24
CARD = {"x0": X0, "c": 5e-12, "g0": 2.4e-3, "goff": 3e-3, "alim": 0.18, "adet": 0.08, "ttail": 1e-9}
CARD |= {f"xf{bit}": X_STEP * 2 ** bit for bit in range(6)}
CARD |= {f"xq{bit}": XQ_STEP * 2 ** bit for bit in range(6)}
CARD |= {f"gf{bit}": 7e-6 * 2 ** bit for bit in range(6)}
CARD |= {f"gq{bit}": -1e-4 * 2 ** bit for bit in range(6)}


class RunFailed(AssertionError):
    """ngspice refused the deck or reported an error."""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The master compiled, with a start-up file that loads it."""
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not installed, so the model cannot be compiled"
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("master_osdi")
    target = folder / "master.osdi"
    print("compiling master.va")
    done = subprocess.run([compiler, str(MODEL), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.exists(), f"openvaf failed on master.va: {done.stderr}"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {target}\n")
    return folder


def card_text(values):
    words = [f"{name}={value}" if isinstance(value, str) else f"{name}={value:.9g}" for name, value in values.items()]
    return ".model osc juleq_master\n" + "\n".join("+ " + " ".join(words[start:start + 6])
                                                   for start in range(0, len(words), 6))


def simulate(osdi, folder, name, values, fcode, qcode, cal_en, stop, step=0.5e-9):
    """Run the master alone and return its time, envelope and divider output as columns."""
    sources = [f"vf{bit} f{bit} 0 dc {VDD * ((fcode >> bit) & 1)}" for bit in range(6)]
    sources += [f"vq{bit} q{bit} 0 dc {VDD * ((qcode >> bit) & 1)}" for bit in range(6)]
    body = "\n".join([
        card_text(values), "vss vss 0 0", f"vcal cal_en 0 {cal_en}", *sources,
        "nosc cal_en f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 osc_div env vss osc",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {step / 5} {stop} 0 {step}",
        f"wrdata {name}.txt v(env) v(osc_div)", ".endc"])
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(osdi), "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error\b|out of bounds|unrecognized parameter|undefined parameter",
                                         log, re.I | re.M):
        raise RunFailed(log)
    table = np.loadtxt(folder / f"{name}.txt", skiprows=1)
    return table[:, 0], table[:, 1], table[:, 2]


def floor(values):
    return math.sqrt(BOLTZMANN * TEMPERATURE / values["c"])


def sigma(values, fcode, qcode):
    bits = [(fcode >> bit) & 1 for bit in range(6)], [(qcode >> bit) & 1 for bit in range(6)]
    g = values["g0"] + sum(values[f"gf{bit}"] * on for bit, on in enumerate(bits[0]))
    g += sum(values[f"gq{bit}"] * on for bit, on in enumerate(bits[1]))
    return -g / (2 * values["c"])


def frequency(fcode, qcode):
    x = X0 + X_STEP * fcode + XQ_STEP * qcode
    return 1 / (2 * math.pi * math.sqrt(x))


def crossing(time, value, level, rising=True):
    """First interpolated crossing of level."""
    above = value > level if rising else value < level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    assert index.size, f"never crosses {level}"
    first = index[0]
    share = (level - value[first]) / (value[first + 1] - value[first])
    return time[first] + share * (time[first + 1] - time[first])


def rising_edges(time, value, level):
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# Divider

@pytest.mark.parametrize("fcode, qcode", [(0, 63), (41, 50)])
def test_divider_runs_at_an_eighth_of_the_tank(osdi, tmp_path, fcode, qcode):
    time, _, divided = simulate(osdi, tmp_path, "divider", CARD, fcode, qcode, VDD, 2e-6)
    edges = rising_edges(time, divided, VDD / 2)
    edges = edges[edges > 0.5e-6]
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    expected = frequency(fcode, qcode) / 8
    print(f"fcode {fcode} qcode {qcode}: {edges.size} edges, {measured / 1e6:.4f} MHz against "
          f"{expected / 1e6:.4f} MHz")
    assert edges.size > 100
    assert measured == pytest.approx(expected, rel=1e-3)


# Envelope

def growth_time(osdi, folder, name, values, qcode):
    """Time for the envelope to rise from e to e^6 times its floor."""
    time, envelope, _ = simulate(osdi, folder, name, values, 32, qcode, VDD, 3e-6)
    start = crossing(time, envelope, floor(values) * math.e)
    end = crossing(time, envelope, floor(values) * math.e ** 6)
    return end - start


def test_envelope_grows_at_sigma(osdi, tmp_path):
    qcode = 28
    rate = sigma(CARD, 32, qcode)
    assert 1e6 < rate < 5e7
    base = growth_time(osdi, tmp_path, "grow", CARD, qcode)
    print(f"growth over 5 nepers {base * 1e9:.1f} ns against {5 / rate * 1e9:.1f} ns")
    assert base == pytest.approx(5 / rate, rel=0.05)

    # double the capacitance, which halves the rate
    doubled_c = growth_time(osdi, tmp_path, "grow_2c", CARD | {"c": 2 * CARD["c"]}, qcode)
    print(f"with c doubled {doubled_c * 1e9:.1f} ns")
    assert doubled_c / base == pytest.approx(2, rel=0.05)

    # double every conductance, which doubles the rate
    doubled_g = {name: 2 * value if name.startswith("g") and name != "goff" else value
                 for name, value in CARD.items()}
    faster = growth_time(osdi, tmp_path, "grow_2g", doubled_g, qcode)
    print(f"with g doubled {faster * 1e9:.1f} ns")
    assert faster / base == pytest.approx(0.5, rel=0.05)


def test_envelope_limits_at_alim(osdi, tmp_path):
    time, envelope, _ = simulate(osdi, tmp_path, "limit", CARD, 32, 63, VDD, 1e-6)
    settled = envelope[time > 0.8e-6]
    print(f"envelope peaks at {envelope.max() * 1e3:.3f} mV, settles at {settled.mean() * 1e3:.3f} mV")
    assert envelope.max() <= CARD["alim"] * 1.001
    assert settled.min() == pytest.approx(CARD["alim"], rel=1e-3)


def test_envelope_quenches_to_the_floor_when_cal_en_falls(osdi, tmp_path):
    fall = 0.5e-6
    values = CARD | {"goff": 1e-3}
    cal_en = f"pwl(0 {VDD} {fall} {VDD} {fall + 1e-10} 0)"
    time, envelope, _ = simulate(osdi, tmp_path, "quench", values, 32, 63, cal_en, 1.2e-6, step=0.2e-9)
    assert envelope[time < fall].max() == pytest.approx(values["alim"], rel=1e-3)

    # decay between e^-1 and e^-4 of the limit, well above the floor
    late = time > fall
    start = crossing(time[late], envelope[late], values["alim"] / math.e, rising=False)
    end = crossing(time[late], envelope[late], values["alim"] / math.e ** 4, rising=False)
    rate = values["goff"] / (2 * values["c"])
    print(f"decay over 3 nepers {(end - start) * 1e9:.2f} ns against {3 / rate * 1e9:.2f} ns; "
          f"final {envelope[-1] * 1e6:.2f} uV against a floor of {floor(values) * 1e6:.2f} uV")
    assert end - start == pytest.approx(3 / rate, rel=0.05)
    assert envelope[-1] == pytest.approx(floor(values), rel=0.01)
    assert envelope.min() >= floor(values) * 0.999


def test_envelope_stays_at_the_floor_below_threshold(osdi, tmp_path):
    qcode = 10
    assert sigma(CARD, 32, qcode) < 0
    _, envelope, divided = simulate(osdi, tmp_path, "dead", CARD, 32, qcode, VDD, 1e-6)
    print(f"envelope {envelope.max() * 1e6:.2f} uV at most, divider {divided.max() * 1e3:.3f} mV at most")
    assert envelope.max() == pytest.approx(floor(CARD), rel=0.01)
    assert divided.max() < 1e-3


def test_divider_is_low_until_the_envelope_reaches_adet(osdi, tmp_path):
    time, envelope, divided = simulate(osdi, tmp_path, "detect", CARD, 32, 28, VDD, 2e-6)
    small = envelope < 0.9 * CARD["adet"]
    large = envelope > 1.1 * CARD["adet"]
    print(f"divider below adet {divided[small].max() * 1e3:.3f} mV at most; "
          f"{rising_edges(time[large], divided[large], VDD / 2).size} edges above it")
    assert small.sum() > 100 and large.sum() > 100
    assert divided[small].max() < 0.01 * VDD
    assert rising_edges(time[large], divided[large], VDD / 2).size > 20


# Bad cards

@pytest.mark.parametrize("change", [
    {"x0": None}, {"c": None}, {"alim": None}, {"adet": None}, {"goff": None}, {"c": -5e-12}, {"adet": "abc"},
    {"alimit": 0.18}])
def test_bad_card_fails(osdi, tmp_path, change):
    values = {name: value for name, value in (CARD | change).items() if value is not None}
    print(f"card changed by {change}")
    with pytest.raises(RunFailed):
        simulate(osdi, tmp_path, "bad", values, 32, 40, VDD, 10e-9)
