JULEQ datasheet
===============

JULEQ is an 850 MHz two-pole Q-enhanced LC bandpass filter for the preselect
and first-IF position of a sub-GHz receiver, in IHP SG13G2 with sg13_lv
devices on a 1.2 V supply. It gives an 18 MHz 3 dB bandwidth, tunes its
centre over 825 to 875 MHz in steps of less than 3 MHz, and keeps more than
65 dB of in-band dynamic range in a 1 MHz channel.

Every figure in this datasheet comes from the schematic: leaf cells netlisted
from xschem, the levels above them in SPICE, the coil as a lumped model, and
estimated wire loads and tank feed resistance. No layout has been drawn yet,
so no figure comes from an extracted netlist, and the Verilog-A model is not
built, so none comes from the model.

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

Performance
-----------

The figures below come from one ``signoff run signoff/juleq.toml`` on the
schematic, with the bench named in each row. The trimmed codes (frequency
code, Q code) were 27 and 29 at tt, 10 and 54 at ss_hot, 12 and 20 at ss_cold,
and 47 and 12 at ff_cold.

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
     - 782.2
     - 749.0
     - 747.3
     - 821.9
     - MHz
   * - Highest centre over the codes at Q code 0 (tune)
     - at least 875
     - 924.9
     - 886.2
     - 885.5
     - 970.1
     - MHz
   * - Largest step between adjacent codes in 825 to 875 MHz (tune)
     - at most 3
     - 2.48
     - 2.71
     - 2.75
     - 2.22
     - MHz
   * - Centre trimmed for 825 MHz (edges)
     - at most 826.5
     - 825.1
     - 824.0
     - 825.7
     - 825.1
     - MHz
   * - Centre trimmed for 875 MHz (edges)
     - at least 873.5
     - 874.1
     - 874.0
     - 874.5
     - 874.9
     - MHz
   * - 3 dB bandwidth at 850 MHz (passband)
     - 16 to 20
     - 18.30
     - 18.91
     - 18.71
     - 16.95
     - MHz
   * - Passband ripple at 850 MHz (passband)
     - at most 2
     - 0.55
     - 0.57
     - 0.52
     - 0.00
     - dB
   * - Fall of the ringing, 50-100 ns against 250-300 ns after a kick (passband)
     - at least 10
     - 50.9
     - 54.1
     - 52.4
     - 57.6
     - dB
   * - Bandwidth trimmed for 825 MHz (edges)
     - 16 to 20
     - 17.81
     - 17.86
     - 17.94
     - 16.68
     - MHz
   * - Bandwidth trimmed for 875 MHz (edges)
     - 16 to 20
     - 19.01
     - 19.20
     - 19.02
     - 18.27
     - MHz
   * - Output noise in 1 MHz at the centre (dr, .noise)
     -
     - 29.3
     - 32.5
     - 25.7
     - 23.5
     - uV rms
   * - Output 1 dB compression, differential peak (dr, transient)
     -
     - 106.3
     - 106.3
     - 112.4
     - 104.4
     - mV
   * - Dynamic range in 1 MHz (dr)
     - at least 65 (70 stretch)
     - 68.2
     - 67.3
     - 69.8
     - 69.9
     - dB
   * - In-band input 1 dB compression, source EMF peak (blocker)
     -
     - 38.0
     - 41.2
     - 40.8
     - 41.8
     - mV
   * - Blocker 100 MHz above that desenses by 1 dB, source EMF peak (blocker)
     -
     - 353
     - 348
     - 404
     - 365
     - mV
   * - Blocker margin (blocker)
     - at least 18
     - 19.35
     - 18.54
     - 19.92
     - 18.83
     - dB
   * - Centre tone over a tone 100 MHz above it, after a supply ramp (function)
     - at least 30
     - 42.0
     - 42.0
     - 41.6
     - 40.9
     - dB
   * - Supply power at the trimmed codes (power)
     - at most 14
     - 11.35
     -
     -
     -
     - mW

Over ten fixed-seed mismatch samples at tt, each trimmed on its own, the
bandwidth lies between 17.95 and 18.44 MHz and the ripple is at most 0.99 dB
(passband). The supply rejection, signal gain over the gain from ``vdd`` to
the differential output at the centre, is at least 37.8 dB (psr). Without
mismatch the circuit is symmetric, and the same bench gives 207 dB (psr, tt,
no mismatch, run outside the sign-off command).

The output tank's Q array sets the in-band compression. At the output 1 dB
point, tank 2 has lost 0.69 to 0.76 dB of gain and tank 1 up to 0.24 dB (dr,
every corner), which leaves the rest to the output transconductor and the mixer
load. gm_out takes that share on purpose, because it lowers the in-band
1 dB point without moving the blocker's desense.

The filter has no feedback amplifier and no self-biased block, because the
bias cell mirrors the 100 uA that the bench supplies, so no loop stability
or start-up run applies. The supply-ramp transient of the function bench
shows the whole filter coming up and passing its tones at every corner.

Plots
-----

The plots are drawn by ``make plots`` at the typical corner on the
schematic.

.. image:: passband.png

.. image:: tuning.png

Open items
----------

The rows and parts that are not met or not built stand in
``signoff/pending``, each with its reason and best figure.
