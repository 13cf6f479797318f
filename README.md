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
  ref_clk  start track  target[15:0] q_back[2:0]  manual fcode_pin qcode_pin
     |       |     |         |            |          |        |         |
  +--+-------+-----+---------+------------+----------+--------+---------+--+
  |                        tuner (rtl/tuner.sv)                             |
  +--+--------------------+------------------^------------+----------------+
     | cal_en             | master codes     | osc_div    | fcode, qcode (held), busy -> pd
     |                    v                  |            |
     +----------> master (third drawn  ----> prescaler    |
     |            core, coil, copies of      (limiter     |
     |            the filter's loads)        with         |
     |                    ^                  hysteresis,  |
     |                    | vtailm, vbin,    /8)          |
     |                    | vbout                         |
     v                    |                               v
  juleq, the filter, whose bias cell feeds the master beside it:

            ibias   fcode[5:0]  qcode[5:0]        (codes shared by both tanks)
              |        |            |
            bias ------+------------+--- tail gate (through the power-down, off while pd),
              |        |            |    input and output gate bias, and the master's
              |        |            |    tail gate (vtailm) while cal_en
              |        |            |
 in_p/in_n -> gm_in -> tank 1 == coupler == tank 2 -> gm_out -> out_p/out_n -> mixer input
                       coil + core   (fcode3-5)  coil + core
                       (core = qarray + capbank, drawn once, used three times)
```

The tank core (one tank's Q array and capacitor bank) is drawn by a Magic
script from the kit's device generators, and every bench simulates its
extraction in both filter tanks and in the master. The other leaves
(coupler, gm_in, gm_out, bias, power_down, prescaler) stay schematic.

The filter's Q code must follow temperature, so the IP tunes itself on the
chip. A third copy of the tank core, the master, runs only while `cal_en`
is high, in a receive gap, because it oscillates in band. It is a cell of
its own beside `juleq`, which brings out its bias cell's `cal_en` input and
the master's tail gate and gate biases (`vtailm`, `vbin`, `vbout`), so that
the master runs from the filter's own bias cell. A prescaler divides
its oscillation by 8, and the tuner, synthesisable SystemVerilog clocked by a
26 MHz reference, counts the divided clock in windows to find the master's
frequency code for the channel and the lowest Q code at which the master
oscillates. It then writes the filter's frequency code and a Q code
`q_back` below that threshold on one reference edge. A `track` request
repeats the threshold search alone as temperature moves. While the tuner
is busy, its `busy` output holds `juleq`'s `pd` pin high, which switches
every tail of the filter off, so that the master runs in the filter's place
and the IP stays within its 14 mW. Outside calibration the master and
prescaler draw no current and no tuner register changes.

## Results

The table gives the figures of the sign-off benches with the tank core
extracted from its layout in both filter tanks and in the master
(capacitance only, parallel fingers merged), the other leaves from their
xschem schematics, the levels above them in SPICE and the coil as a lumped
model. They come from one run of `.ci/run` on a clean clone at commit
c2bf633, and the tuned and tuned_blocker rows from the same run at commit
dc670d2, which runs `signoff run` on `signoff/tank_core.toml` and on
`signoff/juleq.toml`, both SIGNOFF PASS with nothing pending and the four
planted faults caught. Each figure names its bench in parentheses and its
corner in the column heading. The model rows compare the Verilog-A model,
fitted from the block decks at each corner, with the transistors. The tuned
rows run the tuner's RTL (Icarus, inside ngspice) against a behavioural
master fitted to the transistor master at that corner, and then measure the
filter on transistors at the codes the tuner wrote. The tuner and flow rows
do not depend on a corner and stand in the tt column.

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit |
|---|---|---|---|---|---|---|
| lowest centre over the frequency codes (tune) | at most 825 | 779.3 | 746.9 | 745.2 | 818.2 | MHz |
| highest centre over the frequency codes (tune) | at least 875 | 920.8 | 884.1 | 883.3 | 957.3 | MHz |
| largest step between adjacent codes in 825 to 875 MHz (tune) | at most 3 | 2.48 | 2.72 | 2.79 | 2.22 | MHz |
| 3 dB bandwidth at the trimmed codes (passband) | 16 to 20 | 18.32 | 18.70 | 18.36 | 17.19 | MHz |
| passband ripple (passband) | at most 2 | 0.50 | 0.92 | 0.85 | 0.00 | dB |
| fall of the ringing after a kick (passband) | at least 10 | 51.4 | 47.7 | 46.0 | 64.0 | dB |
| dynamic range in 1 MHz (dr) | at least 65 (70 stretch) | 68.85 | 67.63 | 70.01 | 70.83 | dB |
| blocker margin at 100 MHz offset (blocker) | at least 18 | 20.00 | 20.15 | 21.39 | 18.73 | dB |
| supply power at the trimmed codes (power) | at most 14 | 12.00 |  |  |  | mW |
| selectivity after a supply ramp (function) | at least 30 | 41.9 | 42.9 | 42.5 | 40.0 | dB |
| master start-up, `cal_en` to the first divided edge at Q code 63 (master: extracted core, prescaler schematic) | at most 1000 | 67 | 237 | 67 | 42 | ns |
| tuner testbench, failed checks (tuner: RTL in Icarus against the behavioural master's tables at all four corners) | 0 | 0 |  |  |  |  |
| tuner reset test, unknown output bits (tuner: RTL in Icarus) | 0 | 0 |  |  |  |  |
| tuner worst setup slack, slow / fast corner, 5 % derate (flow: routed, OpenSTA) | at least 0 | 3.51 / 5.51 |  |  |  | ns |
| tuner worst hold slack, slow / fast corner, 5 % derate (flow) | at least 0 | 0.310 / 0.100 |  |  |  | ns |
| tuner routing and KLayout DRC violations (flow) | 0 and 0 | 0 and 0 |  |  |  |  |
| bandwidth trimmed for 825 MHz (edges, own row) | 16 to 20 | 17.04 | 17.76 | 17.34 | 16.73 | MHz |
| bandwidth trimmed for 875 MHz (edges, own row) | 16 to 20 | 19.25 | 19.44 | 19.07 | 18.02 | MHz |
| centre trimmed for 825 MHz (edges, own row) | at most 826.5 | 824.4 | 825.0 | 824.2 | 825.8 | MHz |
| centre trimmed for 875 MHz (edges, own row) | at least 873.5 | 874.0 | 875.6 | 875.9 | 875.5 | MHz |
| blocker margin kept by the design (blocker, own row) | at least 18.5 | 20.00 | 20.15 | 21.39 | 18.73 | dB |
| dynamic range kept by the design (dr, own row) | at least 66 | 68.85 | 67.63 | 70.01 | 70.83 | dB |
| tp less tn capacitance to ground (tank_core deck, own row) | -2 to 2 | -0.09 | 0.02 | 0.00 | -0.21 | fF |
| largest step on the tank_core configuration (tune) | at most 3 | 2.48 | 2.72 | 2.79 | 2.22 | MHz |
| model's bandwidth error at the transistors' trimmed codes (model) | at most 10 | 0.21 | 0.35 | 0.15 | 0.23 | % |
| model's bandwidth error 8 Q codes below the trim, Q code 0 at ff_cold (model, own row) | at most 10 | 0.13 | 0.15 | 0.11 | 0.13 | % |
| model's centre less the transistors' at their trimmed codes (model, own row) | -0.5 to 0.5 | -0.018 | +0.025 | -0.001 | +0.011 | MHz |
| model's peak gain less the transistors' at their trimmed codes (model, own row) | -0.5 to 0.5 | +0.005 | +0.083 | +0.023 | +0.022 | dB |
| filter's tail-gate net, largest move while the master's bias leg switches (bias deck, own row) | at most 5 | 0.023 | 0.022 | 0.017 | 0.023 | mV |
| master's bias leg, settling to 1 % after `cal_en` rises (bias deck, own row) | at most 100 | 36 | 41 | 40 | 38 | ns |
| master's tail gate less the filter's (bias deck, own row) | -1 to 1 | 0.28 | 0.25 | 0.20 | 0.28 | mV |
| filter's tail current with `pd` high (power_down deck, own row) | at most 10 | 0.17 | 0.41 | 0.014 | 0.13 | uA |
| filter's wake-up, `pd` falling to its tails within 1 % (power_down deck, own row) | at most 2000 | 817 | 947 | 1235 | 725 | ns |
| filter's tail-gate net, largest dip during the master's start-up (master, own row) | at most 5 | 0.10 | 0.09 | 0.08 | 0.10 | mV |
| tank amplitude before the master's first divided edge (master, own row) | at least 20 | 54.0 | 40.2 | 56.2 | 62.1 | mV |
| master start-up beside `juleq` on its `vtailm`, `vbin` and `vbout` pins, `cal_en` driven through `juleq`, `pd` high (ip: the filter asleep at its trim, extracted cores, other leaves schematic, own row) | at most 1000 | 67 | 237 | 66 | 42 | ns |
| tank amplitude before that first divided edge (ip, own row) | at least 20 | 54.0 | 40.3 | 56.0 | 58.5 | mV |
| filter's tail-gate reference inside `juleq`, largest dip during that start-up (ip, own row) | at most 5 | 0.097 | 0.092 | 0.076 | 0.104 | mV |
| whole IP's supply, the master beside `juleq` at Q code 63 with `pd` high (ip, own row at tt) | at most 14 at tt | 8.12 | 6.28 | 6.42 | 9.75 | mW |
| the same at the fine search's code, four above the master's threshold (ip, own row at tt) | at most 14 at tt | 5.75 | 5.83 | 3.99 | 5.79 | mW |
| master's threshold less the filter's trimmed Q code at 825 / 850 / 875 MHz (master: extracted core, AC, own rows) | 4 to 5 | 4 / 5 / 5 | 5 / 5 / 5 | 5 / 4 / 4 | 5 / 5 / 5 | codes |
| master's Q codes to spare above its threshold at 825 MHz (master, own row) | at least 4 | 34 | 7 | 41 | 50 | codes |
| master's threshold less the back-off at 875 MHz (master, own row) | at least 0 | 18 | 41 | 10 | 4 | codes |
| master's frequency over the divided frequency, departure from 8 (master: extracted core, prescaler schematic, own row) | at most 0.1 | 0.011 | 0.007 | 0.008 | 0.012 | % |
| `osc_div` edges with the master one code below threshold and its own noise, 400 ns (master, own row) | 0 | 0 | 0 | 0 | 0 |  |
| prescaler, `osc_div` edges with 20 mV at the tank (prescaler_level deck, own row, and 4 mismatch samples at ss_hot) | 0 | 0 | 0 | 0 | 0 |  |
| prescaler, largest amplitude with no edge and smallest that divides by 8 (prescaler_level deck, own rows) | at least 20, at most 80 | 41.1 | 40.0 | 38.5 | 40.9 | mV |
| prescaler load on each master tank node at 850 MHz (prescaler deck, schematic, own row) | at most 30 | 21.1 | 20.8 | 20.9 | 21.6 | fF |
| prescaler current, dividing (prescaler deck, schematic, own row) | at most 1 | 0.65 | 0.53 | 0.45 | 0.81 | mA |
| tuned centre, largest distance from 825, 850 and 875 MHz (tuned: RTL and behavioural master, then the filter on transistors, own row) | at most 3 | 1.45 | 0.63 | 1.13 | 1.10 | MHz |
| tuned bandwidth, narrowest and widest on AC at the calibration temperature and 2 K either side (tuned, as above, own rows) | 16 to 20 | 17.65 to 18.91 | 17.36 to 19.80 | 17.62 to 19.96 | 16.46 to 18.28 | MHz |
| tuned ripple, largest (tuned, as above, own row) | at most 2 | 1.14 | 2.00 | 1.34 | 0.00 | dB |
| tuned kick decay at the calibration temperature, 20-40 ns against 80-100 ns, smallest (tuned, as above, own row) | at least 10 | 19.8 | 16.9 | 19.1 | 23.2 | dB |
| blocker margin at the tuner's codes, lowest of 825, 850 and 875 MHz (tuned_blocker: the tuned loop, then the blocker bench's search at 50 steps a cycle, own rows) | at least 18 | 18.50 | 20.14 | 20.31 | 18.50 | dB |
| tuner's codes past the filter's stability limit, by the trim's phase test (tuned, own row) | 0 | 0 | 0 | 0 | 0 |  |
| full calibration time, start to done, longest of three channels (tuned: RTL and behavioural master, own row) | at most 100 | 87.2 | 73.8 | 73.4 | 73.4 | us |
| master side's power averaged over a calibration, worst channel (tuned, own row at tt) | at most 6 at tt | 5.85 | 5.63 | 4.22 | 6.27 | mW |

The tuned ripple at ss_hot is 1.998 dB, at 875 MHz and 2 K below the
calibration temperature. There the filter has a single Q code that keeps
both the ripple and the 20 MHz bandwidth 2 K either side (see the design
notes), and the tuner wrote it. The prescaler divides by exactly 8 at 600 MHz
and 1.1 GHz with 80 mV and 1.2 V differential peak at every corner, and
draws at most 0.04 uA with `cal_en` low (prescaler deck). Over four
fixed-seed mismatch samples at ss_hot its level without an edge was 35.3 to
58.8 mV and the level from which it divides 41.5 to 58.8 mV
(prescaler_level). The master with its load copies and prescaler draws 3.0
to 5.1 mA one code past threshold, 4.2 mA at 850 MHz at tt, the master's
bias leg 177 to 191 uA more, and at most 0.31 uA with `cal_en` low (master,
bias). Its frequency one code past threshold lies 1.29 to 2.70 MHz below the
filter's centre (master), and `target` carries the mean of -1.9 MHz. With
the filter asleep the whole IP averages 6.13 mW over a calibration at tt
(tuned), against 12.00 mW while it receives. The tuner's
testbench ran 1,585 checks and its reset test sampled 26,980 output bits,
and the routed tuner has 1,741 cells of 21,698 um2 on a die of 67,265 um2
(flow).

Held one code below its threshold with its own noise for the tuner's whole
12 us count window, the master's tank peaked at 1.0 to 3.0 mV and `osc_div`
never toggled at any corner (`make quiet-window` on the work of commit
4b4720f, 129 CPU minutes). At the four corner crossings (master, prescaler,
prescaler_level and bias benches of `make crossings` on the same work, tuned
and tuned_blocker benches on the work of commit dc670d2, with blocker
margins of 18.81 to 20.52 dB at the tuner's codes) every calibration row
holds but one: at ff_slowpass the tuner writes
Q code 3 at 875 MHz and the bandwidth reaches 20.06 MHz at the calibration
temperature and 20.19 MHz 2 K above it, because the window of good codes at
the top of the band is a single code there (see the datasheet's open
items). The ip bench at the same crossings (on the work of commit c2bf633)
started the master beside `juleq` in 44 to 248 ns and held the ip rows,
with the whole IP at 6.35 to 9.60 mW at Q code 63 and 5.44 to 6.21 mW at
the fine search's code, and the filter woke in 0.73 to 0.91 us (power_down
deck, same work).

Between the tuned channels, `make channel-blocker` (on the work of commit
2661bd3 with its benches added, extracted core, four corners) gave a
blocker margin of at least 18.05 dB at the tuner's codes at every channel
0.5 MHz apart from 825 to 875 MHz. At ff_cold below 837.5 MHz the margin
falls to 17.39 dB at the Q codes that the master's small-signal threshold
gives, one below the tuner's own read in that run, so the margin at the
calibration's codes is open there (see the datasheet's open items).

Over ten fixed-seed mismatch samples at tt, each trimmed, the bandwidth lies
between 17.98 and 18.53 MHz, the ripple is at most 0.98 dB (passband), and
the supply rejection is at least 38.7 dB against a limit of 30 dB (psr), all
on the extracted core and in the same run. Those samples are trimmed on AC alone, because their
rows judge AC figures, and the kick is checked at the corners. The dynamic
range misses its 70 dB stretch at tt and ss_hot. The model's own
trim finds the transistors' codes at every corner (model). From the model at
tt, `make codemap` gives centres of 767.0 to 920.8 MHz over the stable codes,
and `make blocker-curve` a blocker margin of 2.82 dB at its worst offset
(+20 MHz) and 19.28 dB at +100 MHz, against 19.84 dB on the transistors in
the same run (see the datasheet).

`make drift CORNER=tt` (on the work of commit dc670d2) shows why the filter tracks: codes trimmed at 27 C
keep every row only from 22 to 43 C, and the filter oscillates at 5 C and
below, while `track` at each 5 K step kept it at 17.57 to 18.89 MHz with at
most 0.96 dB of ripple from -20 to 85 C, each update taking at most 15.4 us
(behavioural loop, then the filter on transistors; see the datasheet's
calibration chapter).

The drawn core is 236 um by 209 um (49,431 um2 by the sign-off run) and passes the kit's DRC and
LVS. Its extraction holds 67 MOS and 128 MIM devices against 65 MOS and
14 MIM instances (with m) on the schematic. A 150 ns kick transient of the whole
filter at tt cost 7.1 ms of CPU per time point with it, against 6.9 ms with
the core's schematic (3,128 points each, run side by side with other
simulations).

In band, the output tank's Q array compresses first. At the output 1 dB
point tank 2 has lost 0.54 to 0.63 dB of gain and tank 1 up to 0.20 dB, and
the output transconductor with the mixer load takes the rest (dr, every
corner, extracted).

## What you need

| tool | used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | device models and xschem symbols |
| ngspice 45 with the kit's OSDI models | every simulation |
| xschem | netlists of the leaf cells |
| Magic, Netgen and KLayout | the drawn tank core, its extraction, LVS and DRC |
| Python 3.11 with numpy and pytest | benches, trim and measurement code |
| OpenVAF | the Verilog-A model, compiled to OSDI for ngspice |
| Icarus Verilog 13 (iverilog, vvp) | the tuner's RTL, run inside ngspice through d_cosim in the closed loop, and its testbench and reset test |
| OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with Yosys, OpenROAD and OpenSTA | the tuner from RTL to a routed GDS on the kit's standard cells, and its slack at the slow and fast corners |
| KLayout's Python module in `$PYTHON_EXE` | the kit's DRC deck on the tuner's GDS |
| matplotlib (installed by `make plots`) | the plots in `doc/` |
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

`make layout extract` draws the tank core into `build/gds/` and extracts it
into `build/pex/`, and `make model` compiles the Verilog-A model into
`build/model/`. `make fixture CORNER=tt` writes the bench fixture
(`benches/fixture.sp`) with the corner's models, the netlists and an AC
sweep into `build/fixture/`, to run by hand in ngspice. `make bench
BENCH=blocker CORNER=ss_cold` runs one bench at one corner on the extracted
core (add `--schematic` to the Python command for the core's schematic).
`make bench BENCH=master`, `make bench BENCH=ip` (the master beside `juleq`
on its bias pins), `make bench BENCH=tuned` and `make bench
BENCH=tuned_blocker` (the blocker margin at the tuner's codes) run the calibration benches
the same way, and `python3 -m juleq.loop --corner tt` runs the tuner
alone against a behavioural master with plausible cards. `make signoff` runs
the whole sign-off of both configurations.

The tuner has its own checks outside ngspice. `python3 -m juleq.tuner_bench`
compiles and runs its self-checking testbench and its reset test in Icarus
against a behavioural master whose tables (`tests/cases/tuner_tables.svh`)
come from the master card fitted on transistors at each corner; `make
tuner-tables` fits them again (about 70 CPU seconds). `make flow` takes the
tuner through the kit's stock OpenROAD flow into `build/flow/run/`, times it
at the slow and fast corners and counts routing and DRC markers (about 13
minutes on one core), and `make flow-plot` draws `doc/tuner_layout.png`.

The whole `.ci/run` on a clean clone at commit dc670d2 took 21.4 minutes
on eight cores and 125.0 CPU minutes (user and system). Its longest bench
run was the tuned_blocker bench at tt (11.4 minutes), which calibrates for
three channels and then searches the blocker at each channel's codes in
transients of 50 steps a cycle, and it took a third of the run's CPU. The
CPU minutes of each bench in that run, summed over its corners and samples,
read from each run's first and last file with every core busy:

| bench | CPU min | bench | CPU min |
|---|---|---|---|
| tuned_blocker | 42.7 | function | 4.5 |
| master | 12.7 | passband (with 10 samples) | 4.2 |
| tuned | 10.2 | model | 3.1 |
| ip | 9.9 | prescaler | 3.0 |
| blocker | 9.4 | psr (10 samples) | 2.3 |
| dr | 5.6 | prescaler_level (4 samples) | 2.3 |
| flow | 4.6 | edges, tune | 3.0 |
| power_down | 1.0 | bias, block decks, power, tuner | 2.9 |

The run at commit c2bf633, without the tuned_blocker bench, took 11.7
minutes and 80.4 CPU minutes on a machine of about the same speed (its flow
took 4.3 minutes), and the run at commit cbedae4, on that machine, took 10.4 minutes and 68.4
CPU minutes, with the ip bench at 4.6 CPU minutes before its two readings
of the whole IP's supply. That machine was faster than that of the runs
before it: the flow, which this work does not touch, took 3.3 minutes there
against 11.2 minutes in the run at commit ace4085, which took 25.6 minutes
on eight cores and 166.0 CPU minutes, over the budget of 150 CPU minutes,
as did the runs at commits 6109b92 (166.5) and 4b4720f (177.0). The CPU
budget is therefore met on the machine of the last runs and was not on the
earlier one, and it stays an open item until a run on a slower machine
meets it.

`make crossings` runs the block decks, the model bench, the tune,
passband, edges, dr and blocker benches, and the calibration's master, ip,
prescaler, tuned and tuned_blocker benches at the corner crossings (outside CI). `make
quiet-window` holds the master one code below its threshold with its own
noise for the tuner's whole 12 us count window at the four corners (about
25 CPU minutes a corner, outside CI; CI's master bench runs the same case
for 400 ns), `make channel-blocker` runs the tuner at every channel 0.5 MHz
apart and searches the blocker at its codes and at those from the master's
small-signal threshold (up to three CPU hours a band and corner, outside
CI; `JULEQ_JOBS=` runs inside each bench), and `make layout-plot` and `make plots`
redraw the pictures in `doc/` (`make plots` runs the two model targets below
too, about 16 minutes). Three targets run outside CI at one corner
(`CORNER=`): `make codemap` gives the model's centre and bandwidth over all
64 x 64 codes, `make blocker-curve` the model's blocker margin against
offset from 20 to 200 MHz on both sides, each as a CSV in `build/` and a PNG
in `doc/`, and `make drift` holds the codes of a 27 C trim from -20 to 85 C
against `track` at each 5 K step (`build/drift_CORNER.csv` and
`doc/drift.png`, about 10 minutes on three workers, `JOBS=`).

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: `qarray`, `capbank`, `coupler`, `gm_in`, `gm_out`, `bias`, `power_down`, `prescaler`, each with the reasons for its sizes beside the devices |
| `spice/` | levels above the leaves: `coil`, `tank_core`, `tank`, `juleq`, `master` |
| `rtl/` | the tuner, synthesisable SystemVerilog |
| `flow/` | the tuner's flow configuration, SDC, the flow's hooks and its timing script |
| `layout/` | the Magic script of the tank core, its extraction script and the script that draws the layout pictures |
| `benches/` | block decks (`tank_core`, `coupler`, `gm_in`, `gm_out`, `bias`, `power_down`, `prescaler`, `prescaler_level`), the fixture that every filter bench wraps around `juleq`, the mixer-input load in it, the tuner's wrapper for d_cosim, and the tuner's testbench, reset test and behavioural master in SystemVerilog |
| `model/` | the Verilog-A model, one module a block, the behavioural master, the leaf subcircuits and the typical cards (`make model-cards`) |
| `juleq/` | trim, measurements, ngspice runner, benches (`python3 -m juleq.bench NAME`), the closed loop, the tuner's bench and flow scripts, the tables generator and the drift record |
| `signoff/` | sign-off configurations (`juleq`, `tank_core`), the locked limits and the open items |
| `crossings/` | the configuration of the corner crossings and its table script |
| `long/` | the configurations of the master's full noise window and of the blocker margin at every channel, which run outside CI |
| `tests/` | unit tests of the measurement, trim, loop and flow code, the behavioural master's tables in `tests/cases/` (generated by `make tuner-tables`), and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |
