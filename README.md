# JULEQ

JULEQ is an 850 MHz two-pole Q-enhanced LC bandpass filter for the preselect
and first-IF position of a sub-GHz receiver. It is built in IHP SG13G2 with
sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). Two
differential tanks, each around an off-core centre-tapped coil with a Q of 8,
are coupled by a pair of MIM capacitors. A digitally weighted array of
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
 in_p/in_n -> gm_in -> tank 1 ==Cc== tank 2 -> gm_out -> out_p/out_n -> mixer input
                       coil + core        coil + core
                       (core = qarray + capbank)
```

## Results

The table gives the figures of the sign-off benches on the schematic (leaf
cells from xschem, levels above them in SPICE, coil as a lumped model, tank
feed and wire loads estimated). Each figure names its bench and corner.
Figures at the other corners and over mismatch are in `doc/datasheet.rst`.

RESULTS_TABLE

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
`make signoff` runs the whole sign-off, which takes about half an hour on
eight cores.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: `qarray`, `capbank`, `gm_in`, `gm_out`, `bias` |
| `spice/` | levels above the leaves: `coil`, `tank_core`, `tank`, `juleq` |
| `benches/` | the mixer-input load that every bench drives |
| `juleq/` | trim, measurements, ngspice runner and benches (`python3 -m juleq.bench NAME`) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement and trim code |
| `doc/` | datasheet, design review and design notes |
