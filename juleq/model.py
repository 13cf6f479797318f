"""Verilog-A model of the filter"""

import dataclasses
import math
import re

import numpy as np

from . import circuit, measure, ngspice, trimming

MODEL = ngspice.ROOT / "model" / "juleq_model.spice"
OSDI = ngspice.ROOT / "build" / "model"
DECKS = ("tank_core", "coupler", "gm_in", "gm_out", "bias")
MODULES = ("tank", "qarray", "coupler", "gm_in", "gm_out", "bias")

# Q codes below the trim for the sensitive comparison
BELOW = 8

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def tanh_drop(drop):
    """x at which tanh(x)/x has fallen by the fraction drop."""
    low, high = 1e-6, 3.0
    for _ in range(80):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 1 - drop:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# A tanh transconductor's input 1 dB point is X_1DB * ilim / gm; the array's limit is fitted at its 2 % point
X_1DB = tanh_drop(1 - 10 ** (-1 / 20))
X_2PCT = tanh_drop(0.02)


# Block decks

def parse_figures(log, where):
    """name = value lines that a deck printed. A name printed twice with two values is an error."""
    figures = {}
    for name, value in FIGURE.findall(log):
        number = float(value)
        if name in figures and figures[name] != number:
            raise ngspice.SimulationError(f"{where} printed {name} twice ({figures[name]} and {number})")
        figures[name] = number
    if not figures:
        raise ngspice.SimulationError(f"{where} printed no figures")
    return figures


def block_figures(setup, name):
    """Run one block deck of benches/ at the setup's corner, on the setup's cells, and return its figures."""
    text = (ngspice.ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ngspice.ROOT))
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body.rstrip(), flags=re.M | re.I)
    log = ngspice.run(setup, f"deck_{name}", body, upper_levels=False, title=title)
    figures = parse_figures(log, f"benches/{name}.sp")
    trimming.say(f"model: {name} deck printed {len(figures)} figures")
    return figures


def needed(figures, deck, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"the {deck} deck printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# Fit

@dataclasses.dataclass
class Fit:
    """Model cards by module, each a dict of parameter values in SI units."""
    cards: dict

    def text(self, corner):
        lines = [f"* model cards fitted from the block decks at {corner}"]
        for module in MODULES:
            values = [f"{name}={value:.6g}" for name, value in self.cards[module].items()]
            lines.append(f".model {module}_model juleq_{module}")
            lines += ["+ " + " ".join(values[start:start + 4]) for start in range(0, len(values), 4)]
        return "\n".join(lines) + "\n"


def fit(decks, vdd):
    """Model parameters from the block decks' figures at one corner."""
    tank, coupler, gm_in, gm_out, bias = (decks[name] for name in DECKS)
    weights = [2 ** bit for bit in range(6)]
    threshold = {"vth": vdd / 2}

    # bank capacitance and loss at each single frequency bit
    c_f0, g_off, c_side = needed(tank, "tank_core", ["c_f0_pf", "g_core_off_ms", "c_tp_ff"])
    c_bits = needed(tank, "tank_core", [f"c_f{weight}_pf" for weight in weights])
    g_bits = needed(tank, "tank_core", [f"g_core_off_f{weight}_ms" for weight in weights])
    bank = {"c0": c_f0 * 1e-12, "g0": g_off * 1e-3, "cside": c_side * 1e-15}
    bank |= {f"cbit{bit}": (c_bits[bit] - c_f0) * 1e-12 for bit in range(6)}
    bank |= {f"gbit{bit}": (g_bits[bit] - g_off) * 1e-3 for bit in range(6)}

    # fraction of the array's conductance lost per volt that the tank's common mode falls below vdd
    g_live, g_drawn = needed(tank, "tank_core", ["g_q63_ms", "g_q63_drawn_ms"])
    fall_live, fall_drawn = (value * 1e-3 for value in needed(tank, "tank_core", ["cm_fall_q63_mv", "cm_fall_q63_drawn_mv"]))
    if fall_drawn <= fall_live:
        raise measure.MeasureError(f"the tank_core deck's common mode did not fall with current drawn "
                                   f"({fall_live * 1e3:.3f} and {fall_drawn * 1e3:.3f} mV below vdd)")
    ratio = g_drawn / g_live
    kcm = (1 - ratio) / (fall_drawn - ratio * fall_live)

    # array conductance at each single Q bit, referred to a common mode at vdd, and its capacitance
    g_q0, c_q0, i_q0, i_step = needed(tank, "tank_core", ["g_q0_ms", "c_q0_pf", "i_tail_q0_ma", "i_step_ua"])
    falls = needed(tank, "tank_core", [f"cm_fall_q{code}_mv" for code in [0] + weights])
    g_q = needed(tank, "tank_core", [f"g_q{weight}_ms" for weight in weights])
    referred = [value * 1e-3 / (1 - kcm * fall * 1e-3) for value, fall in zip([g_q0] + g_q, falls)]
    c_q = needed(tank, "tank_core", [f"c_q{weight}_pf" for weight in weights])
    g_q63, i_q63, v_2pct = needed(tank, "tank_core", ["g_dc_q63_ms", "i_tail_q63_ma", "array_2pct_v"])
    limit = (abs(g_q63) * 1e-3 * v_2pct / X_2PCT) / (i_q63 * 1e-3 / 2)
    array = {"g0": referred[0], "i0": i_q0 * 1e-3, "istep": i_step * 1e-6, "limit": limit, "kcm": kcm}
    array |= {f"gbit{bit}": referred[bit + 1] - referred[0] for bit in range(6)}
    array |= {f"cbit{bit}": (c_q[bit] - c_q0) * 1e-12 for bit in range(6)}

    # coupling, cross conductance and each side's load to ground, at fcode 0 and with each of bits 3 to 5
    upper = [2 ** bit for bit in (3, 4, 5)]
    c_c0, g_cross, c_g0, g_g0 = needed(coupler, "coupler", ["c_couple_f0_ff", "g_cross_us", "c_ground_f0_ff",
                                                            "g_ground_f0_us"])
    c_cbits = needed(coupler, "coupler", [f"c_couple_f{weight}_ff" for weight in upper])
    g_xbits = needed(coupler, "coupler", [f"g_cross_f{weight}_us" for weight in upper])
    c_gbits = needed(coupler, "coupler", [f"c_ground_f{weight}_ff" for weight in upper])
    g_gbits = needed(coupler, "coupler", [f"g_ground_f{weight}_us" for weight in upper])
    coupling = {"c0": c_c0 * 1e-15, "gx": g_cross * 1e-6, "cg0": c_g0 * 1e-15, "gg0": g_g0 * 1e-6}
    for bit, c_couple, g_x, c_g, g_g in zip((3, 4, 5), c_cbits, g_xbits, c_gbits, g_gbits):
        coupling |= {f"cbit{bit}": (c_couple - c_c0) * 1e-15, f"gxbit{bit}": (g_x - g_cross) * 1e-6,
                     f"cgbit{bit}": (c_g - c_g0) * 1e-15, f"ggbit{bit}": (g_g - g_g0) * 1e-6}

    # transconductors, limited where their 1 dB points are
    gm, c_out, g_out, c_in, g_in, in_1db = needed(gm_in, "gm_in", ["gm_ms", "c_out_ff", "g_out_us", "c_in_ff",
                                                                   "g_in_us", "in_1db_v"])
    input_stage = {"gm": gm * 1e-3, "ilim": gm * 1e-3 * in_1db / X_1DB, "cout": c_out * 1e-15, "gout": g_out * 1e-6,
                   "cin": c_in * 1e-15, "gin": g_in * 1e-6}
    gm, c_in, g_in, in_1db = needed(gm_out, "gm_out", ["gm_ms", "c_in_ff", "g_in_us", "in_1db_mv"])
    output_stage = {"gm": gm * 1e-3, "ilim": gm * 1e-3 * in_1db * 1e-3 / X_1DB, "cin": c_in * 1e-15, "gin": g_in * 1e-6}

    # bias voltages, and the quiescent currents that the next stages need for their operating points
    vtail, vbin, vbout, i_in, i_out = needed(bias, "bias", ["vtail_v", "vbin_v", "vbout_v", "i_in_ma", "i_out_ma"])
    biasing = {"vtail": vtail, "vbin": vbin, "vbout": vbout}
    input_stage["iq"] = i_in * 1e-3
    output_stage["iq"] = i_out * 1e-3

    cards = {"tank": bank | threshold, "qarray": array | threshold, "coupler": coupling | threshold,
             "gm_in": input_stage, "gm_out": output_stage, "bias": biasing}
    return Fit(cards=cards)


def array_conductance(fitted, qcode):
    """The model's small-signal array conductance at a Q code with the tank's common mode at vdd, in S."""
    card = fitted.cards["qarray"]
    return card["g0"] + sum(card[f"gbit{bit}"] for bit, level in enumerate(circuit.bits(qcode)) if level)


def model_setup(setup, fitted, folder=None):
    """A setup whose cells are the model's, with the fitted cards, in a folder of its own."""
    folder = folder or setup.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    absent = [str(OSDI / f"{module}.osdi") for module in MODULES if not (OSDI / f"{module}.osdi").exists()]
    if absent:
        raise ngspice.SimulationError(f"model not compiled ({', '.join(absent)}); run make model")
    netlist = folder / "model_cells.spice"
    netlist.write_text(MODEL.read_text() + "\n" + fitted.text(setup.corner))
    return dataclasses.replace(setup, folder=folder, netlist=netlist)


# Bench

def bandwidth_at(filt, fcode, qcode):
    response = filt.respond(fcode, qcode)
    low, high = measure.band_edges(response.freq, np.abs(response.out))
    return high - low, (low + high) / 2


def gain_at(filt, fcode, qcode):
    """Peak gain in dB from the source's EMF to the mixer output."""
    response = filt.respond(fcode, qcode)
    return measure.db(measure.peak(response.freq, np.abs(response.out))[1])


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def centre_error_mhz(model, transistors):
    """The model's centre less the transistors', signed, in MHz."""
    return (model - transistors) / 1e6


def gain_error_db(model, transistors):
    """The model's peak gain less the transistors', signed, in dB."""
    return model - transistors


def run(setup):
    """Fit the model at the corner, trim the transistors, and compare the bandwidths at their codes."""
    decks = {name: block_figures(setup, name) for name in DECKS}
    fitted = fit(decks, setup.vdd)
    modelled = model_setup(setup, fitted)

    # transistors, trimmed on AC as every bench without a kick row trims them
    with circuit.Filter(setup, span=circuit.SPAN, log=trimming.say) as filt:
        result, _ = trimming.trimmed(setup, filt, None)
        below = max(result.qcode - BELOW, 0)
        bw_below, _ = bandwidth_at(filt, result.fcode, below)
        gain = gain_at(filt, result.fcode, result.qcode)

    # model at the transistors' codes, then its own trim
    with circuit.Filter(modelled, span=circuit.SPAN, log=trimming.say) as filt:
        model_bw, model_centre = bandwidth_at(filt, result.fcode, result.qcode)
        model_bw_below, _ = bandwidth_at(filt, result.fcode, below)
        model_gain = gain_at(filt, result.fcode, result.qcode)
        own, _ = trimming.trimmed(modelled, filt)

    trimming.say(f"model: transistors {result.bandwidth / 1e6:.2f} MHz, model {model_bw / 1e6:.2f} MHz at fcode "
              f"{result.fcode} qcode {result.qcode}; at qcode {below} {bw_below / 1e6:.2f} and {model_bw_below / 1e6:.2f} MHz")
    trimming.figure("fcode", result.fcode)
    trimming.figure("qcode", result.qcode)
    trimming.figure("bw_mhz", result.bandwidth / 1e6)
    trimming.figure("model_bw_mhz", model_bw / 1e6)
    trimming.figure("bw_error_pct", error_pct(model_bw, result.bandwidth))
    trimming.figure("centre_mhz", result.centre / 1e6)
    trimming.figure("model_centre_mhz", model_centre / 1e6)
    trimming.figure("centre_error_mhz", centre_error_mhz(model_centre, result.centre))
    trimming.figure("below_qcode", below)
    trimming.figure("bw_below_mhz", bw_below / 1e6)
    trimming.figure("model_bw_below_mhz", model_bw_below / 1e6)
    trimming.figure("bw_error_below_pct", error_pct(model_bw_below, bw_below))
    trimming.figure("model_fcode", own.fcode)
    trimming.figure("model_qcode", own.qcode)
    trimming.figure("model_trim_bw_mhz", own.bandwidth / 1e6)
    trimming.figure("model_array_ms", array_conductance(fitted, result.qcode) * 1e3)
    trimming.figure("gain_db", gain)
    trimming.figure("model_gain_db", model_gain)
    trimming.figure("gain_error_db", gain_error_db(model_gain, gain))
    trimming.figure("model_gm_in_ms", fitted.cards["gm_in"]["gm"] * 1e3)
    trimming.figure("model_gm_in_limit_ma", fitted.cards["gm_in"]["ilim"] * 1e3)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Fit the model's cards from the block decks at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/model/fit")
    parser.add_argument("--out", help="write the cards here, else print them")
    args = parser.parse_args(argv)
    setup = ngspice.from_corner(args.corner, f"{args.folder}/{args.corner}")
    fitted = fit({name: block_figures(setup, name) for name in DECKS}, setup.vdd)
    text = fitted.text(args.corner)
    if args.out:
        header = (f"* JULEQ model cards at {args.corner}, for running the model by hand\n"
                  f"* Generated by make model-cards (python3 -m juleq.model --corner {args.corner}) from the block\n"
                  f"* decks on the extracted tank core. Do not edit.\n")
        with open(args.out, "w") as file:
            file.write(header + text)
        trimming.say(f"model: wrote {args.out}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
