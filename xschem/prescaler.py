"""Prescaler schematic writer"""

from pathlib import Path

OUT = Path(__file__).resolve().parent / "prescaler.sch"

PINS = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "en"), ("opin", "osc_div"), ("iopin", "vdd"), ("iopin", "vss")]


def nmos(name, d, g, s, w, l, ng, note):
    return ("nmos", name, dict(d=d, g=g, s=s), dict(w=w, l=l, ng=ng), note)


def pmos(name, d, g, s, w, l, ng, note):
    return ("pmos", name, dict(d=d, g=g, s=s), dict(w=w, l=l, ng=ng), note)


def res(name, p, m, w, l, note):
    return ("res", name, dict(p=p, m=m), dict(w=w, l=l), note)


def cap(name, p, m, w, l, note):
    return ("cap", name, dict(p=p, m=m), dict(w=w, l=l), note)


def flipflop(stage, clock, clockb, gate, inverter, nand, note):
    """One static divide-by-2 flip-flop, cleared by en, as rows of devices."""
    m, mb, mf, sl, sb, q, n = (f"{node}{stage}" for node in ("m", "mb", "mf", "s", "sb", "q", "n"))
    wide, narrow = inverter
    return [
        [nmos(f"NF{stage}A", q, clockb, m, gate, "0.13u", 1, f"master input gate{note}"),
         pmos(f"PF{stage}A", q, clock, m, gate, "0.13u", 1, f"as NF{stage}A"),
         pmos(f"PF{stage}B", mb, m, "vdd", wide, "0.13u", 1, "master inverter, 2:1\nfor equal edges"),
         nmos(f"NF{stage}B", mb, m, "vss", narrow, "0.13u", 1, "master inverter, 2:1"),
         pmos(f"PF{stage}C", mf, mb, "vdd", "0.5u", "0.13u", 1, "keeper, minimum: its gate\nis shut while m is written"),
         nmos(f"NF{stage}C", mf, mb, "vss", "0.3u", "0.13u", 1, "keeper, minimum"),
         nmos(f"NF{stage}D", mf, clock, m, "0.3u", "0.13u", 1, "keeper gate, minimum"),
         pmos(f"PF{stage}D", mf, clockb, m, "0.5u", "0.13u", 1, "keeper gate, minimum")],
        [nmos(f"NF{stage}E", mb, clock, sl, gate, "0.13u", 1, f"slave input gate,\nas NF{stage}A"),
         pmos(f"PF{stage}E", mb, clockb, sl, gate, "0.13u", 1, f"slave input gate,\nas NF{stage}A"),
         pmos(f"PF{stage}F", sb, sl, "vdd", nand[0], "0.13u", 1, "NAND with en clears q with\nen low; in parallel, so narrow"),
         pmos(f"PF{stage}G", sb, "en", "vdd", nand[0], "0.13u", 1, f"NAND with en, as PF{stage}F"),
         nmos(f"NF{stage}F", sb, sl, n, nand[1], "0.13u", 1, "NAND, stacked so twice\nthe inverter's width"),
         nmos(f"NF{stage}G", n, "en", "vss", nand[1], "0.13u", 1, f"NAND, as NF{stage}F")],
        [pmos(f"PF{stage}H", q, sb, "vdd", wide, "0.13u", 1, "output inverter, 2:1, drives\nthe next clock gates"),
         nmos(f"NF{stage}H", q, sb, "vss", narrow, "0.13u", 1, "output inverter, 2:1"),
         nmos(f"NF{stage}J", q, clockb, sl, "0.3u", "0.13u", 1, "slave keeper gate, minimum"),
         pmos(f"PF{stage}J", q, clock, sl, "0.5u", "0.13u", 1, "slave keeper gate, minimum")],
    ]


SECTIONS = [
    ("enable", [[
        pmos("PEN", "enb", "en", "vdd", "1u", "0.13u", 1, "enable inverter, drives\nonly two small gates"),
        nmos("NEN", "enb", "en", "vss", "0.5u", "0.13u", 1, "enable inverter, 2:1"),
    ]]),
    ("bias", [[
        nmos("NR1", "nb", "nb", "vss", "2u", "0.5u", 1, "reference diode, the 2 um\nunit of every tail, 23 uA"),
        nmos("NR2", "pb", "nb", "rr", "8u", "0.5u", 4, "4 units: the loop sets\ngm of NR1 near 1/RR"),
        res("RR", "rr", "vss", "1u", "30u", "about 7.8 kOhm,\nabout 16 uA in the loop"),
        pmos("PR1", "pb", "pb", "vdd", "4u", "0.5u", 2, "mirror diode, long\nfor matching"),
        pmos("PR2", "nb", "pb", "vdd", "4u", "0.5u", 2, "returns the loop\ncurrent to NR1"),
    ], [
        pmos("PST", "st", "enb", "vdd", "0.5u", "0.13u", 1, "opens the start leak\nwhile en is high"),
        res("RST", "st", "nb", "0.5u", "200u", "about 100 kOhm, 7 uA\nstart leak into nb"),
        nmos("NOFF", "nb", "enb", "vss", "0.5u", "0.13u", 1, "holds nb at vss when\nen is low: tails off"),
        pmos("POFF", "pb", "en", "vdd", "0.5u", "0.13u", 1, "holds pb at vdd when\nen is low"),
    ]]),
    ("input coupling", [[
        cap("CP", "inp", "gp", "7u", "7u", "75 fF, passes about 0.75\nof the tank swing to gp"),
        res("RP", "gp", "fp", "0.5u", "300u", "about 150 kOhm gate bias,\nabout 4 uS at inp"),
        cap("CXP", "gp", "o1p", "1.2u", "1.2u", "2.3 fF, cancels Cgd of N1P\nand takes 6 uS off inp"),
        cap("CN", "inn", "gn", "7u", "7u", "75 fF, passes about 0.75\nof the tank swing to gn"),
        res("RN", "gn", "fn", "0.5u", "300u", "about 150 kOhm gate bias,\nabout 4 uS at inn"),
        cap("CXN", "gn", "o1n", "1.2u", "1.2u", "2.3 fF, cancels Cgd of N1N\nand takes 6 uS off inn"),
    ]]),
    ("offset loop", [[
        res("RFP", "o2n", "fp", "0.5u", "300u", "about 150 kOhm, returns\no2n to gp"),
        res("RFN", "o2p", "fn", "0.5u", "300u", "about 150 kOhm, returns\no2p to gn"),
        cap("CF", "fp", "fn", "12u", "12u", "220 fF across: 2.4 MHz pole,\n50 deg margin at loop gain 9"),
    ]]),
    ("first stage", [[
        nmos("N1P", "o1n", "gp", "t1", "8u", "0.13u", 4, "8 um for gm/I near 14\nat 55 uA a side"),
        nmos("N1N", "o1p", "gn", "t1", "8u", "0.13u", 4, "8 um for gm/I near 14\nat 55 uA a side"),
        res("R1P", "vdd", "o1p", "1u", "20u", "about 5.2 kOhm, 0.29 V\ndrop, gain near 4 at DC"),
        res("R1N", "vdd", "o1n", "1u", "20u", "about 5.2 kOhm, 0.29 V\ndrop, gain near 4 at DC"),
        nmos("N1T", "t1", "nb", "vss", "10u", "0.5u", 5, "110 uA tail, 5 units"),
    ]]),
    ("second stage", [[
        nmos("N2P", "o2n", "o1p", "t2", "8u", "0.13u", 4, "as the first stage"),
        nmos("N2N", "o2p", "o1n", "t2", "8u", "0.13u", 4, "as the first stage"),
        res("R2P", "vdd", "o2p", "1u", "20u", "about 5.2 kOhm, as R1P"),
        res("R2N", "vdd", "o2n", "1u", "20u", "about 5.2 kOhm, as R1N"),
        nmos("N2T", "t2", "nb", "vss", "10u", "0.5u", 5, "110 uA tail, 5 units"),
    ]]),
    ("third stage", [[
        nmos("N3P", "o3n", "o2p", "t3", "8u", "0.13u", 4, "as the first stage"),
        nmos("N3N", "o3p", "o2n", "t3", "8u", "0.13u", 4, "as the first stage"),
        res("R3P", "vdd", "o3p", "1u", "20u", "about 5.2 kOhm, as R1P"),
        res("R3N", "vdd", "o3n", "1u", "20u", "about 5.2 kOhm, as R1N"),
        nmos("N3T", "t3", "nb", "vss", "10u", "0.5u", 5, "110 uA tail, 5 units:\nswitches the converter fully"),
    ]]),
    ("converter", [[
        nmos("NCP", "cm", "o3p", "tc", "2u", "0.13u", 1, "small: o3 switches it\nfully, and o3 stays light"),
        nmos("NCN", "co", "o3n", "tc", "2u", "0.13u", 1, "small: o3 switches it\nfully, and o3 stays light"),
        pmos("PCD", "cm", "cm", "vdd", "2u", "0.13u", 1, "mirror diode, short\nfor speed"),
        pmos("PCO", "co", "cm", "vdd", "2.5u", "0.13u", 1, "25 % above PCD, so co\nrests high with no input"),
        nmos("NCT", "tc", "nb", "vss", "5u", "0.5u", 1, "60 uA tail, 2.5 units"),
        pmos("PCOFF", "co", "en", "vdd", "0.5u", "0.13u", 1, "holds co high when en\nis low, so clk is low"),
    ], [
        nmos("NDP", "dm", "o3n", "td", "2u", "0.13u", 1, "mirrored copy of NCP"),
        nmos("NDN", "cob", "o3p", "td", "2u", "0.13u", 1, "mirrored copy of NCN"),
        pmos("PDD", "dm", "dm", "vdd", "2u", "0.13u", 1, "copy of PCD"),
        pmos("PDO", "cob", "dm", "vdd", "2.5u", "0.13u", 1, "copy of PCO"),
        nmos("NDT", "td", "nb", "vss", "5u", "0.5u", 1, "copy of NCT"),
        pmos("PDOFF", "cob", "en", "vdd", "0.5u", "0.13u", 1, "copy of PCOFF"),
    ], [
        pmos("PJ", "j", "cob", "vdd", "2u", "0.13u", 1, "loads cob as PK1 loads co"),
        nmos("NJ", "j", "cob", "vss", "1u", "0.13u", 1, "loads cob as NK1 loads co"),
    ]]),
    ("clock driver", [[
        pmos("PK1", "k1", "co", "vdd", "2u", "0.13u", 1, "small, to keep co light"),
        nmos("NK1", "k1", "co", "vss", "1u", "0.13u", 1, "small, to keep co light"),
        pmos("PK2", "k2", "k1", "vdd", "4u", "0.13u", 2, "fan-out of two"),
        nmos("NK2", "k2", "k1", "vss", "2u", "0.13u", 1, "fan-out of two"),
        pmos("PK3", "clk", "k2", "vdd", "4u", "0.13u", 2, "drives the first flip-flop\nwith 35 ps edges"),
        nmos("NK3", "clk", "k2", "vss", "2u", "0.13u", 1, "drives the first flip-flop\nwith 35 ps edges"),
    ], [
        pmos("PK4", "clkb", "clk", "vdd", "2u", "0.13u", 1, "local clkb, one gate later\nthan clk, 2:1"),
        nmos("NK4", "clkb", "clk", "vss", "1u", "0.13u", 1, "local clkb, 2:1"),
    ]]),
    ("divide by 2, 1.1 GHz clock",
     flipflop(1, "clk", "clkb", "1u", ("2u", "1u"), ("1u", "2u"), ",\n1 um for 1.1 GHz at ss_hot")),
    ("divide by 2, 550 MHz clock",
     flipflop(2, "q1", "sb1", "0.5u", ("1u", "0.5u"), ("0.5u", "1u"), ",\nhalf the first stage")),
    ("divide by 2, 275 MHz clock",
     flipflop(3, "q2", "sb2", "0.5u", ("1u", "0.5u"), ("0.5u", "1u"), ",\nas the second stage")),
    ("output", [[
        pmos("PO1", "ob", "q3", "vdd", "1u", "0.13u", 1, "light load on q3"),
        nmos("NO1", "ob", "q3", "vss", "0.5u", "0.13u", 1, "light load on q3"),
        pmos("PO2", "osc_div", "ob", "vdd", "4u", "0.13u", 2, "about 75 ps edges\ninto 30 fF"),
        nmos("NO2", "osc_div", "ob", "vss", "2u", "0.13u", 1, "about 75 ps edges\ninto 30 fF"),
    ]]),
]

NOTES = [
    ("The bias is a constant-gm loop, so the gain of each CML stage follows R1P/RR and holds\n"
     "over the corners. RST leaks a few uA into nb to remove the loop's zero-current state."),
    ("The converter is built twice, mirrored, so that o3p and o3n carry the same load. A single\n"
     "5T stage loads them unequally, and the common mode that results reaches inp and inn as\n"
     "conductances that differ by 5 uS."),
    ("RFP, RFN and CF return the low-passed o2 to the input gates, which cancels the offset of\n"
     "the first two stages. The gates therefore sit at the common mode of o2, about 0.3 V below vdd."),
    "With en low every tail is off, co is held high, clk is low and the NAND gates clear q1 to q3.",
]


def placed(kind, name, pins, size, note, x, y, counter):
    lines = []
    if kind in ("nmos", "pmos"):
        symbol = f"sg13g2_pr/sg13_lv_{kind}.sym"
        body = "vss" if kind == "nmos" else "vdd"
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nw={size['w']}\nl={size['l']}\nng={size['ng']}\n"
                     f"m=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}")
        top, bottom = (pins["d"], pins["s"]) if kind == "nmos" else (pins["s"], pins["d"])
        wires = [((x + 20, y - 30), (x + 20, y - 50), top, 1),
                 ((x + 20, y + 30), (x + 20, y + 50), bottom, 1),
                 ((x + 20, y), (x + 80, y), body, 1)]
        gate = (x - 20, y)
    else:
        if kind == "res":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={size['w']}\nl={size['l']}\n"
                         f"b=0\nm=1\nbody=vss\nmodel=rppd\nspiceprefix=X\n}}")
        else:
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nw={size['w']}\nl={size['l']}\n"
                         f"m=1\nmodel=cap_cmim\nspiceprefix=X\n}}")
        wires = [((x, y - 30), (x, y - 50), pins["p"], 1), ((x, y + 30), (x, y + 50), pins["m"], 1)]
        gate = None
    for start, end, net, flip in wires:
        lines.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}")
        counter[0] += 1
        lines.append(f"C {{lab_pin.sym}} {end[0]} {end[1]} 0 {flip} {{name=l{counter[0]} sig_type=std_logic lab={net}}}")
    if gate:
        counter[0] += 1
        lines.append(f"C {{lab_pin.sym}} {gate[0]} {gate[1]} 0 0 {{name=l{counter[0]} sig_type=std_logic lab={pins['g']}}}")
    lines.append(f"T {{{note}}} {x - 60} {y + 78} 0 0 0.2 0.2 {{}}")
    return lines


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Prescaler} 0 -120 0 0 0.6 0.6 {}",
             "T {Written by xschem/prescaler.py from its device list: edit the list and run it again} "
             "0 -70 0 0 0.25 0.25 {}"]
    for index, (kind, net) in enumerate(PINS):
        lines.append(f"C {{{kind}.sym}} 80 {30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    for index, note in enumerate(NOTES):
        lines.append(f"T {{{note}}} 2600 {-60 + 110 * index} 0 0 0.25 0.25 {{}}")
    counter = [0]
    y = 0
    for title, rows in SECTIONS:
        lines.append(f"T {{{title}}} 180 {y + 70} 0 0 0.3 0.3 {{}}")
        for row in rows:
            for column, device in enumerate(row):
                kind, name, pins, size, note = device
                lines += placed(kind, name, pins, size, note, 480 + 340 * column, y + 80, counter)
            y += 250
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT} with {sum(len(row) for _, rows in SECTIONS for row in rows)} devices")


if __name__ == "__main__":
    main()
