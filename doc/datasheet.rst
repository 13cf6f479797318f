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
transconductor drives tank 1 as a current. Tank 2 is coupled to tank 1 by one
MIM capacitor on each side, and a pair of rppd resistors crosses between the
tanks to load the upper (in-phase) mode, which the coil's falling loss would
otherwise leave less damped than the lower one. The output transconductor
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
2. From Q code 0 the Q code is stepped upward. A code counts as stable only
   while the phase of the tank 1 response, referred to that at Q code 0,
   stays within 90 degrees. The search stops at the first code past that.
3. Among the stable codes with a coupling-to-loss product (``|V2 / V1|`` at
   the centre) of at least 1 and at most 1 dB of ripple, the code whose
   bandwidth is nearest 18 MHz is taken. Where that bandwidth lies more than
   1.5 MHz from 18 MHz, the search is repeated with 1.75 dB of ripple
   allowed.
4. The frequency code is found again at that Q code, and step 3 is repeated,
   because the array's capacitance moves the centre by about 5 MHz.
5. A kick transient must show the ringing dying away, or the Q code is
   stepped down by one.

An AC sweep cannot tell an oscillating code from a stable one, so the phase
check and the kick are both needed.

Performance
-----------

RESULTS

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
