JULEQ datasheet
===============

JULEQ is an 850 MHz two-pole Q-enhanced LC bandpass filter for the preselect
and first-IF position of a sub-GHz receiver, in IHP SG13G2 with sg13_lv
devices on a 1.2 V supply. It gives an 18 MHz 3 dB bandwidth, tunes its
centre over 825 to 875 MHz in steps of less than 3 MHz, and keeps more than
65 dB of in-band dynamic range in a 1 MHz channel.

Unless a figure says otherwise, it comes from transistors with the tank core
extracted from its layout in both tanks (capacitance only, parallel fingers
merged), the other leaves netlisted from xschem, the levels above them in
SPICE, the coil as a lumped model and the tank feed as an estimated 0.25 ohm
a side. Figures of the Verilog-A model are marked as such in every table and
plot, and schematic figures are named where they appear.

Operation
---------

Each tank is a differential node pair around a centre-tapped coil whose tap
is tied to ``vdd``, so both tank nodes sit at ``vdd``. The input
transconductor drives tank 1 as a current. Tank 2 is coupled to tank 1 on
each side by a fixed MIM capacitor and by segments that the upper three
frequency bits switch in. The segments add coupling in proportion to the
capacitance of their bank bits, so the coupling stays near 1.5 % of the node
capacitance at every code and every MIM corner, and the bandwidth holds over
the tuning range. A pair of rppd resistors crosses between the tanks to load
the upper (in-phase) mode, which the coil's falling loss would otherwise leave
less damped than the lower one. The output transconductor
senses tank 2 through MIM coupling capacitors and drives the switching quad of
the following mixer as a current.

The frequency code switches binary-weighted MIM units across both tanks. The
Q code switches binary-weighted copies of a cross-coupled NMOS pair into both
tanks, on top of a base copy that is always on. Both codes are static CMOS
levels and are shared by the two tanks.

While ``pd`` is high the filter sleeps. A pass gate between the bias cell's
tail-gate reference and the filter's tail gates opens, and a pull-down holds
those gates at ``vss``, so every tail in the filter (both tanks' arrays and
base copies, gm_in and gm_out) is off. The bias cell stays on with its
reference node biased, so the master's bias leg keeps its level. The
tuner's ``busy`` drives ``pd``, so the filter sleeps through every
calibration and ``track`` update, while the master runs in its place.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``in_p``, ``in_n``
     - input
     - AC-coupled by the source, biased near 1.0 V inside
   * - ``out_p``, ``out_n``
     - output
     - drain currents into the mixer's switching quad, near 0.5 V
   * - ``ibias``
     - input
     - 100 uA reference current, sunk by the bias mirror
   * - ``fcode0`` to ``fcode5``
     - input
     - frequency code, 0 or ``vdd``; a larger code gives a lower centre
   * - ``qcode0`` to ``qcode5``
     - input
     - Q code, 0 or ``vdd``; a larger code gives more negative conductance
   * - ``cal_en``
     - input
     - 0 or ``vdd`` from the tuner; high switches on the master's bias leg
   * - ``pd``
     - input
     - 0 or ``vdd`` from the tuner's ``busy``; high switches every tail of
       the filter off
   * - ``vtailm``
     - output
     - the master's tail gate, to the master's ``vtailm`` pin alone; held at
       ``vss`` while ``cal_en`` is low
   * - ``vbin``, ``vbout``
     - output
     - the transconductors' gate biases, to the master's pins of the same
       names alone; they carry no DC current

The subcircuit ``juleq`` (``spice/juleq.spice``) takes its pins in the
order ``in_p``, ``in_n``, ``out_p``, ``out_n``, ``ibias``, ``fcode0`` to
``fcode5``, ``qcode0`` to ``qcode5``, ``cal_en``, ``pd``, ``vtailm``,
``vbin``, ``vbout``, ``vdd``, ``vss``. The code pins are driven by the
tuner's ``fcode`` and ``qcode`` outputs, or through it from ``fcode_pin``
and ``qcode_pin`` in manual mode, and ``pd`` by the tuner's ``busy``. The master (``spice/master.spice``, with the
prescaler inside it) is a cell of its own, placed beside ``juleq``. It takes
its tail gate and gate biases from ``juleq``'s ``vtailm``, ``vbin`` and
``vbout`` pins, so that it runs from the filter's own bias cell, and the
tuner's ``cal_en`` drives ``juleq``'s ``cal_en`` pin and the master's
together. The master's and the tuner's pins are listed under Calibration.

Trimming
--------

The codes must be trimmed on every part, because the MIM corner moves the
centre by about 5 % and the loss of the tanks changes by a factor of 1.5 over
process and temperature. The trim that every bench runs is the reference
procedure:

1. At Q code 0 the frequency code whose passband centre lies nearest 850 MHz
   is found by bisection.
2. From Q code 0 the Q code is stepped upward, four codes at a time while
   the coupling-to-loss product (``|V2 / V1|`` at the centre) stays below
   0.7 and the phase has turned by less than 45 degrees, then one code at a
   time. A code counts as stable only while the phase of the tank 1
   response, referred to that at Q code 0, stays within 90 degrees. The
   search stops at the first code past that.
3. Among the stable codes with a coupling-to-loss product of at least 1 and
   at most 1 dB of ripple, the code with the largest coupling-to-loss
   product whose bandwidth lies within 1.5 MHz of 18 MHz is taken. Near
   18 MHz the bandwidth hardly depends on the Q code, while a larger
   product lets tank 2 compress ahead of tank 1 in band, which is what
   gives blocker margin. Where no code lies within 1.5 MHz, the code nearest
   18 MHz is taken and the search is repeated with 1.75 dB of ripple
   allowed.
4. The frequency code is found again at that Q code, and step 3 is
   repeated, until neither code moves (at most three passes), because the
   array's capacitance moves the centre by 5 to 10 MHz.
5. A kick transient must show the ringing dying away, or the Q code is
   stepped down by one.

An AC sweep cannot tell an oscillating code from a stable one, so the phase
check and the kick are both needed. The passband and edges benches run all
five steps. The benches that have no kick row (dr, blocker, power, function,
model, and the mismatch samples of passband and psr) run steps 1 to 4,
which give the same codes whenever the kick passes, as it has at every
corner with 46 dB or more to spare.

Calibration
-----------

The trim above needs a network analyser, so it cannot run on a part in a
radio, and its codes do not hold: the tank loss follows temperature, mostly
through the coil's copper, and the Q code that gives 18 MHz moves by about a
quarter of a code a kelvin. JULEQ therefore carries its own calibration. A
third copy of the drawn tank core, the master, has its own coil, the same
tank feed, and transistor copies of the loads that the filter's tanks see.
Its tail gate comes from a leg of its own in the filter's bias cell, which
``juleq`` brings out on ``vtailm`` beside the gate biases ``vbin`` and
``vbout``, so the master follows the filter's bias, and the reference that
the filter's tails return to does not move while the master runs. A prescaler, whose detection level keeps
it from counting anything smaller than about 34 mV at the tank, divides its
oscillation by 8, and the tuner, synthesisable SystemVerilog clocked by a 26 MHz reference, counts the divided clock to find
the master's frequency code for the channel and the lowest Q code at which
the master oscillates. Both filter tanks carry the same array and nearly the
same loss as the master, so the filter's Q code lies a fixed number of codes,
``q_back``, below that threshold. The tuner writes the filter's frequency
code and that Q code on one reference edge.

::

     ref_clk  rst_n  start  track  target[15:0]  q_back[2:0]  manual  fcode_pin  qcode_pin
        |       |      |      |         |             |          |        |          |
     +--+-------+------+------+---------+-------------+----------+--------+----------+--+
     |                               tuner                                            |
     +--+--------------------+-------------------^--------------+------------------+--+
        | cal_en             | master codes      | osc_div      | fcode, qcode      | busy, done,
        |                    v                   |              |                   v error[1:0]
        +------------> master: drawn core, ----> prescaler      |
        |              coil, feed, load          (limiter with  |
        |              copies; off while         hysteresis,    |
        |              cal_en is low             /8)            |
        |                    ^ vtailm, vbin, vbout              |
        v                    |                                  v
     juleq: bias cell, with the master's leg on while cal_en is high, and the filter (both
            tanks), asleep while pd, driven by the tuner's busy, is high

The master oscillates inside the filter's band, about 1.9 MHz below the
channel, so a calibration must run in a receive gap. ``cal_en`` is high only
while the tuner runs a trial, and with it low the master and the prescaler
draw no current and no tuner register changes, so the tuner adds no
reference harmonics (832 and 858 MHz are the 32nd and 33rd) to the supply
during reception. The tuner's ``busy`` holds ``pd`` high from the accepted
edge of ``start`` or ``track`` to ``done``, quench gaps included, so the
filter sleeps for the whole calibration. Its tails are back within 1 % of
their current 0.72 to 1.24 us after ``busy`` falls (power_down deck, four
corners and four crossings, on the work of commit c2bf633), and the
receive gap must take in that wake-up too.

Master and prescaler
~~~~~~~~~~~~~~~~~~~~

The master's tail gate comes from its own leg in the filter's bias cell,
through ``juleq``'s ``vtailm`` pin. With ``cal_en`` high, a copy of the reference diode at the reference's current
density drives the master's tail gates, and a small amplifier holds the
copy's mirror at the reference's drain voltage, so that the master's tail
current follows the filter's within about 0.3 mV of gate voltage. With
``cal_en`` low the leg is off and holds the master's tail gate at ground.
The filter's own tail-gate net moves by less than 0.03 mV while the leg
switches, and the leg settles within 42 ns (bias deck, corners and
crossings, on the work of commit 4b4720f).

Each master tank node carries the average load of the two filter tanks:
half a gm_in drain and half a gm_out input. Transistor copies at the
filter's current density carry part of it (an eighth of the gm_in half, half
of the gm_out half), so that the master's loss follows the filter's over
process, supply and temperature, idle drain fingers carry the rest of the
gm_in drain's capacitance and MIM the rest of the gm_out input's. The copies
draw 0.375 mA during calibration. The master's threshold then lies 4 or 5 Q
codes above the filter's trimmed Q code at every channel and corner, with
the spread set mostly by the filter's own trim (see the design notes).

The prescaler's second limiter stage has hysteresis, from a cross-coupled
pair whose current against the input pair's transconductance sets where it
switches. Referred to the tank, it starts to toggle at 33.7 to 42.5 mV
differential peak over the corners and crossings, and divides exactly by 8
from 33.7 to 42.5 mV (35.3 to 58.8 mV and 39.2 to 58.8 mV over eight
mismatch samples), well below the 170
to 220 mV that the master reaches one code past threshold (prescaler_level
and master benches on the work of commit 4b4720f). The
offset loop closes around the first stage alone, and a hold from a delayed
``cal_en`` sets the latch's state as its tails start, so that no edge
comes from the start itself. The master's thermal noise one code below its
threshold peaks at 1.0 to 3.0 mV at the tank over a whole 12 us count
window (``make quiet-window``, four corners, on the work of commit
4b4720f), so the prescaler does not count a master that is not running.
The behavioural master of the tuned bench takes 40 mV as its detection
level.

The master cell (``spice/master.spice``) has these pins, in this order:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Connection
   * - ``tp``, ``tn``
     - inout
     - the master's tank nodes, for test only; nothing else may load them
   * - ``cal_en``
     - input
     - the tuner's ``cal_en``, with ``juleq``'s pin of the same name
   * - ``vtailm``, ``vbin``, ``vbout``
     - input
     - ``juleq``'s pins of the same names
   * - ``q0`` to ``q5``, ``f0`` to ``f5``
     - input
     - the tuner's ``master_qcode`` and ``master_fcode``, 0 or ``vdd``
   * - ``osc_div``
     - output
     - the divided clock, to the tuner's ``osc_div``
   * - ``vdd``, ``vss``
     - supply
     - the filter's supply

Tuner pins
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Meaning
   * - ``ref_clk``
     - input
     - 1
     - reference clock, 26 MHz
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low, released on ``ref_clk``
   * - ``start``
     - input
     - 1
     - a rising edge starts a full calibration
   * - ``track``
     - input
     - 1
     - a rising edge starts a threshold update at the last frequency code
   * - ``target``
     - input
     - 16
     - the master's divided edges wanted in a full window
   * - ``q_back``
     - input
     - 3
     - Q codes between the master's threshold and the filter's Q code
   * - ``manual``
     - input
     - 1
     - high: the filter takes ``fcode_pin`` and ``qcode_pin`` unchanged
   * - ``fcode_pin``, ``qcode_pin``
     - input
     - 6, 6
     - the filter's codes in manual mode
   * - ``fcode``, ``qcode``
     - output
     - 6, 6
     - the filter's codes, to its ``fcode0`` to ``fcode5`` and ``qcode0`` to
       ``qcode5`` pins
   * - ``cal_en``
     - output
     - 1
     - high during a trial, to ``juleq``'s ``cal_en`` and the master's
   * - ``master_fcode``, ``master_qcode``
     - output
     - 6, 6
     - the master's codes, to its ``f0`` to ``f5`` and ``q0`` to ``q5`` pins
   * - ``osc_div``
     - input
     - 1
     - the master's divided clock, asynchronous to ``ref_clk``
   * - ``busy``
     - output
     - 1
     - high from the accepted edge of ``start`` or ``track`` to ``done``, to
       ``juleq``'s ``pd``
   * - ``done``
     - output
     - 1
     - rises when a calibration or an update ends, and falls at the next one
   * - ``error``
     - output
     - 2
     - cause of the last failure, 0 for none (table below)

``cal_en`` runs from the tuner to ``juleq`` and to the master, ``busy`` to
``juleq``'s ``pd``, the master's codes from the tuner to the master, and ``osc_div`` from the master's
prescaler back to the tuner. After reset the filter's codes are
32 and 0, ``busy``, ``done`` and ``error`` are low, and ``cal_en`` is low.
An edge of ``start`` or ``track`` is seen only while ``busy`` is low, and
``start`` wins when both come together.

What you set
~~~~~~~~~~~~

``target`` is the count of divided edges that the master gives in the
tuner's full window of 312 reference cycles when it runs at the channel
frequency plus its mean offset from the filter's centre:

.. math::

   \mathrm{target} = \mathrm{round}\left(\frac{(f_{\mathrm{channel}} +
   f_{\mathrm{offset}}) \cdot 312}{8 \cdot f_{\mathrm{ref}}}\right)

with :math:`f_{\mathrm{offset}} = -1.9` MHz and :math:`f_{\mathrm{ref}} =
26` MHz, which is 0.667 MHz a count. The offset is the mean over the four
corners of the master's frequency one code past threshold less the filter's
trimmed centre at the same frequency code. The master bench of the
clean-clone CI run at commit cfa151d gave offsets of -1.29 to -2.70 MHz over
the four corners and three channels, with a mean of -1.90 MHz. ``q_back`` is 6 for channels below
837.5 MHz and 5 above. The master's threshold lies 4 or 5 codes above the
filter's trim, so the filter's Q code lands one or two codes below the trim
in the lower band and one below it or at it in the upper band. Below the
trim the in-band 1 dB compression point rises by about a dB a code while
the blocker level that desenses stays, so the blocker margin falls (at tt,
825 MHz, 17.20 dB at Q code 22 and 18.50 dB at 23, tuned_blocker bench on
the extracted core on the work of commits 9286152 and dc670d2), and each
channel takes the smallest back-off whose codes keep 16 to 20 MHz and
2 dB of ripple from 2 K below to 2 K above the calibration temperature at
every corner. At the same coupling-to-loss product the passband is narrower
at the bottom of the band, so 825 MHz takes one more code: with 5 it falls
below 16 MHz at ff_cold 2 K below the calibration temperature. With 4 in
the upper band the ripple passes 2 dB at ss_hot 2 K below it, and with 6 the
bandwidth at 875 MHz passes 20 MHz at ss_hot 2 K above it (AC on the
extracted core at the tuner's frequency codes, decks run by hand on the
work of commit 9286152; see the design notes).

.. list-table::
   :header-rows: 1

   * - Channel (MHz)
     - 825
     - 850
     - 875
   * - ``target``
     - 1235
     - 1272
     - 1310
   * - ``q_back``
     - 6
     - 5
     - 5

Full calibration
~~~~~~~~~~~~~~~~

Every trial quenches the master for two reference cycles with ``cal_en``
low, so that it starts from noise, then lets it grow for a settling time and
counts the divided clock in a window. The count runs in the ``osc_div``
domain inside a window that is synchronised from ``ref_clk``, and it comes
back over a handshake. Nothing in the reference domain waits on ``osc_div``,
because a master that does not run gives no edges, so every window ends
with a time-out of 8 cycles and then reads zero.

.. list-table::
   :header-rows: 1

   * - Step
     - Master codes
     - Trials
     - Settle + window (cycles)
     - Time (us)
   * - Coarse frequency: binary search for the code whose count, scaled to
       the full window, is at or above ``target``
     - Q code 63
     - 6
     - 24 + 52
     - 19
   * - Threshold: binary search for the lowest Q code whose count reaches 4
     - that frequency code
     - 6 or 7
     - 40 + 4
     - 12
   * - Fine frequency: the codes next to the coarse result in full windows,
       keeping the one nearest ``target``
     - threshold + 4
     - 1 to 3
     - 40 + 312
     - 14 to 41
   * - Threshold again, three codes either side of the first
     - the fine code
     - 3 or 4
     - 120 + 4
     - 15 to 20
   * - Write ``fcode`` and ``qcode`` = threshold - ``q_back`` on one edge,
       ``cal_en`` low, ``done`` high
     -
     -
     -
     -

The times follow from the cycle counts at 26 MHz, with the quench and 2 to 8
cycles for the count to come back added to every trial. The longer settling
of the last search lets a code only just past threshold
grow to the prescaler's level, so that the threshold is read within a code.
A full calibration took 60.1 to 87.2 us over the three channels and four
corners (tuned bench, behavioural master fitted to the transistor master,
sign-off run at commit 4b4720f), and at most 87.6 us in the tuner's
testbench over 26 channels and four corners.

Track
~~~~~

``track`` repeats the last step alone at the frequency code of the last
calibration, three codes either side of the last threshold, and writes the
new Q code. It takes 15.2 to 15.4 us (drift record and tuner testbench). A
threshold that has moved by more than three codes is not followed: a rise
of four ends with error 1 and a fall of four is read as the window's lower
edge, one code high. Track therefore must run before the threshold moves
by three codes.

How often to track
~~~~~~~~~~~~~~~~~~

``make drift CORNER=tt`` trims the filter for 850 MHz at 27 C on
transistors (frequency code 26, Q code 21), holds those codes from -20 to
85 C, and at each temperature of a 5 K ladder runs ``track`` in the
behavioural loop with the master fitted there, after a full calibration
with the master fitted one step nearer 27 C. It writes
``build/drift_tt.csv`` and the plot below. One run at tt (``make drift
CORNER=tt JOBS=3`` on the work of commit dc670d2, extracted core, 9.2
minutes wall and 26 CPU minutes on three workers) gave these figures.

.. list-table::
   :header-rows: 1

   * - Codes
     - Where every row holds
     - Outside that
   * - Held from the 27 C trim
     - 22 to 43 C (5 K cooler, 16 K warmer)
     - ripple 2.31 dB at 21 C and 7.8 dB at 15 C; unstable at 5 C and
       below, where the kick grows by up to 13 dB; 20.05 MHz at 44 C and
       32.2 MHz at 85 C
   * - Tracked at each 5 K step
     - -20 to 85 C
     - none: 17.57 to 18.89 MHz, ripple at most 0.96 dB, kick decay at
       least 18.9 dB

The rows are those of the tuned bench: 16 to 20 MHz, ripple at most 2 dB,
stable by the trim's phase test and the ringing falling by at least 10 dB
from 20-40 ns to 80-100 ns after a kick. The held codes fail first on the
cold side, because the code written lies near the top of its window, where
one more code of net conductance raises the ripple past 2 dB. The master's
threshold moved from 15 to 43 over the range, about 0.27 codes a kelvin, so
the three-code track window spans about 11 K. Each update took at most
15.4 us.

A die temperature change of 4 K since the last calibration or update keeps
the filter within its rows on the cold side with a kelvin to spare at tt,
and inside the track window with room for the threshold's one-code read
error. The record was run at tt only, and the slow corner's threshold moves
somewhat faster (about 0.3 codes a kelvin from the filter's own trims at -20
and 85 C).

The Q code that holds the rows also moves with the supply. No bench holds
the codes against the supply; the figures below come from AC and kick runs
of the filter at ss_hot, with the supply moved by hand and the codes that
the tuner writes there at 875 MHz (frequency code 0, Q code 41) held
(extracted core, on the work of commit 7f8a6e4). The ripple is 1.24 dB at
1.08 V, 2.05 dB at 1.10 V and 3.82 dB at 1.134 V, 5 % up, where the codes
leave the ripple row with the passband 18.05 MHz wide. At 1.32 V the
response is a single peak 0.80 MHz wide and the ringing after a kick falls
by only 2.8 dB: the filter is close to oscillating. The highest Q code that
keeps every row is 40 at 1.134 V (19.09 MHz, ripple 1.79 dB, ringing down
15.2 dB), 38 at 1.20 V (19.70 MHz, 0.91 dB, 18.2 dB) and 37 at 1.32 V
(19.41 MHz, 1.33 dB, 16.6 dB), against the 41 written at 1.08 V.

Run ``track``, in a receive gap, whenever the supply may have changed since
the last calibration or update, as well as after 4 K of temperature change.
Track follows a threshold that moves by up to three codes. If the master's
threshold moves with the supply as the filter's good code does (the master
against the supply was not run), a step from 1.08 to 1.32 V moves it by
four, so after a step of the supply of more than about 10 % run ``start``
instead.

.. image:: drift.png

Errors
~~~~~~

A failed calibration or update keeps the filter's previous codes, raises
``done`` and leaves its cause in ``error`` until the next ``start`` or
``track``.

.. list-table::
   :header-rows: 1

   * - ``error``
     - Cause
     - What it means
   * - 0
     - none
     - the codes were written
   * - 1
     - no oscillation at Q code 63 at the chosen frequency code, or none in
       the track window
     - the array cannot overcome the master's loss there, for example below
       about 797 MHz at ss_hot
   * - 2
     - the best count of the fine search lies more than 8 counts (5.3 MHz)
       from ``target``
     - the channel lies outside the master's range, or the master stopped
       oscillating at the codes tried
   * - 3
     - threshold below ``q_back``
     - the Q code would be negative, so the filter cannot be set

Power during calibration
~~~~~~~~~~~~~~~~~~~~~~~~

The filter sleeps while the tuner is busy, so the master side takes the
filter's place in the supply instead of adding to it. The ip bench runs the
master beside ``juleq`` with ``cal_en`` and ``pd`` high and reads the whole
IP's supply over 50 ns with the prescaler dividing. At tt the whole IP draws
8.12 mW with the master at Q code 63, as in every coarse trial, and
5.75 mW at the fine search's code, four codes above the threshold,
against the specification's 14 mW (sign-off run at commit c2bf633). Over the
four corners the two run from 6.28 to 9.75 mW and from 3.99 to 5.83 mW,
and over the corner crossings from 6.35 to 9.60 mW and from 5.44 to
6.21 mW (``make crossings`` bench ip on the work of the same commit).
Before ``cal_en`` rises, the IP with ``pd`` high draws 0.28 mW at tt, its
bias cell and the 100 uA reference, and the filter's tails draw at most
0.41 uA at the corners (power_down deck, same run) and 6.5 uA at the
crossing ff_hot_lv (power_down deck at the crossings on the work of commit
c2bf633).

The master side (the master with its load copies, its bias leg and the
prescaler) averages 5.85 mW over a full calibration at 825 MHz at tt,
the worst of the three channels, against a budget of 6 mW at tt (tuned
bench, same run). The average is the behavioural loop's time at each code
pair times the transistor master's current there, and it is set by the fine
search, which counts its 12 us windows four codes above the threshold. The
coarse trials at Q code 63 set the peak, 7.6 mW at tt and 9.2 mW at
ff_cold. Over the four corners the mean runs from 4.2 mW (ss_cold) to
6.3 mW (ff_cold), and over the corner crossings from 5.8 to 6.2 mW (on the
work of commit 4b4720f). With the filter asleep, the whole IP averages
6.13 mW over a calibration at tt and 4.45 to 6.60 mW over the four
corners (tuned). With ``cal_en`` and ``pd`` low the master and the
prescaler draw at most 0.31 uA and the leg is off, so the filter's power
row (12.00 mW at tt) holds outside calibration.

Calibration performance
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the sign-off run of ``.ci/run`` on a clean
clone at commit 4b4720f (``signoff run signoff/juleq.toml``), those of
the ip bench from the same run at commit c2bf633, and those of the tuned
and tuned_blocker benches from the same run at commit dc670d2. The
ip bench places the master beside ``juleq`` in the filter's fixture, on
``juleq``'s own bias cell and with ``pd`` high, as the pins above are to be
used. The master's figures are on
transistors with the drawn core extracted and the
other leaves from their schematics, and the prescaler's own decks run its
schematic alone. The tuned rows run the tuner's RTL in Icarus inside ngspice
against a behavioural master fitted to the transistor master at the corner,
then measure the filter on transistors at the codes that the tuner wrote,
on AC at the corner's temperature and 2 K either side and with a kick at the
corner's temperature, for 825, 850 and 875 MHz. The tuned_blocker bench
runs the same loop and, at the codes that the tuner wrote, searches the
blocker as the blocker bench does, in transients of 50 steps a cycle of the
centre. The master side's power is
the loop's time at each code pair times the transistor master's current
there, with its loads, bias leg and prescaler.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Master start-up, ``cal_en`` to the first divided edge at Q code 63 (master)
     - at most 1000
     - 67
     - 237
     - 67
     - 42
     - ns
   * - Tank amplitude over the period before that edge (master)
     - at least 20
     - 54.0
     - 40.0
     - 56.2
     - 62.1
     - mV
   * - Spacing of the following edges, departure from 8 tank periods (master)
     - at most 1
     - 0.16
     - 0.23
     - 0.05
     - 0.05
     - %
   * - Filter's tail-gate net, largest dip during the master's start-up (master)
     - at most 5
     - 0.10
     - 0.09
     - 0.08
     - 0.10
     - mV
   * - Master start-up beside ``juleq`` on its ``vtailm``, ``vbin`` and
       ``vbout`` pins, ``cal_en`` through ``juleq``, the filter asleep at its
       trim (ip, run at c2bf633)
     - at most 1000
     - 67
     - 237
     - 66
     - 42
     - ns
   * - Tank amplitude over the period before that edge (ip, run at c2bf633)
     - at least 20
     - 54.0
     - 40.3
     - 56.0
     - 58.5
     - mV
   * - Filter's tail-gate reference inside ``juleq``, behind the power-down
       pass gate, largest dip during that start-up (ip, run at c2bf633)
     - at most 5
     - 0.097
     - 0.092
     - 0.076
     - 0.104
     - mV
   * - Whole IP's supply, the master at Q code 63 beside ``juleq``, ``pd``
       high (ip, run at c2bf633)
     - at most 14 at tt
     - 8.12
     - 6.28
     - 6.42
     - 9.75
     - mW
   * - The same at the fine search's code, four above the master's
       threshold (ip, run at c2bf633)
     - at most 14 at tt
     - 5.75
     - 5.83
     - 3.99
     - 5.79
     - mW
   * - Filter's tail-gate net, largest move while the master's leg switches (bias)
     - at most 5
     - 0.023
     - 0.022
     - 0.017
     - 0.023
     - mV
   * - Master's leg, settling to 1 % after ``cal_en`` rises (bias)
     - at most 100
     - 36
     - 41
     - 40
     - 38
     - ns
   * - Master's tail gate less the filter's (bias)
     - -1 to 1
     - 0.28
     - 0.25
     - 0.20
     - 0.28
     - mV
   * - Master's leg current with ``cal_en`` high (bias)
     -
     - 185
     - 177
     - 182
     - 191
     - uA
   * - Master's threshold at 825 / 850 / 875 MHz (master)
     -
     - 29 / 26 / 23
     - 56 / 51 / 46
     - 22 / 18 / 15
     - 13 / 11 / 9
     - Q code
   * - Threshold less the filter's trimmed Q code, 825 / 850 / 875 MHz (master)
     - 4 to 5
     - 4 / 5 / 5
     - 5 / 5 / 5
     - 5 / 4 / 4
     - 5 / 5 / 5
     - codes
   * - Q codes to spare above the threshold at 825 MHz (master)
     - at least 4
     - 34
     - 7
     - 41
     - 50
     - codes
   * - Threshold less ``q_back`` at 875 MHz (master)
     - at least 0
     - 18
     - 41
     - 10
     - 4
     - codes
   * - Master frequency less the filter's centre, one code past threshold, 825 / 850 / 875 MHz (master)
     -
     - -1.67 / -1.93 / -2.05
     - -2.46 / -2.60 / -2.70
     - -1.65 / -1.79 / -1.86
     - -1.29 / -1.39 / -1.44
     - MHz
   * - Master's frequency over ``osc_div``'s, departure from 8 (master)
     - at most 0.1
     - 0.011
     - 0.007
     - 0.008
     - 0.012
     - %
   * - Master, loads and prescaler one code past threshold, 825 / 850 / 875 MHz (master)
     -
     - 4.35 / 4.20 / 4.04
     - 5.08 / 4.84 / 4.61
     - 3.33 / 3.15 / 3.01
     - 3.86 / 3.75 / 3.64
     - mA
   * - Master and prescaler with ``cal_en`` low (master)
     -
     - 0.124
     - 0.312
     - 0.002
     - 0.063
     - uA
   * - Master one code below threshold with its own noise for 400 ns, tank peak (master)
     -
     - 0.96
     - 1.04
     - 1.02
     - 0.50
     - mV
   * - The same, ``osc_div`` edges (master)
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - Prescaler, ``osc_div`` edges with 20 mV at the tank (prescaler_level)
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - Prescaler, largest amplitude with no edge / smallest that divides by 8 (prescaler_level)
     - at least 20 / at most 80
     - 41.1 / 41.1
     - 40.0 / 40.0
     - 38.5 / 38.5
     - 40.9 / 40.9
     - mV
   * - Prescaler, amplitude at which division stops on the way down (prescaler_level)
     -
     - 42.5
     - 44.8
     - 22.8
     - 43.0
     - mV
   * - Prescaler bias, settled within 1 % after ``cal_en`` (prescaler_level)
     - at most 30
     - 13.5
     - 17.7
     - 16.3
     - 10.9
     - ns
   * - Prescaler offset loop, swing past its settled value after a 5 mV step (prescaler_level)
     - at most 15
     - 7.9
     - 7.0
     - 7.1
     - 9.0
     - %
   * - Prescaler load on each master tank node at 850 MHz (prescaler)
     - at most 30
     - 21.1
     - 20.8
     - 20.9
     - 21.6
     - fF
   * - Prescaler conductance on the more loaded master tank node at 850 MHz (prescaler)
     - at most 20
     - 12.6
     - 11.1
     - 11.1
     - 14.9
     - uS
   * - Prescaler ratio at 600 MHz and 1.1 GHz, 80 mV and 1.2 V differential peak (prescaler)
     - 7.999 to 8.001
     - 8
     - 8
     - 8
     - 8
     -
   * - Prescaler current dividing, and with ``cal_en`` low (prescaler)
     - at most 1 mA, at most 1 uA
     - 0.65 mA, 0.017 uA
     - 0.53 mA, 0.043 uA
     - 0.45 mA, 0.000 uA
     - 0.81 mA, 0.011 uA
     -
   * - Bench trim's codes, frequency / Q, at 825 / 850 / 875 MHz (master)
     -
     - 37 / 25, 26 / 21, 16 / 18
     - 19 / 51, 9 / 46, 0 / 41
     - 22 / 17, 12 / 14, 2 / 11
     - 58 / 8, 46 / 6, 34 / 4
     -
   * - Tuner's codes, frequency / Q, at 825 / 850 / 875 MHz (tuned)
     -
     - 37 / 23, 26 / 21, 15 / 18
     - 19 / 51, 9 / 46, 0 / 41
     - 22 / 16, 12 / 14, 2 / 10
     - 59 / 8, 46 / 6, 34 / 4
     -
   * - Tuned centre, largest distance from the channel (tuned)
     - at most 3
     - 1.45
     - 0.63
     - 1.13
     - 1.10
     - MHz
   * - Tuned 3 dB bandwidth, narrowest and widest (tuned)
     - 16 to 20
     - 17.65 to 18.91
     - 17.36 to 19.80
     - 17.62 to 19.96
     - 16.46 to 18.28
     - MHz
   * - Tuned ripple, largest (tuned)
     - at most 2
     - 1.14
     - 1.998
     - 1.34
     - 0.00
     - dB
   * - Tuned kick decay at the calibration temperature, 20-40 against 80-100 ns, smallest (tuned)
     - at least 10
     - 19.8
     - 16.9
     - 19.1
     - 23.2
     - dB
   * - Blocker margin at the tuner's codes, 825 / 850 / 875 MHz (tuned_blocker)
     - at least 18
     - 18.50 / 19.90 / 20.12
     - 20.16 / 20.16 / 20.14
     - 20.31 / 20.69 / 20.41
     - 18.50 / 18.66 / 18.87
     - dB
   * - In-band input 1 dB compression at the tuner's codes, source EMF peak,
       825 / 850 / 875 MHz (tuned_blocker)
     -
     - 53.6 / 44.8 / 42.4
     - 46.7 / 46.6 / 45.1
     - 48.7 / 43.8 / 47.1
     - 50.6 / 48.1 / 45.8
     - mV
   * - Tuner's codes past the filter's stability limit, calibration temperature and 2 K either side (tuned)
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - Full calibration, start to ``done``, longest of three channels (tuned)
     - at most 100
     - 87.2
     - 73.8
     - 73.4
     - 73.4
     - us
   * - Master side's power over a calibration, mean at 825 / 850 / 875 MHz (tuned)
     - at most 6 at tt (worst channel)
     - 5.85 / 5.77 / 5.58
     - 5.63 / 5.47 / 5.25
     - 4.22 / 4.13 / 4.05
     - 6.27 / 6.12 / 6.04
     - mW
   * - Master side's power, peak (tuned)
     -
     - 7.62
     - 5.98
     - 5.81
     - 9.16
     - mW
   * - Whole IP averaged over a calibration with the filter asleep, worst
       channel (tuned)
     -
     - 6.13
     - 5.86
     - 4.45
     - 6.60
     - mW

The tuned ripple at ss_hot is 1.998 dB, at 875 MHz and 2 K below the
calibration temperature, where only Q code 41 keeps both the ripple and
the bandwidth within their rows from 2 K below to 2 K above (see the design
notes). Over four fixed-seed mismatch samples each at ss_hot and ff_cold in
the same run, the prescaler gave no edge at 20 mV or with no input, its
largest amplitude with no edge was 35.3 to 58.8 mV and its smallest that
divides 39.2 to 58.8 mV (CI now runs the four samples at ss_hot, which hold
both extremes). Held one code below its threshold for a whole 12 us count
window, the master's tank peaked at 1.0 to 3.0 mV and ``osc_div`` never
toggled at any corner (``make quiet-window`` on the work of commit 4b4720f,
129 CPU minutes).

Between the three channels of the tuned benches, ``make channel-blocker``
runs the tuner at every channel 0.5 MHz apart from 825 to 875 MHz and
searches the blocker as the tuned_blocker bench does at each code pair that
it writes. Where the master's threshold lies just inside a code, the tuner
reads it one code above the master's small-signal threshold, because a code
counts as oscillating only once it has grown to the detection level within
the settle time, and which of the two it reads depends on the master. The
same benches therefore also search the blocker at the Q codes that the
small-signal threshold less ``q_back`` gives, on the behavioural card and
on the transistor master (``signoff sim long/channels.toml`` on the
work of commit 2661bd3 with these benches added, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure (channel_blocker_lower and _upper)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Blocker margin at the tuner's codes, smallest over 825 to 875 MHz
     - at least 18
     - 18.48
     - 19.52
     - 19.73
     - 18.05
     - dB
   * - Blocker margin at the codes from the small-signal threshold, smallest
     - at least 18
     - 18.01
     - 19.52
     - 19.50
     - 17.39
     - dB

At ff_cold the margin at the calibration's codes falls below 18 dB for some
channels under 837.5 MHz: to 17.59 dB from 826 to 827.5 MHz (frequency code
58, Q code 7, where the transistor master's threshold is 13 and the tuner
read 14), 17.82 dB from 828 to 829.5 MHz (57/7) and 17.39 dB at 837 MHz
(52/6). At the codes that the tuner wrote in that run every channel keeps
at least 18.05 dB. The window of codes that keeps both this margin and
16 MHz 2 K below the calibration temperature is one or two codes wide
there, so a threshold read a code low leaves it (see Open items).

At the corner crossings (``make crossings`` benches master, prescaler,
prescaler_level and bias on the work of commit 4b4720f) the master's
threshold less the trim is 4 or 5 at every channel, its start-up takes 44 to
247 ns with 35 to 69 mV at the tank before the first edge, the filter's
tail-gate net moves by at most 0.03 mV while the leg switches, and the
prescaler's level is 33.7 to 42.5 mV. The tuned and tuned_blocker benches
at the same crossings (``signoff sim crossings/crossings.toml tuned
tuned_blocker`` on the work of commit dc670d2) give a calibration power
mean of 5.78 to 6.17 mW and a blocker margin at the tuner's codes of 18.81
to 20.52 dB, and the tuned rows hold at three crossings. At ff_slowpass (fast
devices, slow passives, 1.32 V, -20 C) the tuner writes Q code 3 at 875 MHz,
one below the trim, and the bandwidth reaches 20.06 MHz at the calibration
temperature and 20.19 MHz 2 K above it. The window of good codes at the top
of the band is a single code there, which the next change to the coupling
law at the top of the band is to open.

The ip bench at the same crossings (``signoff sim crossings/crossings.toml
ip`` on the work of commit c2bf633, ``pd`` high) gives a start-up of 44 to
248 ns through ``juleq``, 35.5 to 65.2 mV at the tank before the first
edge, and a dip of at most 0.13 mV on the filter's tail-gate reference.

The tuner's own checks do not depend on a corner (clean-clone CI run at commit
cfa151d):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - Value
   * - Failed checks of the self-checking testbench, of 1585 (tuner)
     - 0
     - 0
   * - Unknown output bits after reset and after a reset in mid-calibration,
       of 26,980 sampled (tuner)
     - 0
     - 0
   * - Worst setup slack at the slow / fast corner, 5 % derate (flow)
     - at least 0
     - 3.51 / 5.51 ns
   * - Worst hold slack at the slow / fast corner, 5 % derate (flow)
     - at least 0
     - 0.310 / 0.100 ns
   * - Detailed-routing violations (flow)
     - 0
     - 0
   * - KLayout DRC violations of the GDS, main rule deck (flow)
     - 0
     - 0
   * - Standard cells and their area (flow)
     -
     - 1,741 cells, 21,698 um2
   * - Die (flow)
     -
     - 67,265 um2

The testbench covers 26 channels from 825 to 875 MHz at each of the four
corners' tables, ``track`` after threshold moves of 0 to 3 codes either
way, ``manual`` in both directions, the three error causes keeping the
previous codes, both codes changing on one edge, counts over the whole
``osc_div`` range from 75 to 140 MHz with its phase against ``ref_clk``
varied, and no register changing while idle. Its frequency acceptance
allows the chosen code two counts more miss than the nearest code's,
because each of the two counts compared is good to one edge. The DRC run
leaves out the kit's extra rules, which add about four CPU minutes (one run
by hand on an earlier, denser placement of the same RTL found no marker;
they were not run on this one), and its density rules, which need metal fill
that the block does not have yet.

.. image:: tuner_layout.png

Testbench fixture
-----------------

Every filter bench wraps the same fixture around ``juleq``, the plain
ngspice deck ``benches/fixture.sp``. It holds the supply and the 100 uA
reference, a 100 ohm differential source AC-coupled through 10 pF a side,
the code drivers (0 or ``vdd`` through 1 kOhm), the ``cal_en`` driver
(low unless ``cal_level`` is set, rising at ``cal_at``), the ``pd`` driver
(low unless ``pd_level`` is set), and the next
stage's mixer input (``benches/mixer_load.spice``) on ``out_p`` and
``out_n``. The codes and the stimulus are parameters (``fcode``, ``qcode``,
``tone1``, ``freq1``, ``tone2``, ``freq2``, ``kick``, ``supply_ac``,
``ramp``, ``cal_level``, ``cal_at``, ``pd_level``), and the Python benches
set them and add only their analyses. The filter's benches leave the master
out and hold ``cal_en`` and ``pd`` low, so ``vtailm``, ``vbin`` and ``vbout`` carry only their
estimated wire loads there. The ip bench places the master beside ``juleq``
in the same fixture on those pins, raises ``cal_en`` and holds ``pd`` high,
as the pins are meant to be used. ``make fixture
CORNER=tt FCODE=26 QCODE=21`` writes the fixture with the kit's corner, the
netlists and an AC sweep into ``build/fixture/tt/``, to run by hand in
ngspice.

Performance
-----------

The figures below come from one sign-off run of ``.ci/run`` on a clean clone
at commit 634e46c (``signoff run signoff/juleq.toml``, SIGNOFF PASS). The
block decks' figures that the bench does not print as rows (noise,
compression points, the blocker's level) are those of the run at commit
db538e3, whose rows were equal to the printed digits. The figures were
taken with
the tank core extracted in both tanks and the other leaves schematic, and
the bench named in each row. The trimmed codes (frequency code, Q code) were 26 and 21 at tt,
9 and 46 at ss_hot, 12 and 14 at ss_cold, and 46 and 6 at ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Lowest centre over the codes at Q code 0 (tune)
     - at most 825
     - 779.3
     - 746.9
     - 745.2
     - 818.2
     - MHz
   * - Highest centre over the codes at Q code 0 (tune)
     - at least 875
     - 920.8
     - 884.1
     - 883.3
     - 957.3
     - MHz
   * - Largest step between adjacent codes in 825 to 875 MHz (tune)
     - at most 3
     - 2.48
     - 2.72
     - 2.79
     - 2.22
     - MHz
   * - Centre trimmed for 825 MHz (edges)
     - at most 826.5
     - 824.4
     - 825.0
     - 824.2
     - 825.8
     - MHz
   * - Centre trimmed for 875 MHz (edges)
     - at least 873.5
     - 874.0
     - 875.6
     - 875.9
     - 875.5
     - MHz
   * - 3 dB bandwidth at 850 MHz (passband)
     - 16 to 20
     - 18.32
     - 18.70
     - 18.36
     - 17.19
     - MHz
   * - Passband ripple at 850 MHz (passband)
     - at most 2
     - 0.50
     - 0.92
     - 0.85
     - 0.00
     - dB
   * - Fall of the ringing, 50-100 ns against 250-300 ns after a kick (passband)
     - at least 10
     - 51.4
     - 47.7
     - 46.0
     - 64.0
     - dB
   * - Bandwidth trimmed for 825 MHz (edges)
     - 16 to 20
     - 17.04
     - 17.76
     - 17.34
     - 16.73
     - MHz
   * - Bandwidth trimmed for 875 MHz (edges)
     - 16 to 20
     - 19.25
     - 19.44
     - 19.07
     - 18.02
     - MHz
   * - Output noise in 1 MHz at the centre (dr, .noise, run at c2bf633)
     -
     - 24.4
     - 29.0
     - 23.5
     - 18.4
     - uV rms
   * - Output 1 dB compression, differential peak (dr, transient, run at
       c2bf633)
     -
     - 95.7
     - 98.8
     - 105.0
     - 90.7
     - mV
   * - Dynamic range in 1 MHz (dr, run at c2bf633)
     - at least 65 (70 stretch)
     - 68.85
     - 67.63
     - 70.01
     - 70.83
     - dB
   * - In-band input 1 dB compression, source EMF peak (blocker, run at
       c2bf633)
     -
     - 41.3
     - 40.2
     - 39.8
     - 48.1
     - mV
   * - Blocker 100 MHz above that desenses by 1 dB, source EMF peak
       (blocker, run at c2bf633)
     -
     - 413
     - 409
     - 467
     - 416
     - mV
   * - Blocker margin (blocker, run at c2bf633)
     - at least 18
     - 20.00
     - 20.15
     - 21.39
     - 18.73
     - dB
   * - Centre tone over a tone 100 MHz above it, after a supply ramp (function)
     - at least 30
     - 41.9
     - 42.9
     - 42.5
     - 40.0
     - dB
   * - Supply power at the trimmed codes (power)
     - at most 14
     - 12.00
     -
     -
     -
     - mW

Over ten fixed-seed mismatch samples at tt, each trimmed on its own, the
bandwidth lies between 17.98 and 18.53 MHz and the ripple is at most 0.98 dB
(passband, run at c2bf633). The supply rejection, signal gain over the gain
from ``vdd`` to the differential output at the centre, is at least 38.7 dB
(psr, same run). The tank
core's two sides carry the same capacitance to ground within 0.21 fF at every
corner (tank_core deck), because each fixed MIM half puts its bottom plate on
one side.

The output tank's Q array sets the in-band compression. At the output 1 dB
point, tank 2 has lost 0.54 to 0.63 dB of gain and tank 1 up to 0.20 dB (dr,
every corner), which leaves the rest to the output transconductor and the
mixer load. gm_out takes that share on purpose, because it lowers the in-band
1 dB point without moving the blocker's desense. Below the trimmed Q code
tank 1 swings more than tank 2 in band, and the in-band 1 dB point rises by
about a dB a code while the blocker's desense stays, so the margin falls. At
the codes that the tuner writes for 825, 850 and 875 MHz, one or two below
the trim at 825 MHz, the margin is 18.50 to 20.69 dB at the four corners
(tuned_blocker, extracted core, sign-off run at commit dc670d2). Over every
channel 0.5 MHz apart the tuner's codes keep at least 18.05 dB at every
corner, but at ff_cold the margin falls to 17.39 dB below 837.5 MHz where the
threshold is read one code lower (channel_blocker_lower and _upper,
extracted core, ``signoff sim long/channels.toml`` at the four corners on
the work of commit 2661bd3 with those benches added; see Calibration
performance).

The bias cell mirrors the 100 uA reference and has no self-biased block. Its
master leg holds a feedback amplifier (XA1 and XA2 with the loads XL1 and
XL2, around XPA, compensated by XCC), which runs only while ``cal_en`` is
high. Its settling after ``cal_en`` rises, and the step response of the
prescaler's offset loop, are given under Calibration performance. The bias
deck ramps the supply and the reference together, and every output settles
within 1 % in 596 to 751 ns (bias). The supply-ramp transient of the
function bench shows the whole filter coming up and passing its tones at
every corner.

Block figures
-------------

The block decks in ``benches/`` print these at every corner of the same
sign-off run (extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Figure (deck)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Array conductance at Q code 0 and 63 (tank_core)
     - -2.16 / -6.40
     - -1.78 / -5.27
     - -2.06 / -6.10
     - -2.42 / -7.20
     - mS
   * - Tank loss at Q code 0, coil and feed included (tank_core)
     - 3.69
     - 4.44
     - 3.07
     - 3.08
     - mS
   * - Array current a step (tank_core)
     - 54.2
     - 47.2
     - 46.5
     - 58.7
     - uA
   * - Differential capacitance at frequency code 0 and 63 (tank_core)
     - 4.07 / 5.74
     - 4.44 / 6.29
     - 4.44 / 6.29
     - 3.71 / 5.19
     - pF
   * - Coupling capacitance at frequency code 0 (coupler)
     - 137.8
     - 151.4
     - 151.4
     - 124.1
     - fF
   * - Array DC transfer 2 % down, bare core at Q code 63 (tank_core)
     - 143
     - 166
     - 137
     - 134
     - mV
   * - gm_in forward transadmittance at 850 MHz, from its two-port (gm_in)
     - 1.90
     - 1.79
     - 1.84
     - 2.08
     - mS
   * - gm_in input conductance and capacitance a side (gm_in)
     - 99 / 15.5
     - 89 / 15.2
     - 90 / 15.1
     - 110 / 16.0
     - uS / fF
   * - Coupler's load to ground a node at frequency code 0 (coupler)
     - 16 / 22.3
     - 11 / 22.6
     - 16 / 22.7
     - 20 / 22.0
     - uS / fF
   * - gm_out transconductance into the mixer load (gm_out)
     - 1.06
     - 0.97
     - 1.07
     - 1.13
     - mS
   * - Input 1 dB point of gm_in's output current, DC (gm_in)
     - 1.02
     - 0.97
     - 0.93
     - 0.99
     - V
   * - Input 1 dB point of gm_out into the mixer load (gm_out)
     - 187
     - 189
     - 168
     - 184
     - mV
   * - Filter's tail current with ``pd`` high, both tanks, gm_in and gm_out
       (power_down, run at c2bf633)
     - 0.17
     - 0.41
     - 0.014
     - 0.13
     - uA
   * - Wake-up, ``pd`` falling to the tails within 1 % of their current
       (power_down, run at c2bf633)
     - 817
     - 947
     - 1235
     - 725
     - ns

The bit 0 copy of the array gives about 80 uS at tt against about 67 uS for
the mean step, because its 0.15 um fingers sit in the narrow-width region of
the kit's model (tank_core deck, tt, sign-off run). The Q code stays
monotonic.

Verilog-A model
---------------

The model in ``model/`` has one Verilog-A module a block, compiled by
OpenVAF into OSDI libraries for ngspice (``make model``). Its leaf
subcircuits (``model/juleq_model.spice``) have the names and ports of the
transistor leaves, so the coil, the tank feed, the wire loads and the top
level are the same SPICE as on transistors, and the same fixture drives
both. Every code pin is read as a logic level about ``vdd / 2``.

.. list-table::
   :header-rows: 1

   * - Block (module)
     - Equation
     - Parameters from
   * - Capacitor bank and core loss (``juleq_tank``)
     - :math:`i = G(f)\,v + \frac{d}{dt}\left[C(f)\,v\right]`, with
       :math:`C(f) = C_0 + \sum_i b_i\,\Delta C_i` and
       :math:`G(f) = G_0 + \sum_i b_i\,\Delta G_i`, part of
       :math:`C(f)` taken as capacitance to ``vss`` on each node
     - tank_core deck at frequency code 0 and every single-bit code
   * - Q array (``juleq_qarray``)
     - :math:`i = I_L(q) \tanh\left(g(q)\,v / I_L(q)\right)`, with
       :math:`g(q) = \left(g_0 + \sum_i b_i\,\Delta g_i\right)
       \left(1 - k_{\mathrm{cm}}\,(V_{\mathrm{dd}} - v_{\mathrm{cm}})\right)`
       (negative) and
       :math:`I_L(q) = \lambda\,(I_0 + I_{\mathrm{step}}\,q) / 2`; the
       tail current :math:`I_0 + I_{\mathrm{step}}\,q` is drawn from the
       two nodes, so :math:`v_{\mathrm{cm}}` falls through the coil as on
       transistors
     - tank_core deck at Q code 0, every single-bit code and 63, each bit
       referred to a common mode at ``vdd``; :math:`k_{\mathrm{cm}}` from
       Q code 63 with gm_in's quiescent current drawn from the tank;
       :math:`\lambda` from the array's 2 % compression point
   * - Coupler (``juleq_coupler``)
     - :math:`C_c(f)` from p to p and n to n, :math:`g_x(f)` across p to
       n, and :math:`C_g(f)` and :math:`G_g(f)` from every node to ground,
       each of the form :math:`X_0 + \sum_{i=3}^{5} b_i\,\Delta X_i`
     - coupler deck at codes 0, 8, 16 and 32, the load to ground from the
       coupler's own admittance matrix
   * - gm_in and gm_out (``juleq_gm_in``, ``juleq_gm_out``)
     - :math:`i = I_L \tanh\left(g_m v / I_L\right)` with
       :math:`I_L = g_m V_{1\mathrm{dB}} / 0.6125`, the input admittance,
       gm_in's output admittance, and the quiescent current at the outputs
     - gm_in deck (transfer and input admittance from its input and output
       drives together), gm_out deck into the mixer load, bias deck for the
       currents
   * - Bias (``juleq_bias``)
     - output voltages through 1 kOhm
     - bias deck

The model bench (``python3 -m juleq.bench model``, run by the sign-off at
every corner) runs the block decks on the corner's netlists, fits the cards,
trims the transistors as every bench does, and compares the model with them
at the transistors' codes. It prints the model's centre and peak gain less
the transistors' there (``centre_error_mhz``, ``gain_error_db``), which the
code map and dynamic-range planning rely on. It also trims the model on its
own and prints its codes. Near the trimmed code the bandwidth hardly follows
the net tank conductance, so the comparison is also made 8 Q codes below the
trim (Q code 0 where the trim is under 8), where an error of 5 % in the array's
conductance moved the bandwidth by 9.0 to 9.8 % at tt (design review, row
15).

The table comes from the model bench of the same sign-off run (commit
634e46c), with the transistors on the extracted core and the model fitted
from the block decks of each corner.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Transistors' trimmed codes, frequency / Q (transistors)
     - 26 / 21
     - 9 / 46
     - 12 / 14
     - 46 / 6
     -
   * - Model's own trimmed codes (model)
     - 26 / 21
     - 9 / 46
     - 12 / 14
     - 46 / 6
     -
   * - 3 dB bandwidth at the transistors' codes, transistors / model (MHz)
     - 18.32 / 18.36
     - 18.70 / 18.63
     - 18.36 / 18.39
     - 17.19 / 17.23
     -
   * - Bandwidth error at the transistors' codes, model_agreement (%)
     - 0.21
     - 0.35
     - 0.15
     - 0.23
     - at most 10
   * - Q code below the trim
     - 13
     - 38
     - 6
     - 0
     -
   * - 3 dB bandwidth there, transistors / model (MHz)
     - 22.91 / 22.88
     - 21.86 / 21.82
     - 22.28 / 22.25
     - 22.09 / 22.06
     -
   * - Bandwidth error there, model_agreement_below_trim (%)
     - 0.13
     - 0.15
     - 0.11
     - 0.13
     - at most 10
   * - Centre at the transistors' codes, transistors / model (MHz)
     - 849.41 / 849.39
     - 850.48 / 850.50
     - 848.92 / 848.91
     - 849.52 / 849.53
     -
   * - Model's centre less the transistors', model_centre_agreement (MHz)
     - -0.018
     - +0.025
     - -0.001
     - +0.011
     - -0.5 to 0.5
   * - Peak gain at the transistors' codes, transistors / model (dB)
     - 8.70 / 8.70
     - 9.07 / 9.15
     - 10.03 / 10.04
     - 7.19 / 7.21
     -
   * - Model's peak gain less the transistors', model_gain_agreement (dB)
     - +0.003
     - +0.081
     - +0.019
     - +0.021
     - -0.5 to 0.5
   * - Bandwidth at the model's own trim (MHz)
     - 18.36
     - 18.63
     - 18.39
     - 17.23
     -

Before the coupler's load to ground, gm_in's input admittance and the
array's common-mode term were added, the model's centre lay 1.0 to 1.3 MHz
and its gain 0.5 to 1.05 dB above the transistors', and its own trim was one
code away at ss_hot and ss_cold (model bench, sign-off run at commit
31d82c9; see the design notes). At the four corner crossings the centre
agrees within 0.06 MHz and the gain within 0.03 dB (model bench, signoff sim
of the crossings configuration).

The model's admittances are taken at 850 MHz and held over frequency. It has no noise sources, so it gives no dynamic range, and
no supply path, so it gives no supply rejection. Its transconductors are
fitted at their 1 dB points, so beyond them they deliver more current than
their tails could (gm_in's limit is 3.1 mA at tt against a tail that
saturates near 1.9 mA). ``make model-cards`` writes the typical cards into
``model/typical.spice``, for running the model by hand with the fixture.

Code map
~~~~~~~~

``make codemap`` takes the model's AC response at all 4,096 code pairs of
one corner, with the trim's phase test for stability, and writes the centre,
bandwidth and ripple into ``build/codemap/``. One run at each corner, with
the model's coupler load and the array's common-mode term in the fit, gave
the ranges below (67 s wall and 218 s CPU at tt on four workers). The
bandwidths leave out codes whose band spans fewer than four sweep steps,
which lie just below the stability limit.

.. list-table::
   :header-rows: 1

   * - Figure (model, make codemap)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Centre over the stable codes
     - 767.0 to 920.8
     - 735.8 to 884.1
     - 740.5 to 883.3
     - 810.2 to 957.2
     - MHz
   * - 3 dB bandwidth over the stable codes
     - 12.10 to 45.69
     - 2.08 to 72.59
     - 11.60 to 37.55
     - 2.01 to 24.53
     - MHz
   * - First unstable Q code over the frequency codes
     - 17 to 39
     - 47 to 63, none at codes 29 to 63
     - 15 to 36
     - 2 to 15
     -

The first unstable Q code rises with the frequency code, because the coil's
parallel loss grows as the centre falls. At ss_hot the array cannot undo
the loss below about 812 MHz (frequency codes 29 to 63), and at ff_cold the
base copy alone nearly does so at the top of the range. At tt every
frequency code has a Q code within 0.62 MHz of 18 MHz. Between 825 and
875 MHz (frequency codes 16 to 37) that code has up to 3.25 dB of ripple,
so the trim, which holds the ripple to 1 dB first, takes a code nearby
within 1.5 MHz of 18 MHz instead. Above about 880 MHz (codes 0 to 13) the
code nearest 18 MHz has 1.4 to 6.8 dB of ripple. At ss_hot the widest
bandwidths belong to low frequencies where the array cannot undo the loss.

.. image:: codemap.png

Blocker curve
~~~~~~~~~~~~~

``make blocker-curve`` trims the transistors, fits the model at the same
corner, and at the transistors' codes finds, in transient on the model, the
blocker level that desenses a small wanted tone at the centre by 1 dB, for
offsets of 20 to 200 MHz on both sides. The wanted tone is a tenth of the
in-band input 1 dB point, and the reference is the wanted tone with the
blocker 20 dB under that point. The margin is the blocker level over the
in-band input 1 dB point. One run at tt (fcode 26, Q code 21), with the
model's coupler load and the array's common-mode term in the fit, gave the
figures below in 390 s wall and 661 s CPU. The model's in-band input 1 dB
point was 41.62 mV, and the transistors' 41.26 mV.

.. list-table::
   :header-rows: 1

   * - Offset (MHz)
     - 20
     - 40
     - 60
     - 80
     - 100
     - 120
     - 140
     - 160
     - 180
     - 200
   * - Margin above the centre (dB)
     - 2.82
     - 12.83
     - 16.04
     - 18.08
     - 19.28
     - 20.29
     - 20.58
     - 21.37
     - 21.41
     - 21.64
   * - Margin below the centre (dB)
     - 3.11
     - 11.01
     - 15.19
     - 17.67
     - 19.36
     - 20.83
     - 21.76
     - 22.56
     - 23.25
     - 23.67

The worst offset is +20 MHz, just outside the passband, with 2.82 dB. The
margin passes the specification's 18 dB from 80 MHz above the centre and
from 100 MHz below it. At +100 MHz the model gives 19.28 dB (383 mV) and the
transistors' blocker bench 19.84 dB (405 mV) in the same run. Every offset
found its desense point.

.. image:: blocker_curve.png

Changes from the published design
---------------------------------

JULEQ ports the two-pole filter of Kuhn, Yanduru and Wyszynski ("Q-Enhanced
LC Bandpass Filters for Integrated Wireless Applications", IEEE Transactions
on Microwave Theory and Techniques, 1998) from 0.8 um CMOS at 2.7 V to
SG13G2 at 1.2 V. Three changes follow from the process and the flow.

Capacitive coupling in place of magnetic coupling
    The published filter couples its resonators through the mutual
    inductance of two placed spirals and adds a coupling neutralization
    circuit with a four-bit trim, because a lossy spiral's induced signal is
    not in quadrature and tilts the passband (Section V, coupling
    neutralization circuits). The extraction used here gives capacitance
    only and no mutual inductance, so the coupling could not be designed or
    checked on the drawn circuit. JULEQ couples the tanks p to p and n to n
    through MIM capacitors, whose current is in quadrature with the voltage,
    so there is nothing to neutralize and no trim. Segments switched by the
    upper three frequency bits keep the coupling near 1.5 % of the node
    capacitance over the tuning range and the MIM corner. A fixed pair of
    rppd resistors crossing between the tanks damps the in-phase mode, which
    the coil's loss would otherwise leave less damped than the other, and
    takes the place of the neutralization trim.

Higher coil Q and a lower enhancement ratio
    The published coils had a Q under 3. Here the coil has a Q of 8, and with
    the tank feed and the bank the tank's own Q is 7.2 at tt. Each tank
    runs at a loaded Q of about 99 at the trimmed codes (from the 18.32 MHz
    bandwidth and the coupling-to-loss product of 1.47, passband, tt), so the
    enhancement ratio is about 14 instead of more than 20. The
    dynamic range of a Q-enhanced resonator (Section III of the published
    paper) is

    .. math::

       \mathrm{DR} = \frac{P_{1\mathrm{dB}}}{4kT(F+1)B_{\mathrm{IF}}}
       \left(\frac{Q_o}{Q}\right)^2

    with :math:`P_{1\mathrm{dB}}` the compression power in the tank's own
    parallel resistance :math:`R_p`. The current was set from it. For the
    66 dB that the design keeps (1 dB above the specification) in
    :math:`B_{\mathrm{IF}} = 1` MHz at 27 C, with :math:`F = 1` and
    :math:`Q_o / Q = 7.2 / 99`, it asks for a compression power of 25 uW in
    :math:`R_p = 271` ohm (3.695 mS, tank_core deck, tt), which is 116 mV
    peak across each tank.

    The Q array holds that swing, and its own compression is multiplied by
    the enhancement ratio. One dB of gain is a 12 % rise in the net tank
    conductance, which is a loss of only about 0.9 % in the array's
    conductance. The array's tail current is therefore sized on its
    small-signal compression, not on its current limit. At the trimmed code
    (Q code 21 at tt) the tail is 2.87 mA per tank, and the bare array on
    the extracted core loses 1 % of its DC conductance at 101 mV, about
    0.9 % for a sine of 111 mV (DC transfer at tt, Q codes 0, 21 and 63 gave
    the same point). Tank 2 swings 111 mV peak at the output 1 dB point, and
    the dynamic range is 68.80 dB (dr, tt, extracted, run at 31d82c9), 3.2 dB above what the
    equation gives for that swing with :math:`F = 1`.

1.2 V supply
    The sg13_lv devices are thin-oxide devices for 1.2 V, against the
    published 2.7 to 3.0 V. The coil's centre tap sits at ``vdd``, so both
    tank nodes swing about ``vdd`` and the array pairs' drains and gates
    share that level, with the tails at about 0.5 V. gm_in's gates are
    biased near 1.0 V and its sources are degenerated by one rppd between
    them, and gm_out senses tank 2 through MIM capacitors so that its gates
    can sit lower than ``vdd``. The whole filter takes 12.00 mW at tt,
    against 208 mW (77 mA at 2.7 V) for the published filter alone, for a
    10 dB lower dynamic-range target.

Layout
------

The tank core is drawn by ``layout/tank_core.tcl`` from the kit's Magic
device generators, 236 um by 209 um. The capacitor bank and the two fixed
MIM halves lie above the TopMetal1 feed bars of tp (left) and tn (right), and
the Q array below them, each cross-coupled pair interdigitated with dummies
at the row ends and the tails of all copies in one row interleaved by
weight. Each bank bit has one pair of floating nets, and its switch and pull
devices are drawn as single gate regions across the tank's axis. The
extraction that every bench simulates (``make extract``) merges the parallel
fingers of each device, which keeps it at 67 MOS against 65 on the
schematic.

.. image:: tank_core_layout.png

Plots
-----

``make plots`` draws these from the benches, on transistors with the
extracted core: the passband at the trimmed codes of every corner, each
corner trimmed on its own, the tuning curve at Q code 0 and the in-band
compression curve at tt. It also runs ``make codemap``, ``make
blocker-curve`` and ``make layout-plot``, whose pictures are shown above.
One run drew the pictures in this datasheet, and the blocker curve was
drawn again after the model's array limit was fitted.

.. image:: passband.png

.. image:: tuning.png

.. image:: compression.png

The compression curve's 1 dB point (40.4 mV in, 94.1 mV out) is read on a
2 dB grid. The dr and blocker benches refine it (41.0 mV in and 95.1 mV out
at tt).

Open items
----------

Every row of the sign-off configurations is met: the specification's rows
at the trim's codes, the calibration's rows at 825, 850 and 875 MHz, the
master's start-up and the tuner's bench and flow rows. ``signoff/pending``
holds no row of those configurations (sign-off run of ``.ci/run`` on a clean clone at
commit dc670d2, SIGNOFF PASS on both configurations). It holds one row of
the crossings configuration, the first item below, and one of the channel
sweep's configuration (``long/channels.toml``), the blocker margin at the
calibration's codes at ff_cold, the seventh. The dynamic range misses
its 70 dB stretch at tt and ss_hot (68.85 and 67.63 dB), which gates
nothing.

The calibration holds at the four corners, with these known limits:

* At the crossing ff_slowpass the tuner writes a Q code one below the only
  code that holds 20 MHz at 875 MHz, and the bandwidth reaches 20.19 MHz 2 K
  above the calibration temperature (crossings runs on the work of commits
  4b4720f and dc670d2). The window of good codes at the top of the band is a single
  code at the slow corners and at that crossing, so the coupling at the top
  of the band has to fall before every case holds.
* The master's threshold less the filter's trim is 4 or 5 codes at every
  channel, corner and crossing, but at 825 MHz its fractional value spans
  1.3 codes, mostly from the filter's own trim, so it sits near a rounding
  edge at ss_hot.
* The master's frequency offset spreads 1.4 MHz over the corners, against
  the 1 MHz of the accuracy budget. The tuned centre stays within 1.5 MHz
  of the channel.
* The master side's power averages 6.27 mW at ff_cold and 6.17 mW at the
  crossing ff_hot_lv, over the 6 mW that the budget sets at tt.
* The prescaler's offset loop swings 7 to 9 % past its settled value once
  after a step, and in one of eight mismatch samples it had not settled
  80 ns after the step, so that figure read 100 %. Its input conductance
  differs between the two tank nodes by up to 10 uS at the corners and
  13.4 uS at a crossing, with 15.9 uS on the more loaded node (row: 20 uS).
* ``track`` does not search again over the whole Q range when the threshold
  lands on the edge of its window, and it takes 15.2 to 15.4 us against a
  budget of 10 us.
* At ff_cold the blocker margin at the calibration's codes falls to
  17.39 dB at 837 MHz and to 17.59 dB near 827 MHz where the master's
  threshold is read a code below the tuner's own read, against the
  specification's 18 dB (channel_blocker_lower, the second item of
  ``signoff/pending``). At the codes that the tuner wrote it keeps 18.05 dB
  or more at every channel and corner (``signoff sim long/channels.toml``,
  extracted core, work of commit 2661bd3 with the benches added). Three
  changes were tried and not kept (blocker runs by hand at ff_cold on the
  extracted core, same work; see the design notes): a smaller gm_out tail
  reaches 17.87 dB at the worst code before the gm_out linearity row runs
  out, and more coupling at the bottom of the band lowers the margin.
* The tuned rows are judged at the written code alone, not at its
  neighbours, and have not been run under mismatch between the master and
  the filter.

Three clean-clone runs of ``.ci/run`` passed in 27.9, 25.2 and 25.6
minutes on eight cores but took 177.0, 166.5 and 166.0 CPU minutes (commits
4b4720f, 6109b92 and ace4085), over CI's budget of 150 CPU minutes. The run
at commit cbedae4 took 10.4 minutes and 68.4 CPU minutes on a faster
machine, where the unchanged flow took 3.3 minutes against 11.2, and the run
at commit c2bf633 11.7 minutes and 80.4 CPU minutes on that machine. The
run at commit dc670d2, which adds the tuned_blocker bench (42.7 CPU
minutes), took 21.4 minutes and 125.0 CPU minutes on a machine of about the
same speed, so the budget stays open until a run on a slower machine meets
it (see the README and the design notes).
