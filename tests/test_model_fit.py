"""Model fit tests"""

import math

import pytest

from juleq import measure, model, ngspice


def deck_figures():
    """Deck figures of an array whose conductance does not follow the common mode."""
    tank = {"c_f0_pf": 4.0, "g_core_off_ms": 0.07, "c_tp_ff": 750.0, "g_q0_ms": -2.0, "c_q0_pf": 4.0,
            "i_tail_q0_ma": 1.7, "i_step_ua": 54.0,
            "g_dc_q63_ms": -6.0, "i_tail_q63_ma": 5.1, "array_2pct_v": 0.14,
            "g_q63_ms": -5.78, "g_q63_drawn_ms": -5.78, "cm_fall_q0_mv": 2.2, "cm_fall_q63_mv": 6.6,
            "cm_fall_q63_drawn_mv": 11.3}
    for bit in range(6):
        weight = 2 ** bit
        tank[f"c_f{weight}_pf"] = 4.0 + 0.025 * weight
        tank[f"g_core_off_f{weight}_ms"] = 0.07 + 0.002 * weight
        tank[f"g_q{weight}_ms"] = -2.0 - 0.06 * weight
        tank[f"c_q{weight}_pf"] = 4.0 + 0.0001 * weight
        tank[f"cm_fall_q{weight}_mv"] = 2.2 + 0.07 * weight
    coupler = {"c_couple_f0_ff": 138.0, "g_cross_us": 121.0, "c_couple_f8_ff": 143.0, "c_couple_f16_ff": 148.0,
               "c_couple_f32_ff": 158.0, "g_cross_f8_us": 123.5, "g_cross_f16_us": 126.0, "g_cross_f32_us": 131.0,
               "c_ground_f0_ff": 22.3, "c_ground_f8_ff": 23.2, "c_ground_f16_ff": 24.2, "c_ground_f32_ff": 26.0,
               "g_ground_f0_us": 16.0, "g_ground_f8_us": 14.9, "g_ground_f16_us": 13.8, "g_ground_f32_us": 11.7}
    gm_in = {"gm_ms": 1.9, "c_out_ff": 15.0, "g_out_us": 92.0, "c_in_ff": 15.5, "g_in_us": 98.7, "in_1db_v": 1.0}
    gm_out = {"gm_ms": 1.0, "c_in_ff": 16.0, "g_in_us": 23.0, "in_1db_mv": 190.0}
    bias = {"vtail_v": 0.5, "vbin_v": 1.08, "vbout_v": 0.86, "i_in_ma": 3.6, "i_out_ma": 0.43}
    return {"tank_core": tank, "coupler": coupler, "gm_in": gm_in, "gm_out": gm_out, "bias": bias}


def test_tanh_falls_1_db_at_the_fitted_point():
    assert math.tanh(model.X_1DB) / model.X_1DB == pytest.approx(10 ** (-1 / 20), rel=1e-9)
    assert model.X_1DB == pytest.approx(0.6125, abs=1e-3)


def test_fit_takes_each_bit_as_a_difference_from_code_0():
    cards = model.fit(deck_figures(), 1.2).cards
    assert cards["tank"]["c0"] == pytest.approx(4.0e-12)
    assert cards["tank"]["cbit5"] == pytest.approx(0.8e-12)
    assert cards["tank"]["gbit3"] == pytest.approx(16e-6)
    assert cards["qarray"]["gbit4"] == pytest.approx(-0.96e-3)
    assert cards["qarray"]["g0"] == pytest.approx(-2.0e-3)
    assert cards["coupler"]["cbit5"] == pytest.approx(20e-15)
    assert cards["tank"]["vth"] == pytest.approx(0.6)


def test_coupler_load_to_ground_and_cross_conductance_follow_the_upper_bits():
    card = model.fit(deck_figures(), 1.2).cards["coupler"]
    assert card["cg0"] == pytest.approx(22.3e-15)
    assert card["cgbit3"] == pytest.approx(0.9e-15)
    assert card["cgbit5"] == pytest.approx(3.7e-15)
    assert card["gg0"] == pytest.approx(16.0e-6)
    assert card["ggbit4"] == pytest.approx(-2.2e-6)
    assert card["gxbit5"] == pytest.approx(10.0e-6)
    assert card["gx"] == pytest.approx(121.0e-6)


def test_gm_in_input_admittance_is_fitted():
    card = model.fit(deck_figures(), 1.2).cards["gm_in"]
    assert card["cin"] == pytest.approx(15.5e-15)
    assert card["gin"] == pytest.approx(98.7e-6)


def common_mode_figures(kcm):
    """Deck figures of an array that loses kcm of its conductance per volt of common-mode fall below vdd."""
    decks = deck_figures()
    tank = decks["tank_core"]
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        fall = 2.2 + 0.07 * code
        tank[f"cm_fall_q{code}_mv"] = fall
        tank[f"g_q{code}_ms"] = (-2.0 - 0.06 * code) * (1 - kcm * fall * 1e-3)
    tank["cm_fall_q63_drawn_mv"] = 2.2 + 0.07 * 63 + 5.6
    tank["g_q63_drawn_ms"] = (-2.0 - 0.06 * 63) * (1 - kcm * tank["cm_fall_q63_drawn_mv"] * 1e-3)
    return decks


@pytest.mark.parametrize("kcm", [0.5, 0.16])
def test_array_loses_its_fraction_per_volt_of_common_mode(kcm):
    card = model.fit(common_mode_figures(kcm), 1.2).cards["qarray"]
    assert card["kcm"] == pytest.approx(kcm, rel=1e-9)

    # each bit referred back to a common mode at vdd
    assert card["g0"] == pytest.approx(-2.0e-3, rel=1e-9)
    assert card["gbit5"] == pytest.approx(-0.06e-3 * 32, rel=1e-9)
    assert card["gbit0"] == pytest.approx(-0.06e-3, rel=1e-9)


def test_array_without_common_mode_effect_keeps_its_bits():
    card = model.fit(deck_figures(), 1.2).cards["qarray"]
    assert card["kcm"] == pytest.approx(0.0, abs=1e-12)
    assert card["gbit4"] == pytest.approx(-0.96e-3)


@pytest.mark.parametrize("drawn", [6.6, 4.0])
def test_fit_refuses_a_common_mode_that_did_not_fall(drawn):
    decks = common_mode_figures(0.5)
    decks["tank_core"]["cm_fall_q63_drawn_mv"] = drawn
    with pytest.raises(measure.MeasureError):
        model.fit(decks, 1.2)


@pytest.mark.parametrize("name", ["cm_fall_q8_mv", "g_q63_drawn_ms", "c_ground_f16_ff", "g_cross_f32_us", "g_in_us"])
def test_fit_refuses_a_missing_loaded_figure(name):
    decks = deck_figures()
    for figures in decks.values():
        figures.pop(name, None)
    with pytest.raises(measure.MeasureError):
        model.fit(decks, 1.2)


def test_fit_limits_each_transconductor_at_its_1_db_point():
    cards = model.fit(deck_figures(), 1.2).cards
    ilim = cards["gm_in"]["ilim"]
    assert ilim == pytest.approx(1.9e-3 * 1.0 / model.X_1DB)
    assert cards["gm_out"]["ilim"] == pytest.approx(1.0e-3 * 0.19 / model.X_1DB)
    assert cards["gm_in"]["iq"] == pytest.approx(3.6e-3)


def test_array_limit_matches_the_2_percent_point():
    cards = model.fit(deck_figures(), 1.2).cards
    # a tanh of that limit falls 2 % at 0.14 V, as the deck's array did
    ilim = cards["qarray"]["limit"] * 5.1e-3 / 2
    x = 6.0e-3 * 0.14 / ilim
    assert math.tanh(x) / x == pytest.approx(0.98, abs=1e-6)
    assert model.X_2PCT == pytest.approx(0.2479, abs=1e-3)


def test_array_conductance_adds_the_set_bits():
    fitted = model.fit(deck_figures(), 1.2)
    assert model.array_conductance(fitted, 0) == pytest.approx(-2.0e-3)
    assert model.array_conductance(fitted, 21) == pytest.approx(-2.0e-3 - 0.06e-3 * 21)


def test_fit_refuses_a_missing_figure():
    decks = deck_figures()
    del decks["tank_core"]["g_q16_ms"]
    with pytest.raises(measure.MeasureError):
        model.fit(decks, 1.2)


def test_cards_name_each_module():
    text = model.fit(deck_figures(), 1.2).text("tt")
    for module in model.MODULES:
        assert f".model {module}_model juleq_{module}" in text


def test_parse_figures_reads_echo_and_meas_lines():
    log = "gm_ms = 1.8696\nin_1db_v            =  1.022193e+00\nNote: no. of data rows : 3\n"
    assert model.parse_figures(log, "deck") == {"gm_ms": 1.8696, "in_1db_v": pytest.approx(1.022193)}


@pytest.mark.parametrize("log", ["", "Note: nothing here\n", "gm_ms = 1\ngm_ms = 2\n"])
def test_parse_figures_refuses_empty_and_conflicting_logs(log):
    with pytest.raises(ngspice.SimulationError):
        model.parse_figures(log, "deck")


def test_centre_and_gain_errors_are_model_less_transistors():
    assert model.centre_error_mhz(851.2e6, 850.0e6) == pytest.approx(1.2)
    assert model.centre_error_mhz(850.0e6, 851.2e6) == pytest.approx(-1.2)
    assert model.gain_error_db(9.2, 8.7) == pytest.approx(0.5)
    assert model.gain_error_db(8.7, 9.2) == pytest.approx(-0.5)


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert model.error_pct(20.0, 18.0) == pytest.approx(11.111, rel=1e-4)
    assert model.error_pct(18.0, 20.0) == pytest.approx(10.0)
