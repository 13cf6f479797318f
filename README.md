# JULEQ

JULEQ is an 850 MHz two-pole Q-enhanced LC bandpass filter for the preselect
and first-IF position of a sub-GHz receiver. It is built in IHP SG13G2 with
sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). Two
differential tanks, each around an off-core centre-tapped coil with a Q of 8,
are coupled by MIM capacitors whose value follows the frequency code, so that
the bandwidth holds over the tuning range. A digitally weighted array of
cross-coupled NMOS pairs cancels most of each tank's loss, so the pair gives
an 18 MHz 3 dB bandwidth from coils that alone would give about 100 MHz. The
design ports the coupled-resonator filter of Kuhn, Yanduru and Wyszynski
("Q-Enhanced LC Bandpass Filters for Integrated Wireless Applications",
IEEE Transactions on Microwave Theory and Techniques, 1998, Sections V and VI).

```
            ibias   fcode[5:0]  qcode[5:0]        (codes shared by both tanks)
              |        |            |
            bias ------+------------+--- tail gate, input and output gate bias
              |        |            |
 in_p/in_n -> gm_in -> tank 1 == coupler == tank 2 -> gm_out -> out_p/out_n -> mixer input
                       coil + core   (fcode3-5)  coil + core
                       (core = qarray + capbank)
```

## Results

The table gives the figures of the sign-off benches on the schematic (leaf
cells from xschem, levels above them in SPICE, coil as a lumped model, tank
feed and wire loads estimated), from one `signoff run signoff/juleq.toml`.
Each figure names its bench in parentheses and its corner in the column
heading. No figure comes from an extracted layout or from the model yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|
| lowest centre over the frequency codes (tune) | at most 825 | 782.2 | 749.0 | 747.3 | 821.9 | MHz |
| highest centre over the frequency codes (tune) | at least 875 | 924.9 | 886.2 | 885.5 | 970.1 | MHz |
| largest step between adjacent codes in 825 to 875 MHz (tune) | at most 3 | 2.48 | 2.71 | 2.75 | 2.22 | MHz |
| 3 dB bandwidth at the trimmed codes (passband) | 16 to 20 | 18.30 | 18.91 | 18.71 | 16.95 | MHz |
| passband ripple (passband) | at most 2 | 0.55 | 0.57 | 0.52 | 0.00 | dB |
| fall of the ringing after a kick (passband) | at least 10 | 50.9 | 54.1 | 52.4 | 57.6 | dB |
| dynamic range in 1 MHz (dr) | at least 65 (70 stretch) | 68.2 | 67.3 | 69.8 | 69.9 | dB |
| blocker margin at 100 MHz offset (blocker) | at least 18 | 19.35 | 18.54 | 19.92 | 18.83 | dB |
| supply power at the trimmed codes (power) | at most 14 | 11.35 |  |  |  | mW |
| selectivity after a supply ramp (function) | at least 30 | 42.0 | 42.0 | 41.6 | 40.9 | dB |
| bandwidth trimmed for 825 MHz (edges, own row) | 16 to 20 | 17.81 | 17.86 | 17.94 | 16.68 | MHz |
| bandwidth trimmed for 875 MHz (edges, own row) | 16 to 20 | 19.01 | 19.20 | 19.02 | 18.27 | MHz |
| centre trimmed for 825 MHz (edges, own row) | at most 826.5 | 825.1 | 824.0 | 825.7 | 825.1 | MHz |
| centre trimmed for 875 MHz (edges, own row) | at least 873.5 | 874.1 | 874.0 | 874.5 | 874.9 | MHz |

Over ten fixed-seed mismatch samples at tt, each trimmed, the bandwidth lies
between 17.95 and 18.44 MHz (passband), the ripple is at most 0.99 dB
(passband), and the supply rejection is at least 37.8 dB against a limit of
30 dB (psr). The model's agreement with the transistors has no figure, because
the Verilog-A model is not built yet.

In band, the output tank's Q array compresses first. At the output 1 dB
point tank 2 has lost 0.69 to 0.76 dB of gain, tank 1 up to 0.24 dB,
and the output transconductor with the mixer load takes the rest (dr, every
corner).

## What you need

| tool | used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | device models and xschem symbols |
| ngspice 45 with the kit's OSDI models | every simulation |
| xschem | netlists of the leaf cells |
| Python 3.11 with numpy and pytest | benches, trim and measurement code |
| `signoff` | sign-off of every row of the specification |

`signoff` is the project's sign-off command. It runs the benches at every
corner of the specification and holds each figure to its limit. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`.

## Running it

Two commands do all the set-up on a fresh machine. The first runs the whole
filter at the typical corner (trim, passband and the two-tone check after a
supply ramp) and prints its figures. The second runs the unit tests.

```
make typical
make test
```

`make bench BENCH=blocker CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off, which takes about 15 minutes on
eight cores.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: `qarray`, `capbank`, `coupler`, `gm_in`, `gm_out`, `bias` |
| `spice/` | levels above the leaves: `coil`, `tank_core`, `tank`, `juleq` |
| `benches/` | the mixer-input load that every bench drives |
| `juleq/` | trim, measurements, ngspice runner and benches (`python3 -m juleq.bench NAME`) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement and trim code |
| `doc/` | datasheet, design review and design notes |
