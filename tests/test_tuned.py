"""Tuned bench tests"""

import math
from pathlib import Path

import pytest

from juleq import loop, master, measure, ngspice, tuned


class FakeAdmittance:
    """A master whose x and conductance add up bit by bit, and whose tail-off conductance is given."""

    def __init__(self, goff=4e-3):
        self.x0, self.xf, self.xq = 3.0e-20, 1.0e-22, 2.0e-24
        self.g0, self.gf, self.gq = 1.2e-3, 2.0e-6, -6.7e-5
        self.goff = goff

    def resonance(self, fcode, qcode, cal_en=True):
        x = self.x0 + self.xf * fcode + self.xq * qcode
        conductance = self.g0 + self.gf * fcode + self.gq * qcode if cal_en else self.goff
        return master.Resonance(freq=1 / (2 * math.pi * math.sqrt(x)), conductance=conductance, capacitance=5e-12)


def test_fit_recovers_every_bit():
    card = tuned.fit(FakeAdmittance(), alim=0.18, ttail=90e-9)
    assert card["x0"] == pytest.approx(3.0e-20, rel=1e-9)
    assert card["xf3"] == pytest.approx(8 * 1.0e-22, rel=1e-6)
    assert card["xq5"] == pytest.approx(32 * 2.0e-24, rel=1e-4)
    assert card["gf2"] == pytest.approx(4 * 2.0e-6, rel=1e-6)
    assert card["gq4"] == pytest.approx(16 * -6.7e-5, rel=1e-6)
    assert card["goff"] == 4e-3
    assert card["adet"] == master.DETECT and card["alim"] == 0.18 and card["ttail"] == 90e-9


def test_fit_refuses_a_master_that_grows_with_its_tail_off():
    with pytest.raises(measure.MeasureError):
        tuned.fit(FakeAdmittance(goff=-1e-4), alim=0.18, ttail=90e-9)


def test_card_threshold_is_the_first_negative_code():
    card = tuned.fit(FakeAdmittance(), alim=0.18, ttail=90e-9)

    # g0 + gf * fcode + gq * q < 0 first at q = ceil((1.2e-3 + 2e-6 * fcode) / 6.7e-5)
    assert tuned.card_threshold(card, 0) == 18
    assert tuned.card_threshold(card, 40) == 20
    assert tuned.card_conductance(card, 0, 17) > 0 > tuned.card_conductance(card, 0, 18)


def test_card_threshold_without_oscillation_is_64():
    card = tuned.fit(FakeAdmittance(), alim=0.18, ttail=90e-9)
    card["g0"] = 1.0
    assert tuned.card_threshold(card, 10) == 64


def test_target_counts_the_channel_with_the_master_offset():
    expected = round((850e6 + tuned.MASTER_OFFSET) * loop.FULL_WINDOW / (8 * loop.REFERENCE))
    assert tuned.target(850e6) == expected
    assert tuned.target(875e6) - tuned.target(825e6) == pytest.approx(50e6 * loop.FULL_WINDOW / 208e6, abs=1)


def test_at_temperature_moves_the_temperature_line(tmp_path):
    setup = ngspice.Setup(folder=tmp_path, header=".lib x\n.temp 27\n.param vdd=1.2\n", netlist=Path("cells"),
                          corner="tt", vdd=1.2, temp=27.0)
    colder = tuned.at_temperature(setup, -2.0)
    assert ".temp 25\n" in colder.header and ".temp 27" not in colder.header
    assert colder.temp == 25.0 and colder.folder != setup.folder
    assert setup.header.count(".temp 27") == 1


def test_at_temperature_without_a_temperature_line_fails(tmp_path):
    setup = ngspice.Setup(folder=tmp_path, header=".lib x\n", netlist=Path("cells"), corner="tt", vdd=1.2, temp=27.0)
    with pytest.raises(measure.MeasureError):
        tuned.at_temperature(setup, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_each_extreme(order):
    rows = [(825e6, tuned.Passband(centre=823.5e6, bandwidth=16.8e6, ripple=0.4, decay=30.0)),
            (875e6, tuned.Passband(centre=875.9e6, bandwidth=19.6e6, ripple=1.7, decay=14.0))][::order]
    found = tuned.worst(rows)
    assert found["centre_error_mhz"] == pytest.approx(1.5)
    assert found["bw_min_mhz"] == pytest.approx(16.8)
    assert found["bw_max_mhz"] == pytest.approx(19.6)
    assert found["ripple_db"] == pytest.approx(1.7)
    assert found["decay_db"] == pytest.approx(14.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        tuned.worst([])
