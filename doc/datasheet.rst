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
check and the kick are both needed.

Testbench fixture
-----------------

Every filter bench wraps the same fixture around ``juleq``, the plain
ngspice deck ``benches/fixture.sp``. It holds the supply and the 100 uA
reference, a 100 ohm differential source AC-coupled through 10 pF a side,
the code drivers (0 or ``vdd`` through 1 kOhm), and the next stage's mixer
input (``benches/mixer_load.spice``) on ``out_p`` and ``out_n``. The codes
and the stimulus are parameters (``fcode``, ``qcode``, ``tone1``,
``freq1``, ``tone2``, ``freq2``, ``kick``, ``supply_ac``, ``ramp``), and the
Python benches set them and add only their analyses. ``make fixture
CORNER=tt FCODE=26 QCODE=21`` writes the fixture with the kit's corner, the
netlists and an AC sweep into ``build/fixture/tt/``, to run by hand in
ngspice.

Performance
-----------

The figures below come from the sign-off run of ``.ci/run`` on a clean clone
(``signoff run signoff/juleq.toml``, extracted core), with the bench named in
each row. The trimmed codes (frequency code, Q code) were 26 and 21 at tt,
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
   * - Output noise in 1 MHz at the centre (dr, .noise)
     -
     - 24.4
     - 29.0
     - 23.5
     - 18.4
     - uV rms
   * - Output 1 dB compression, differential peak (dr, transient)
     -
     - 95.1
     - 98.1
     - 104.1
     - 90.7
     - mV
   * - Dynamic range in 1 MHz (dr)
     - at least 65 (70 stretch)
     - 68.80
     - 67.57
     - 69.93
     - 70.82
     - dB
   * - In-band input 1 dB compression, source EMF peak (blocker)
     -
     - 41.0
     - 39.9
     - 39.5
     - 48.1
     - mV
   * - Blocker 100 MHz above that desenses by 1 dB, source EMF peak (blocker)
     -
     - 406
     - 392
     - 497
     - 421
     - mV
   * - Blocker margin (blocker)
     - at least 18
     - 19.90
     - 19.84
     - 22.01
     - 18.83
     - dB
   * - Centre tone over a tone 100 MHz above it, after a supply ramp (function)
     - at least 30
     - 41.9
     - 42.7
     - 42.5
     - 40.1
     - dB
   * - Supply power at the trimmed codes (power)
     - at most 14
     - 12.00
     -
     -
     -
     - mW

Over ten fixed-seed mismatch samples at tt, each trimmed on its own, the
bandwidth lies between 17.99 and 18.49 MHz and the ripple is at most 0.96 dB
(passband). The supply rejection, signal gain over the gain from ``vdd`` to
the differential output at the centre, is at least 38.5 dB (psr). The tank
core's two sides carry the same capacitance to ground within 0.21 fF at every
corner (tank_core deck), because each fixed MIM half puts its bottom plate on
one side.

The output tank's Q array sets the in-band compression. At the output 1 dB
point, tank 2 has lost 0.54 to 0.63 dB of gain and tank 1 up to 0.20 dB (dr,
every corner), which leaves the rest to the output transconductor and the
mixer load. gm_out takes that share on purpose, because it lowers the in-band
1 dB point without moving the blocker's desense.

The filter has no feedback amplifier and no self-biased block, because the
bias cell mirrors the 100 uA that the bench supplies, so no loop stability
or start-up run applies. The bias deck ramps the supply and the reference
together, and every output settles within 1 % in 596 to 751 ns (bias). The
supply-ramp transient of the function bench shows the whole filter coming up
and passing its tones at every corner.

Block figures
-------------

The block decks in ``benches/`` print these at every corner of the sign-off
run (extracted core, other blocks schematic).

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

The bit 0 copy of the array gives about 80 uS at tt against about 67 uS for
the mean step, because its 0.15 um fingers sit in the narrow-width region of
the kit's model (tank_core deck, tt, sign-off run). The Q code stays
monotonic.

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
    the tank feed and the bank the tank's own Q is QEQ_QO at tt. Each tank
    runs at a loaded Q of about QEQ_Q at the trimmed codes, so the
    enhancement ratio is about QEQ_RATIO instead of more than 20. The
    dynamic range of a Q-enhanced resonator (Section III of the published
    paper) is

    .. math::

       \mathrm{DR} = \frac{P_{1\mathrm{dB}}}{4kT(F+1)B_{\mathrm{IF}}}
       \left(\frac{Q_o}{Q}\right)^2

    with :math:`P_{1\mathrm{dB}}` the compression power in the tank's own
    parallel resistance :math:`R_p`. The current was set from it. For the
    66 dB that the design keeps (1 dB above the specification) in
    :math:`B_{\mathrm{IF}} = 1` MHz at 27 C, with :math:`F = 1` and
    QEQ_NUMBERS
    The swing is held by the Q array. A tanh-limited pair keeps its
    conductance within 1 dB up to :math:`0.61 I_{\mathrm{tail}} / (2|g|)`,
    and a MOS pair compresses earlier than that, so the array's tail current
    at the trimmed code was set at about twice the tanh figure. QEQ_RESULT

1.2 V supply
    The sg13_lv devices are thin-oxide devices for 1.2 V, against the
    published 2.7 to 3.0 V. The coil's centre tap sits at ``vdd``, so both
    tank nodes swing about ``vdd`` and the array pairs' drains and gates
    share that level, with the tails at about 0.5 V. gm_in's gates are
    biased near 1.0 V and its sources are degenerated by one rppd between
    them, and gm_out senses tank 2 through MIM capacitors so that its gates
    can sit lower than ``vdd``. The whole filter takes QEQ_POWER mW at tt,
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

The plots are drawn by ``make plots`` at the typical corner on the
extracted core.

.. image:: passband.png

.. image:: tuning.png

Open items
----------

The rows and parts that are not met or not built stand in
``signoff/pending``, each with its reason and best figure.
