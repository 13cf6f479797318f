"""Bench plumbing tests"""

import math
from pathlib import Path

import numpy as np
import pytest

import analytic
from juleq import bench, circuit, measure, ngspice, trim


def setup_in(folder):
    return ngspice.Setup(folder=Path(folder), header="* no models\n", netlist=Path(folder) / "cells.spice",
                         corner="tt", vdd=1.2, temp=27.0)


# Code bits

def test_bits_are_lsb_first():
    assert circuit.bits(1) == [1, 0, 0, 0, 0, 0]
    assert circuit.bits(32) == [0, 0, 0, 0, 0, 1]
    assert circuit.bits(41) == [1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("code", [-1, 64, 100])
def test_bits_refuse_codes_outside_six_bits(code):
    with pytest.raises(ValueError):
        circuit.bits(code)


# Bench around the filter

def test_fixture_sets_codes_and_stimulus_after_the_deck(tmp_path):
    text = circuit.fixture(setup_in(tmp_path), 5, 40, circuit.Stimulus(tones=((850e6, 1e-3), (950e6, 2e-3))))
    settings = text.strip().split("\n")[-1]
    assert settings.startswith(".param fcode=5 qcode=40 ")
    assert "tone1=0.001 freq1=8.5e+08" in settings and "tone2=0.002 freq2=9.5e+08" in settings
    assert "JULEQ bench fixture" not in text and ".end\n" not in text + "\n"


def test_fixture_refuses_a_third_tone_and_a_wide_code(tmp_path):
    with pytest.raises(ValueError):
        circuit.fixture(setup_in(tmp_path), 0, 0, circuit.Stimulus(tones=((1e9, 1e-3),) * 3))
    with pytest.raises(ValueError):
        circuit.fixture(setup_in(tmp_path), 64, 0)


# A stand-in juleq of plain resistors, so the fixture's own levels can be read from an operating point
STAND_IN = """
.subckt juleq in_p in_n out_p out_n ibias f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 cal_en pd vtailm vbin vbout vdd vss
rin in_p in_n 1k
rbp in_p vss 1g
rbn in_n vss 1g
rout out_p out_n 1k
rop out_p vss 1g
ron out_n vss 1g
rb ibias vss 5k
rf0 f0 vss 1g
rf1 f1 vss 1g
rf2 f2 vss 1g
rf3 f3 vss 1g
rf4 f4 vss 1g
rf5 f5 vss 1g
rq0 q0 vss 1g
rq1 q1 vss 1g
rq2 q2 vss 1g
rq3 q3 vss 1g
rq4 q4 vss 1g
rq5 q5 vss 1g
rcal cal_en vss 1g
rpd pd vss 1g
rtm vtailm vss 1g
rbi vbin vss 1g
rbo vbout vss 1g
.ends
.subckt mixer_load ip in op on lop lon vdd vss
rp ip op 1k
rn in on 1k
.ends
"""


def run_stand_in(tmp_path, monkeypatch, fcode, qcode, stimulus, analysis, vectors):
    monkeypatch.setattr(ngspice, "UPPER_LEVELS", [])
    setup = ngspice.Setup(folder=tmp_path, header=".param vdd=1.2\n", netlist=tmp_path / "cells.spice",
                          corner="tt", vdd=1.2, temp=27.0)
    setup.netlist.write_text(STAND_IN)
    body = circuit.fixture(setup, fcode, qcode, stimulus) + "\n" + "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata levels.txt {vectors}", ".endc"])
    ngspice.run(setup, "levels", body)
    return ngspice.read_table(tmp_path / "levels.txt")[1]


def test_fixture_drives_each_code_bit_from_vdd(tmp_path, monkeypatch):
    pins = " ".join(f"v(fcode{bit})" for bit in range(6)) + " " + " ".join(f"v(qcode{bit})" for bit in range(6))
    data = run_stand_in(tmp_path, monkeypatch, 5, 40, circuit.Stimulus(), "op", pins)
    levels = data[0, 1:]
    assert levels == pytest.approx([1.2, 0, 1.2, 0, 0, 0, 0, 0, 0, 1.2, 0, 1.2], abs=1e-3)


def test_fixture_source_is_100_ohm_differential(tmp_path, monkeypatch):
    # 1 V of AC across 100 ohm of source and the stand-in's 1 kOhm input, with 10 pF in each leg
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, circuit.Stimulus(),
                        "ac lin 1 1e9 1e9\nlet amplitude = mag(v(in_p) - v(in_n))", "amplitude")
    assert data[0, 1] == pytest.approx(1000 / 1100, rel=2e-3)


def test_fixture_ramps_supply_and_codes_together(tmp_path, monkeypatch):
    data = run_stand_in(tmp_path, monkeypatch, 1, 0, circuit.Stimulus(ramp=100e-9), "tran 10n 200n",
                        "v(vdd) v(dfcode0) v(dfcode1)")
    time, supply, bit0, bit1 = data.T
    half = np.argmin(abs(time - 50e-9))
    assert supply[half] == pytest.approx(0.6, abs=0.02) and bit0[half] == pytest.approx(0.6, abs=0.02)
    assert supply[-1] == pytest.approx(1.2) and bit0[-1] == pytest.approx(1.2) and bit1[-1] == pytest.approx(0)


def test_fixture_holds_cal_en_low_unless_a_level_is_set(tmp_path, monkeypatch):
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, circuit.Stimulus(), "tran 1n 20n", "v(cal_en)")
    assert np.abs(data[:, 1]).max() == pytest.approx(0, abs=1e-6)
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, circuit.Stimulus(cal_level=1.2, cal_at=10e-9), "tran 1n 20n",
                        "v(cal_en)")
    time, level = data.T
    assert level[time < 9.5e-9] == pytest.approx(0, abs=1e-6) and level[-1] == pytest.approx(1.2, abs=1e-3)


def test_fixture_holds_pd_low_unless_a_level_is_set(tmp_path, monkeypatch):
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, circuit.Stimulus(), "op", "v(pd)")
    assert data[0, 1] == pytest.approx(0, abs=1e-6)
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, circuit.Stimulus(pd_level=1.2), "op", "v(pd)")
    assert data[0, 1] == pytest.approx(1.2, abs=1e-3)


def test_fixture_tones_reach_the_input(tmp_path, monkeypatch):
    stimulus = circuit.Stimulus(tones=((100e6, 0.1), (300e6, 0.2)))
    data = run_stand_in(tmp_path, monkeypatch, 0, 0, stimulus, "tran 50p 100n 0 50p", "v(sp)-v(sn)")
    found = measure.tones_amplitudes(data[:, 0], data[:, 1], [100e6, 300e6], 50e-9, 100e-9)
    assert found == pytest.approx([0.1, 0.2], rel=0.02)


# Figures

def test_figure_prints_name_equals_value(capsys):
    bench.figure("bw_mhz", 17.5)
    assert capsys.readouterr().out.strip() == "bw_mhz = 17.5"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_figure_refuses_a_missing_value(value, capsys):
    with pytest.raises(measure.MeasureError):
        bench.figure("bw_mhz", value)
    assert capsys.readouterr().out == ""


# ngspice output

def test_read_table(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" frequency outr outi\n 1.0e9 0.5 -0.25\n 1.1e9 0.4 -0.2\n")
    names, data = ngspice.read_table(path, 3)
    assert names == ["frequency", "outr", "outi"]
    assert data[1, 1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["", " frequency outr\n", " frequency outr\n 1.0e9 abc\n", " frequency outr\n 1.0e9 nan\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path)


def test_read_table_refuses_wrong_columns_and_missing_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" frequency outr\n 1.0e9 0.5\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, 3)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "absent.txt")


def test_from_signoff_needs_the_command(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.from_signoff()


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.from_corner("typical_hot", tmp_path)


def test_missing_extraction_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="extract"):
        ngspice.from_corner("tt", tmp_path / "run")


def test_corners_are_the_specification_set():
    assert set(ngspice.corners()) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert ngspice.corners()["ss_hot"]["vdd"] == pytest.approx(1.08)


def test_failed_ngspice_run_raises(tmp_path):
    setup = setup_in(tmp_path)
    setup.netlist.write_text("* empty\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(setup, "broken", "x1 a b nosuchcell\n.op")


def test_good_ngspice_run_returns_its_log(tmp_path):
    setup = setup_in(tmp_path)
    setup.netlist.write_text("* empty\n")
    body = "\n".join(["r1 a 0 1k", "v1 a 0 dc 1", ".control", "set wr_singlescale", "set wr_vecnames", "op",
                      "let current=-i(v1)", "wrdata op.txt current", ".endc"])
    ngspice.run(setup, "divider", body)
    _, data = ngspice.read_table(tmp_path / "op.txt")
    assert data[0, -1] == pytest.approx(1e-3, rel=1e-6)


# ngspice session

def divider_session(tmp_path):
    setup = setup_in(tmp_path)
    setup.netlist.write_text("* empty\n")
    return ngspice.Session(setup, "divider", "r1 a 0 1k\nv1 a 0 dc 1")


def test_session_keeps_the_deck_between_commands(tmp_path):
    with divider_session(tmp_path) as session:
        for volts, name in ((1, "first"), (2, "second")):
            session.command(["set wr_singlescale", "set wr_vecnames", f"alter v1 dc={volts}", "op",
                             "let current=-i(v1)", f"wrdata {name}.txt current", "destroy all"])
    assert ngspice.read_table(tmp_path / "first.txt")[1][0, -1] == pytest.approx(1e-3, rel=1e-6)
    assert ngspice.read_table(tmp_path / "second.txt")[1][0, -1] == pytest.approx(2e-3, rel=1e-6)
    assert "alter v1 dc=2" in (tmp_path / "divider.log").read_text()


def test_session_error_raises(tmp_path):
    with divider_session(tmp_path) as session:
        with pytest.raises(ngspice.SimulationError, match="no such vector"):
            session.command(["op", "wrdata out.txt v(nosuchnode)"])
        with pytest.raises(ngspice.SimulationError, match="stopped early"):
            session.command(["quit"])
        with pytest.raises(ngspice.SimulationError, match="closed"):
            session.command(["op"])


def test_session_refuses_a_broken_deck_and_a_closed_session(tmp_path):
    setup = setup_in(tmp_path)
    setup.netlist.write_text("* empty\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session(setup, "broken", "x1 a b nosuchcell")
    session = divider_session(tmp_path)
    session.close()
    with pytest.raises(ngspice.SimulationError, match="closed"):
        session.command(["op"])


# Narrowed sweeps

class AnalyticSweeps(circuit.Filter):
    """Filter whose sweeps come from the analytic coupled tanks on the same grid."""

    def __init__(self, tanks, span):
        super().__init__(None, sweep=(700e6, 1000e6, 601), span=span)
        self.tanks = tanks
        self.windows = []

    def run(self, fcode, qcode, window):
        self.windows.append(window)
        start, stop, points = self.sweep
        freq = np.linspace(start, stop, points)[window[0]:window[1] + 1]
        z11, z21 = self.tanks.impedances(freq, fcode, qcode)
        return trim.Response(freq=freq, out=z21, tank1=z11, tank2=z21)


def test_window_is_the_grid_around_the_nearest_known_centre():
    filt = AnalyticSweeps(analytic.CoupledTanks(), span=150e6)
    assert filt.window(12) == (0, 600)
    filt.centres = {(10, 0): 800e6, (13, 5): 900.2e6}
    assert filt.window(12) == (250, 551)
    assert filt.window(11) == (50, 350)
    assert filt.window(16) == (0, 600)
    filt.centres = {(10, 0): 800e6, (14, 0): 900e6}
    assert filt.window(12) == (250, 550)
    filt.centres = {(14, 0): 900e6, (10, 0): 800e6}
    assert filt.window(12) == (50, 350)
    filt.centres = {(3, 0): 710e6}
    assert filt.window(3) == (0, 170)
    assert AnalyticSweeps(analytic.CoupledTanks(), span=None).window(12) == (0, 600)


def figures_of(response):
    magnitude = np.abs(response.out)
    return (measure.bandwidth(response.freq, magnitude), measure.ripple_db(response.freq, magnitude),
            measure.centre(response.freq, magnitude))


def test_narrowed_sweep_gives_the_full_sweep_figures():
    tanks = analytic.CoupledTanks()
    narrow = AnalyticSweeps(tanks, span=150e6)
    full = AnalyticSweeps(tanks, span=None)
    assert narrow.respond(32, 0).freq.size == 601
    for qcode in (20, 29):
        assert narrow.respond(32, qcode).freq.size in (301, 302)
        assert figures_of(narrow.respond(32, qcode)) == pytest.approx(figures_of(full.respond(32, qcode)), rel=1e-12)
    assert narrow.repeats == 0


def test_narrowed_sweep_that_cuts_the_skirts_is_run_again_in_full():
    tanks = analytic.CoupledTanks(loss=5e-3)
    filt = AnalyticSweeps(tanks, span=60e6)
    filt.respond(32, 0)
    filt.respond(32, 1)
    assert filt.windows[1] != (0, 600) and filt.windows[2] == (0, 600)
    assert filt.repeats == 1 and filt.respond(32, 1).freq.size == 601


def test_contained_needs_both_ends_10_db_down():
    freq = np.linspace(800e6, 900e6, 101)
    for low, high, expected in ((0.3, 0.3, True), (0.3, 0.36, False), (0.36, 0.3, False)):
        out = np.where(freq == 850e6, 1.0, 0.2)
        out[0], out[-1] = low, high
        assert circuit.contained(trim.Response(freq, out, out, out)) is expected


# Worst channel of a sweep

@pytest.mark.parametrize("values", [{825e6: 18.4, 830e6: 17.9}, {830e6: 17.9, 825e6: 18.4}])
def test_lowest_takes_the_smallest_in_either_order(values):
    print("lowest: picks the smaller of two margins in either order")
    assert bench.lowest(values) == (830e6, 17.9)


@pytest.mark.parametrize("values", [{}, {825e6: 18.4, 830e6: math.nan}, {825e6: math.inf}])
def test_lowest_refuses_no_values_and_broken_ones(values):
    print("lowest: refuses an empty sweep and a value that is not finite")
    with pytest.raises(measure.MeasureError):
        bench.lowest(values)
