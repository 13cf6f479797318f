"""Behavioural model tests"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
MODULES = ["tank", "qarray", "coupler", "gm_in", "gm_out", "bias"]
VDD = 1.2

# input level where tanh(x) / x is 1 dB down
ONE_DB = 10 ** (-1 / 20)


def one_db_argument():
    low, high = 0.1, 2.0
    for _ in range(100):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > ONE_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The six modules compiled, with a start-up file that loads them."""
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not installed, so the model cannot be compiled"
    folder = tmp_path_factory.mktemp("osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in MODULES:
        print(f"compiling {name}.va")
        target = folder / f"{name}.osdi"
        done = subprocess.run([compiler, str(MODEL / f"{name}.va"), "-o", str(target)], capture_output=True, text=True)
        assert done.returncode == 0 and target.exists(), f"openvaf failed on {name}.va: {done.stderr}"
        lines.append(f"osdi {target}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def simulate(osdi, folder, name, body):
    """Run a deck and return every 'name = value' that it echoes."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(osdi), "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"^\s*error\b|unknown model|could not find", log, re.I | re.M), log
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
    assert figures, log
    return figures


def code_sources(prefix, code, count=6, first=0):
    return [f"v{prefix}{bit} {prefix}{bit} 0 dc {VDD * ((code >> bit) & 1)}" for bit in range(first, first + count)]


# Tank resonance

TANK_CARD = """.model bank juleq_tank c0=4e-12 cbit0=0.025e-12 cbit1=0.05e-12 cbit2=0.1e-12 cbit3=0.2e-12
+ cbit4=0.4e-12 cbit5=0.8e-12 g0=0.1e-3 gbit0=2e-6 gbit1=4e-6 gbit2=8e-6 gbit3=16e-6 gbit4=32e-6 gbit5=64e-6
+ cside=0.75e-12 vth=0.6"""
TANK_C = [0.025e-12, 0.05e-12, 0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12]


@pytest.mark.parametrize("code", [0, 41])
def test_tank_resonates_with_its_code_capacitance(osdi, tmp_path, code):
    inductance = 7e-9
    capacitance = 4e-12 + sum(value for bit, value in enumerate(TANK_C) if (code >> bit) & 1)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))

    # Centre-tapped ideal coil, so that both sides have a DC path
    body = "\n".join([
        TANK_CARD, "vss vss 0 0", *code_sources("f", code),
        f"la tp ct {inductance / 2}", f"lb ct tn {inductance / 2}", "vct ct 0 0",
        "nbank tp tn f0 f1 f2 f3 f4 f5 vss bank",
        "idrive tn tp dc 0 ac 1",
        ".control", "ac lin 2001 700e6 1100e6",
        "let reactance = imag(v(tp) - v(tn))",
        "meas ac resonance when reactance = 0",
        "echo resonance = $&resonance", ".endc"])
    resonance = simulate(osdi, tmp_path, "tank", body)["resonance"]
    print(f"fcode {code}: {resonance / 1e6:.2f} MHz against {expected / 1e6:.2f} MHz")
    assert resonance == pytest.approx(expected, rel=0.005)


# Q array limiting and slope

QARRAY_CARD = """.model array juleq_qarray g0=-2e-3 gbit0=-0.08e-3 gbit1=-0.16e-3 gbit2=-0.32e-3 gbit3=-0.64e-3
+ gbit4=-1.28e-3 gbit5=-2.56e-3 i0=1.7e-3 istep=54e-6 vth=0.6"""
QARRAY_G = [-0.08e-3, -0.16e-3, -0.32e-3, -0.64e-3, -1.28e-3, -2.56e-3]


def qarray_deck(card, code, common, lines):
    """The array between two sources about a common mode, with vdd at 1.2 V."""
    return "\n".join([
        card, "vss vss 0 0", f"vdd vdd 0 {VDD}", *code_sources("q", code),
        f"vp tp 0 dc {common}", f"vn tn 0 dc {common}",
        "nq tp tn q0 q1 q2 q3 q4 q5 vdd vss array",
        ".control", *lines, ".endc"])


def differential(volts, common):
    """Control lines that set the sources to a differential voltage about the common mode."""
    return [f"alter vp dc = {common + volts / 2}", f"alter vn dc = {common - volts / 2}", "op",
            "let current = (i(vn) - i(vp)) / 2"]


@pytest.mark.parametrize("code", [0, 21])
def test_qarray_saturates_at_half_its_tail(osdi, tmp_path, code):
    conductance = -2e-3 + sum(value for bit, value in enumerate(QARRAY_G) if (code >> bit) & 1)
    limit = (1.7e-3 + 54e-6 * code) / 2

    # The differential current leaves the tail current, which both sides draw alike, out
    lines = (differential(1e-3, VDD) + ["set plus = \"$&current\""] + differential(-1e-3, VDD)
             + ["let slope = ($plus - current) / 2e-3", "echo slope = $&slope"]
             + differential(10, VDD) + ["echo high = $&current"]
             + differential(-10, VDD) + ["echo low = $&current"])
    figures = simulate(osdi, tmp_path, "qarray", qarray_deck(QARRAY_CARD, code, VDD, lines))
    print(f"Q code {code}: slope {figures['slope'] * 1e3:.4f} mS, limits {figures['high'] * 1e3:.4f} "
          f"and {figures['low'] * 1e3:.4f} mA")
    assert figures["slope"] == pytest.approx(conductance, rel=1e-3)
    assert figures["high"] == pytest.approx(-limit, rel=1e-3)
    assert figures["low"] == pytest.approx(limit, rel=1e-3)


@pytest.mark.parametrize("fall", [0.0, 0.01, 0.03])
def test_qarray_draws_its_tail_and_follows_the_common_mode(osdi, tmp_path, fall):
    code, kcm = 21, 0.5
    conductance = (-2e-3 + sum(value for bit, value in enumerate(QARRAY_G) if (code >> bit) & 1)) * (1 - kcm * fall)
    tail = 1.7e-3 + 54e-6 * code

    # Tank nodes held fall below vdd
    common = VDD - fall
    lines = (differential(1e-3, common) + ["set plus = \"$&current\""] + differential(-1e-3, common)
             + ["let slope = ($plus - current) / 2e-3", "echo slope = $&slope"]
             + differential(0, common) + ["let drawn = -(i(vp) + i(vn))", "echo drawn = $&drawn"])
    card = QARRAY_CARD + f" kcm={kcm}"
    figures = simulate(osdi, tmp_path, "qarray_cm", qarray_deck(card, code, common, lines))
    print(f"{fall * 1e3:.0f} mV below vdd: slope {figures['slope'] * 1e3:.5f} mS against "
          f"{conductance * 1e3:.5f} mS, tail {figures['drawn'] * 1e3:.4f} mA")
    assert figures["slope"] == pytest.approx(conductance, rel=1e-4)
    assert figures["drawn"] == pytest.approx(tail, rel=1e-4)


# Input transconductor

def test_gm_in_has_its_gm_and_1db_point(osdi, tmp_path):
    gm, limit = 2.5e-3, 4e-3
    expected = one_db_argument() * limit / gm

    # Outputs held at the supply, with the quiescent current taken out by the difference
    body = "\n".join([
        f".model stage juleq_gm_in gm={gm} ilim={limit} cout=15e-15 gout=90e-6 iq=3.6e-3",
        "vss vss 0 0", "vin inp inn dc 0", "vinn inn 0 0",
        f"vop outp 0 dc {VDD}", f"von outn 0 dc {VDD}",
        "ngm inp inn outp outn vss stage",
        ".control",
        "dc vin 0.001 2 0.001",
        "let current = (i(vop) - i(von)) / 2",
        "let ratio = current / v(inp) / (current[0] / v(inp)[0])",
        "meas dc point find v(inp) when ratio = 0.891251 fall = 1",
        "let gain = current[0] / v(inp)[0]",
        "echo gain = $&gain",
        "echo point = $&point", ".endc"])
    figures = simulate(osdi, tmp_path, "gm_in", body)
    print(f"gm {figures['gain'] * 1e3:.4f} mS, 1 dB point {figures['point']:.4f} V against {expected:.4f} V")
    assert figures["gain"] == pytest.approx(gm, rel=1e-3)
    assert figures["point"] == pytest.approx(expected, rel=0.005)


def test_gm_in_loads_its_input(osdi, tmp_path):
    omega = 2 * math.pi * 850e6

    # The source's current is the module's input current, reversed
    body = "\n".join([
        ".model stage juleq_gm_in gm=1.9e-3 ilim=3e-3 cin=15.5e-15 gin=98.7e-6 iq=3.6e-3",
        "vss vss 0 0", "vin inp inn dc 0 ac 1", "vinn inn 0 0",
        f"vop outp 0 dc {VDD}", f"von outn 0 dc {VDD}",
        "ngm inp inn outp outn vss stage",
        ".control", "ac lin 1 850e6 850e6",
        "let conductance = -real(i(vin))",
        f"let capacitance = -imag(i(vin)) / {omega}",
        "echo conductance = $&conductance",
        "echo capacitance = $&capacitance", ".endc"])
    figures = simulate(osdi, tmp_path, "gm_in_input", body)
    print(f"input {figures['conductance'] * 1e6:.3f} uS and {figures['capacitance'] * 1e15:.3f} fF")
    assert figures["conductance"] == pytest.approx(98.7e-6, rel=1e-3)
    assert figures["capacitance"] == pytest.approx(15.5e-15, rel=1e-3)


# Coupler

def test_coupler_capacitance_follows_f5(osdi, tmp_path):
    omega = 2 * math.pi * 850e6
    card = ".model link juleq_coupler c0=138e-15 cbit3=5e-15 cbit4=10e-15 cbit5=20e-15 gx=120e-6 vth=0.6"

    # Tank 1 driven differentially with tank 2 shorted, so each side's current gives the transfer
    body = "\n".join([
        card, "vss vss 0 0", *code_sources("f", 32, count=3, first=3),
        "vap t1p 0 dc 0 ac 0.5", "van t1n 0 dc 0 ac -0.5",
        "vbp t2p 0 dc 0", "vbn t2n 0 dc 0",
        "vdd vdd 0 0", "ncpl t1p t1n t2p t2n f3 f4 f5 vdd vss link",
        ".control",
        "ac lin 1 850e6 850e6",
        f"let couple = 2 * imag(i(vbp)) / {omega}",
        "let cross = -2 * real(i(vbp))",
        "echo couple = $&couple",
        "echo cross = $&cross", ".endc"])
    figures = simulate(osdi, tmp_path, "coupler", body)
    print(f"fcode 32: {figures['couple'] * 1e15:.3f} fF per side, {figures['cross'] * 1e6:.3f} uS across")
    assert figures["couple"] == pytest.approx(158e-15, rel=1e-3)
    assert figures["cross"] == pytest.approx(120e-6, rel=1e-3)


@pytest.mark.parametrize("code", [0, 32])
def test_coupler_loads_each_side_to_ground(osdi, tmp_path, code):
    omega = 2 * math.pi * 850e6
    card = (".model link juleq_coupler c0=138e-15 cbit5=20e-15 gx=121e-6 gxbit5=10e-6 cg0=22.3e-15 cgbit5=3.7e-15"
            " gg0=16e-6 ggbit5=-4.3e-6 vth=0.6")
    on = (code >> 5) & 1
    ground, loss, cross = 22.3e-15 + 3.7e-15 * on, 16e-6 - 4.3e-6 * on, 121e-6 + 10e-6 * on

    # Tank 1 driven differentially with tank 2 shorted, taken apart as the coupler deck does
    body = "\n".join([
        card, "vss vss 0 0", *code_sources("f", code, count=3, first=3),
        "vap t1p vdd dc 0 ac 0.5", "van t1n vdd dc 0 ac -0.5",
        "vbp t2p vdd dc 0", "vbn t2n vdd dc 0",
        f"vdd vdd 0 {VDD}", "ncpl t1p t1n t2p t2n f3 f4 f5 vdd vss link",
        ".control",
        "ac lin 1 850e6 850e6",
        "let y11 = (i(van) - i(vap)) / 2",
        "let y21 = (i(vbn) - i(vbp)) / 2",
        f"let ground = 2 * imag(y11 + y21) / {omega}",
        "let loss = 2 * (real(y11 + y21) - 2 * real(y21))",
        "let cross = 2 * real(y21)",
        "echo ground = $&ground",
        "echo loss = $&loss",
        "echo cross = $&cross", ".endc"])
    figures = simulate(osdi, tmp_path, "coupler_ground", body)
    print(f"fcode {code}: {figures['ground'] * 1e15:.3f} fF and {figures['loss'] * 1e6:.3f} uS to ground a side, "
          f"{figures['cross'] * 1e6:.3f} uS across")
    assert figures["ground"] == pytest.approx(ground, rel=1e-3)
    assert figures["loss"] == pytest.approx(loss, rel=1e-3)
    assert figures["cross"] == pytest.approx(cross, rel=1e-3)
