"""Bench plumbing tests"""

import math
from pathlib import Path

import pytest

from juleq import bench, circuit, measure, ngspice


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

def test_fixture_drives_codes_from_vdd_through_1k(tmp_path):
    text = circuit.fixture(setup_in(tmp_path), 5, 40)
    assert "vfcode0 dfcode0 0 dc 1.2" in text
    assert "vfcode1 dfcode1 0 dc 0" in text
    assert "vfcode2 dfcode2 0 dc 1.2" in text
    assert "vqcode3 dqcode3 0 dc 1.2" in text
    assert "vqcode5 dqcode5 0 dc 1.2" in text
    assert "vqcode4 dqcode4 0 dc 0" in text
    assert "rfcode0 dfcode0 fcode0 1000" in text


def test_fixture_source_is_100_ohm_differential(tmp_path):
    text = circuit.fixture(setup_in(tmp_path), 0, 0)
    assert "rsp sp ap 50" in text and "rsn sn an 50" in text
    assert "iref vdd ibias dc 0.0001" in text
    assert "xmix out_p out_n op on vdd vss vdd vss mixer_load" in text


def test_fixture_chains_extra_tones_in_series(tmp_path):
    stimulus = circuit.Stimulus(signal="dc 0 sin(0 1m 850e6)", extra=("dc 0 sin(0 2m 950e6)",))
    text = circuit.fixture(setup_in(tmp_path), 0, 0, stimulus)
    assert "vsig sp sx1 dc 0 sin(0 1m 850e6)" in text
    assert "vsig1 sx1 sn dc 0 sin(0 2m 950e6)" in text


def test_fixture_ramps_supply_and_codes_together(tmp_path):
    text = circuit.fixture(setup_in(tmp_path), 1, 0, circuit.Stimulus(ramp=1e-7))
    assert "vdd vdd 0 pwl(0 0 1e-07 1.2)" in text
    assert "vfcode0 dfcode0 0 pwl(0 0 1e-07 1.2)" in text
    assert "vfcode1 dfcode1 0 pwl(0 0 1e-07 0)" in text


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
