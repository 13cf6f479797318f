Design notes
============

Each entry is a failure met while the filter was brought up, with its cause
and the fix that was kept. Figures name the run that showed them.

Tail gate left floating
-----------------------

The first bias cell had no path from the reference diode to the tail gate
net, so every mirror tail sat at an undefined gate voltage (0.21 V at tt,
schematic, first operating point). The tail gate is now taken from the
reference diode through an rppd and MIM low-pass (about 21 kOhm and
1.35 pF), which also keeps the reference's noise out of the tails.

Bench source without a return
-----------------------------

The first bench fixture returned the source's minus side to ground instead
of to its own 50 ohm, so the differential source drove no current and the
gain read -98 dB (tt, schematic, Q codes 27 to 31). The 50 ohm resistor now
runs from the source's minus node, and a unit test checks both halves of the
100 ohm source.

Gate-bias PMOS mirror in triode
-------------------------------

The PMOS copies that feed the gate-bias replicas were 4 um by 1 um. Their
gate-source voltage left only 0.2 V across the copy that feeds the 1.0 V
replica, so it ran in triode and ``vbin`` came out low. They are now 24 um
by 1 um, which leaves about 0.5 V of source-gate voltage.

Switched units loaded by their pull-ups
---------------------------------------

With 0.15 um by 0.5 um pull-ups, an off unit's bottom plate sat on a
resistance close to the reactance of its own junction capacitance, which is
the worst case for loss. At frequency code 0 the loaded tank showed
0.76 mS more loss than the coil and feed alone (tt, schematic, tank with
both transconductors). The pull-ups are now 0.15 um by 4 um, weak enough
that an off plate floats, and the excess loss is about 0.1 mS.

Q array short of conductance
----------------------------

The first array (29 uS per step at 25 uA a step) reached only a = 0.4 at
its full code at tt, because the tank loss was 4.0 to 4.7 mS with the
transconductors and the wiring in place, not the 3.7 mS of the budget. The
array then carried 50 uA a step with about 58 uS a step and a base copy of
32 steps.

LSB pair too narrow to draw
---------------------------

At that density the bit 0 pair came out 0.27 um wide at minimum length, one
finger a device. It could not be drawn as interdigitated halves, because each
finger would be 0.135 um, under the kit's 0.15 um minimum, and rounding the
fingers up would have made the LSB 11 % strong. The bit 0 devices now have
two 0.15 um fingers at a channel of 0.145 um, which keeps the W/L of the
other copies within 0.4 %, so their overdrive and the binary weights still
track over process and temperature. Bits 1 and 2 keep the minimum channel with
two fingers each.

Lower passband hump damped more than the upper
----------------------------------------------

The coil's loss conductance falls as the square of frequency. The two
modes of the coupled pair lie about 13 MHz apart, so the lower mode saw
about 0.12 mS more loss than the upper one, which is a large share of a net
conductance of 0.3 mS. The response had a shoulder and a peak instead of two
humps (tt, schematic, Q codes 27 to 35). A pair of rppd resistors of about
8.3 kOhm now crosses between the tanks (tank 1 p to tank 2 n, and tank 1 n
to tank 2 p). They carry current only in the in-phase mode, which is the
upper one, so the two modes see equal damping. This replaces the magnetic
coupling's neutralization trim of the published design.

Supply ripple turned differential by the bank switches
------------------------------------------------------

With two fingers, the kit's MOS model gives the switch unequal source and
drain junction areas. Every bank switch bridges the p and n sides of the
tank, so the two sides carried unequal capacitance, and supply ripple came
out at the output 29 dB below the signal with no mismatch at all (psr,
tt, schematic). The switches now have one finger each, and the same run gives
207 dB.

Gear integration damping the passband
-------------------------------------

With Gear integration at a 25 ps step, the transient gain at the centre was
1 dB below the AC gain (2.54 against 2.86, tt, schematic, 4 mV input). A
Q-enhanced tank turns a small numerical loss into a large change of net
conductance. Trapezoidal integration at the same step gives 2.85, so every
simulation runs with ``method=trap``.

Slow settling after code edges
------------------------------

When the codes rose at the start of a transient, the tail gate's low-pass
took over 200 ns to recover from the array's switching, and the output tone
was still 1.8 dB high at 200 ns (tt, schematic). Benches that hold the codes
static now start from an operating point with the codes applied. The
function bench, which ramps the supply and the codes together, fits its
tones from 600 to 700 ns.

Centre moves with the Q code
----------------------------

The array's capacitance changes as copies turn on, so the centre fell by
about 5 MHz between Q code 0 and the trimmed code (tt, schematic). The trim
now finds the frequency code again at the trimmed Q code and repeats the Q
search there.

Blocker margin short at the typical corner
------------------------------------------

With 1.4 mA tails and a 20 um pair, gm_in lost 0.33 dB of gain to a 320 mV
blocker on its own (gm_in alone, tt, two-tone transient), which was a third
of the 1 dB desense. The margin was 17.0 dB (blocker, tt, schematic). The
pair is now 40 um with 2.0 mA tails and about 370 ohm of degeneration, which
keeps Gm near its old value and cuts gm_in's share to 0.09 dB. The same
bench then gave 19.1 dB, for 1.4 mW more supply power.

Bandwidth window against the MIM corner
---------------------------------------

The coil pins the node capacitance, so the bandwidth follows the coupling
MIM by its 10 % corner spread, and the 16 to 20 MHz window is only 11 % either
side of 18 MHz. With the trim held to 1 dB of ripple, ff_cold reached 16.3 MHz
and ss_hot only 20.05 MHz (passband, schematic). The trim now takes the code
nearest 18 MHz at 1 dB of ripple, and only where that code, found again at
its own Q code, lies more than 1.5 MHz from 18 MHz does it search again with
1.75 dB allowed. The Q step is coarse at the cold corners (a moves from 1.64
to 2.05 in one code at ss_cold), so the wider allowance is what brings
ss_cold from 19.95 MHz to about 19.4 MHz. The typical corner keeps its 1 dB
code and the lower coupling that favours blocker margin.

Ringing after the supply ramp
-----------------------------

The function bench ramps the supply and the codes together over 100 ns. The
ramp starts both tanks ringing near their limiting amplitude (125 mV at the
output against an 11 mV tone), and the ringing took about 300 ns to die
away, so a fit at 360 to 400 ns mixed it into the tones and gave 21.8 dB of
selectivity (function, tt, schematic). The bench now fits the tones over
600 to 700 ns.

Top of the range lost at the trimmed Q code
-------------------------------------------

The tuning sweep runs at Q code 0, where ss_hot reached 879 MHz. At its
trimmed Q code the array adds capacitance, and the highest centre the trim
could find was 870 MHz (edges, ss_hot, schematic). The fixed MIM was cut to
50.3 um square and the bank unit raised to 6.2 um square, which gives
876.5 MHz at ss_hot and 824.8 MHz at ff_cold at their trimmed codes. The
edges bench now holds both ends at the trimmed codes as rows of their own.

Bandwidth lost at the band edges
--------------------------------

With one fixed coupling capacitor a side, ``k f0`` grows as the cube of the
centre, and the MIM corner moves ``k`` by 10 % as well. Trimmed for 825 and
875 MHz, the bandwidth ran from 14.9 MHz (825 MHz, ff_cold) to 21.6 MHz
(875 MHz, ss_hot), while every row at 850 MHz passed (edges, schematic). The
coupling now sits in a leaf of its own: a fixed MIM of about 138 fF a side
and segments on frequency bits 3 to 5 (two 13.7 fF units in series with a
switch, 1, 2 and 4 units) that add coupling in proportion to the bank
capacitance of those bits. ``k`` then stays near 1.5 % at every code, and
because the code that reaches a frequency follows the MIM corner, ``k`` no
longer follows the corner either. The first cut of the segments gave
15.9 MHz at 825 MHz and ff_cold, short of 16 MHz, because the lowest
coupling-to-loss product that the trim accepts sets the narrowest
bandwidth there. The fixed and switched coupling were both raised by about
5 %, which gave 16.7 MHz (edges, ff_cold).

No load-trim capacitor
----------------------

With the coupling reduced to 1 um MIMs, tank 1 (loaded by gm_in's drains)
and tank 2 (loaded by gm_out's coupling capacitors) both peaked at
857.65 MHz on a 50 kHz grid (tt, schematic), so no capacitor is needed to
equalise their loads.

Coupling segments counted in the bank weights
---------------------------------------------

Each coupling segment also moves the centre, by about 1.2 % of its bit's
weight, so with equal bank units the step from code 7 to 8 grew to 2.92 MHz
at ss_cold against 2.7 MHz for its neighbours (tune, schematic). The bank
units of bits 3 to 5 are now 6.21 um square against 6.25 um for bits 0 to 2,
which counts the segments in those bits' weights, and the largest step is
2.75 MHz (tune, ss_cold).

Blocker margin at ff_cold
-------------------------

With the coupling segments in place, ff_cold trims at the lowest
coupling-to-loss product the trim accepts, and its blocker margin was
18.09 dB (blocker, ff_cold, schematic). In band the output tank's array
compresses first, so the in-band 1 dB point and the blocker's desense
both follow the tanks. gm_out was given a share of the in-band compression
on purpose: its tail went from 1.0 to 0.7 mA and its degeneration from about
95 to about 25 ohm. Tried one at a time, the smaller tail gave 18.29 dB and
the lighter degeneration 18.45 dB at ff_cold, each for about 0.3 dB of
dynamic range at ss_hot (67.7 and 67.6 dB against 67.96 dB).

Trimmed centre more than half a step from its target
----------------------------------------------------

Near 825 MHz at ss_hot the array's capacitance moves the centre by about
10 MHz between Q code 0 and the trimmed code, and one pass of finding the
frequency code again left the centre at 826.5 MHz, 1.5 MHz from its target
(edges, ss_hot, schematic). The trim now repeats the frequency and Q
searches until neither code moves, at most three times, and the same run
gives 824.0 MHz. The Q code there is 60 of 63, which is the thinnest range
margin of the array at any corner.

Extracted core six times slower than its schematic
--------------------------------------------------

Magic writes every gate region of a drawn device as a device of its own and
does not merge them, even when they share all their nets. The first drawn
core extracted as 318 MOS against 65 on the schematic, 190 of them tail
fingers, and a kick transient of the whole filter cost 23.2 ms of CPU per
time point against 5.4 ms on the schematic (tt, 6,224 points). The bank
devices were redrawn as single gate regions where they fit, and the core is
now extracted by the project's own Magic script with conservative merging of
parallel fingers of equal size (``make extract``). That netlist has 67 MOS,
matches the schematic in LVS and carries all of Magic's capacitance. The same
transient costs 6.2 ms per point.

Tuning range lost to the drawn bank
-----------------------------------

On the extracted core the whole range fell by 9 to 24 MHz, and the top at
ss_hot and ss_cold came out at 867 MHz, under 875 MHz (tune, extracted). The
off state of each bank bit carries capacitance from x to y (1.8 fF a unit,
mostly from the switch strips) and from x and y to ground, and tp and tn
carry about 85 fF each of feed and strap wiring. The tuning ratio fell from
1.18 to 1.166. The unit MIMs were enlarged by about 7 % in area and the fixed
halves cut from 35.5 to 34.7 um. The slow tops now reach 883 MHz at Q code 0
and 875.6 MHz at the Q code trimmed for 875 MHz (edges, ss_hot), and the
lowest bottom is 820.7 MHz (tune, ss transistors with bcs passives at
1.08 V and 85 C, extracted). A first cut at 34.9 um balanced the Q code 0
rows but left the trimmed 875 MHz centre at ss_hot 0.04 MHz above its row,
because the array adds capacitance at the trimmed code.

Code steps grown at the carries
-------------------------------

With equal unit MIMs in every bit, each bit loses about the same off-state
capacitance whatever its weight, so the carry into bit n exceeds a regular
step by about n times 4 % of an LSB. The carry from code 15 to 16 reached
2.81 MHz and that from 31 to 32 2.79 MHz, against 2.4 to 2.7 MHz for their
neighbours (tune, extracted, ss_cold and tt). The unit of bit 0 is now the
largest, and those of bits 1 to 5 are 2 to 4 % smaller in area. After the
range was restored the largest step is 2.79 MHz at ss_cold and 2.80 MHz at
the slow, cold, high-supply crossing, set by the regular steps near 875 MHz
(tune, extracted).

Blocker margin at the fast, hot, low-supply crossing
----------------------------------------------------

With ff transistors, bcs passives, 1.08 V and 85 C the blocker margin was
18.01 dB (blocker, schematic). A two-tone run at the desense point showed
where it goes: the wanted tone at tank 1 fell by 1.1 dB with 97 mV of blocker
on tank 1, while the degeneration current of gm_in did not move. In band the
output tank compresses first, and it leads tank 1 by the coupling-to-loss
product a, while the blocker on tank 1 is set by the tank capacitance alone.
The margin therefore grows about as a squared over 1 plus a squared. The trim
took the code nearest 18 MHz, where the bandwidth hardly depends on a, so a
and the margin fell wherever the Q step happened to land (a = 1.37 here).
Two fixes were tried alone. A 0.5 mA gm_out tail gave 18.48 dB for 0.38 dB
of dynamic range at ss_hot. Array steps of 62 uA instead of 50 uA (more
overdrive for the same conductance) gave 1 dB more dynamic range at ss_hot,
but the coarser step landed the trim on a = 1.22 and the margin fell to
17.33 dB. The trim now takes, among the codes within 1.5 MHz of 18 MHz,
the one with the largest a, and the array keeps its 62 uA steps for dynamic
range. The same crossing then gave 19.06 dB, ss_hot 19.04 dB and ff_cold
20.41 dB, with 68.37 dB of dynamic range at ss_hot (schematic).

Blocker margin at ff_cold on the extracted core
-----------------------------------------------

At ff_cold the Q step is coarse near the trim. The code within 1.5 MHz of
18 MHz had a = 1.08 (17.15 MHz), the next one 16.32 MHz with a = 1.43, so
the trim could not take the larger a, and the blocker margin was 18.52 dB
against the project's 18.5 dB (blocker, ff_cold, extracted). The gm_out tail
went from 0.69 to 0.5 mA, which gives gm_out a larger share of the in-band
compression without moving the blocker's desense. The margin became
18.83 dB at ff_cold and 19.53 dB at the fast, hot, low-supply crossing, for
about 0.5 dB of dynamic range (67.57 dB at ss_hot, 66.51 dB at that crossing,
blocker and dr, extracted).

Narrow response at Q code 0 at the top of the fast range
--------------------------------------------------------

With 62 uA steps the base copy alone brings the tanks close to oscillation at
the top of the range at ff_cold, where the coil's loss is lowest. At
frequency codes 0 to 3 the response at Q code 0 is 4.5 MHz wide with two
unequal humps, so its centre jumps by 2.6 MHz the wrong way between codes 1
and 2 (tune, extracted, ff_cold, printed as one reversal). This lies near
955 MHz, far above the channel, and the trim never uses those codes there,
so it was left as it is.

Drawing the core
----------------

The first layout runs met these, each fixed in the script:

* LVS opened where a strip down to a metal3 track got a via1 in place of a
  via2. Strips down to metal3 now have their own routine.
* The kit's generator rounds a 0.145 um gate up to 0.15 um, so LVS found
  bit 0 at the wrong length. The gate is drawn at 0.14 um with its contacts
  moved out by 5 nm, and a 5 nm poly edge is added.
* KLayout's M1.d and M1.b rules failed on 0.15 um contacts and on the
  generator's gate strap over narrow fingers. The pads now grow into free
  space, and the gate contacts sit 0.40 um from the gate.
* Latch-up (LU.a, LU.b) and NW.e failed until a p-tap strip ran under the
  pair row and n-ties stood at the sides.
* With mirrored switch fingers, x had 5.8 fF more to ground than y in bits
  4 and 5, and without mirroring x coupled to y by 1 fF a unit more. The
  switch fingers are now 2 um apart with x on the lower end of every one.
* tp carried 12.5 fF less than tn, mostly from a vss track beside tn. The
  pair tracks now cross over at the axis between two vss tracks, which
  leaves 2.8 fF (extracted, tp and tn to vss).
* Tail fingers 16 um wide, tried to cut the device count, carried 39 % more
  current at the same gate voltage than the 2 um fingers of the bias
  reference, so the tails keep 2 um fingers and the extraction merges them.

Tank feed against the drawn TopMetal1
-------------------------------------

The feed bars of the drawn core are 8 um wide. From the core's edge to the
drop to the Q array they run 98 um, about 12 squares or 0.22 ohm at
18 mOhm a square, and from the edge to the bank columns 5 to 62 um, up to
0.14 ohm, with column straps of about 0.33 ohm each in parallel. The
capacitance-only extraction sees none of this. The 0.25 ohm a side of the
tank subcircuit therefore stands for the lead from the coil to the core's
edge alone, and the bars inside add roughly 0.1 ohm a side in series with
the capacitors, about 0.14 mS more loss than the benches simulate, or about
three Q codes at ss_hot. The highest trimmed Q code is 51 (edges, ss_hot,
825 MHz, extracted), which leaves 12 codes to cover it.

Block decks
-----------

* The gm_out deck's second transient in one control block started with the
  tank nodes at 3.54 V and read the gain 40 dB low (gm_out, tt), because
  ngspice carried the coupled coil's state over. Each transient now starts
  after a reset.
* ngspice gives no AC current for a resistor, so the tank_core deck takes
  the feed current from the voltage across the feed and reads the feed's
  resistance at temperature back as power over current squared.
* The first bias deck held the reference at 100 uA while the supply ramped,
  so vtail sat at its final value from the start and overshot by 41 mV. The
  reference now ramps with the supply, and the deck runs for 1 us.

Corner crossings
----------------

Before the corners were closed, every block deck and the tune, passband,
edges, dr and blocker benches ran once at the crossings that the supply and
temperature ranges allow, with the tank core extracted (``make crossings``,
configuration ``crossings/crossings.toml``, one run). Every row of the
specification and the project's own rows held there. The table gives the
figures that set the margins.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss, 1.32 V, -20 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, 85 C, bcs
     - ff, 1.32 V, -20 C, wcs
   * - Lowest centre, MHz (tune)
     - 744.9
     - 819.4
     - 820.6
     - 744.2
   * - Highest centre, MHz (tune)
     - 883.4
     - 963.8
     - 965.2
     - 882.7
   * - Largest step, MHz (tune)
     - 2.80
     - 2.20
     - 2.20
     - 2.80
   * - Bandwidth and ripple, MHz and dB (passband)
     - 18.56, 0.61
     - 17.67, 0.63
     - 17.64, 0.79
     - 18.27, 0.95
   * - Bandwidth at 825 and 875 MHz, MHz (edges)
     - 17.66, 19.05
     - 16.83, 18.53
     - 16.70, 17.98
     - 17.54, 19.73
   * - Trimmed centre for 875 MHz, MHz (edges)
     - 876.2
     - 873.7
     - 876.1
     - 876.3
   * - Dynamic range, dB (dr)
     - 70.46
     - 66.51
     - 66.89
     - 69.81
   * - Blocker margin, dB (blocker)
     - 21.34
     - 19.53
     - 20.07
     - 21.60
   * - tp less tn capacitance to ground, fF (tank_core)
     - -0.02
     - -0.17
     - -0.07
     - -0.11
   * - Bias settled within 1 %, ns (bias)
     - 757
     - 632
     - 609
     - 779

No block stopped working at a crossing. An earlier run on the core's
schematic, which lacks the drawn wiring that the bank is sized for and had
gm_out's 0.69 mA tail, missed the lowest centre at both hot crossings with
bcs passives (832.1 and 833.4 MHz) and the 875 MHz bandwidth with ff
transistors and wcs passives (20.05 MHz). The run before that, on the first
array and trim, gave the 17.88 and 18.01 dB blocker margins that the note on
the fast, hot, low-supply crossing describes. The blocker margin and dynamic
range are kept as the project's own rows (at least 18.5 dB and 66 dB) at
every corner of the sign-off run.

Schematic of the core beside its extraction
-------------------------------------------

The bank is sized for the drawn core's parasitics, and the core's schematic
no longer carries estimated wire loads, so the schematic now sits high. Run
with the core's schematic (``signoff sim signoff/juleq.toml tune passband dr
blocker psr --schematic``, one run), the lowest centre at ff_cold is
828.3 MHz and the largest step at ss_cold 3.02 MHz, both outside their
limits, against 818.2 and 2.79 MHz on the extracted core. Every sign-off
figure comes from the extraction, and the core's schematic serves LVS and
the block's reference. The other figures of that run were a bandwidth of
16.95 to 19.38 MHz, a dynamic range of at least 67.68 dB, a blocker margin of
at least 20.08 dB and a supply rejection of at least 35.98 dB over the ten
samples at tt.

Singular-matrix warning on the extracted core
---------------------------------------------

The first tune run on the extracted core stopped at ss_cold, because ngspice
printed "singular matrix" at an internal gate node of a merged tail device
during the operating point of one code, and the bench's runner took every
such line as a failure (tune, extracted, ss_cold). ngspice recovered by gmin
stepping and finished the analysis. The runner no longer treats that warning
alone as a failure; a recovery that fails still ends in "simulation(s)
aborted" or a timestep error, which stop the bench as before.

DRC slips while resizing the bank
---------------------------------

Two resizes of the bank failed the kit's DRC before they were kept. Larger
units moved a TopMetal1 column strap to 1.56 um of the fixed MIM's lead
(TM1.b, 1.64 um), so the straps are now 2.2 um narrower than the unit's
plate. A fixed MIM of 34.885 um put its half-width off the 5 nm grid and left
two Metal5 gaps under 0.6 um (M5.f), so the fixed halves are sized to keep
their half-widths on the grid (tank_core drc, both runs).

Model gain 2.9 dB above the transistors
---------------------------------------

The first model run put the passband gain 2.9 dB above the transistors at
the same codes (11.58 against 8.70 dB at fcode 26, Q code 21), while the
bandwidth agreed within 0.5 % (model bench, tt, extracted core for the fit).
At Q code 0 the input voltage of the two agreed within 1.5 %, but tank 1
swung 2.4 dB higher in the model. The gm_in deck took its transconductance
as the drain current into tank 1 over the input voltage, with tank 1 at
fcode 27 and Q code 29, where the lone tank is close to oscillation and
swings the drains hard. That current includes the output admittance's share
of the swing, which the model then counted a second time through gm_in's
output admittance. The deck now takes the short-circuit transfer (the drain
current less the output admittance times the drain voltage), 1.87 mS at tt
against 2.46 mS before and 1.90 mS from the DC transfer, and prints the old
figure as ``gm_loaded_ms``. The model's gain then came within 0.5 dB of the
transistors' (9.20 against 8.70 dB) and tank 1 within 0.5 % at Q code 0
(model bench, tt).

Model inputs and outputs without a DC path
------------------------------------------

The first model filter gave an output 86 dB down, because the mixer load's
switching quad drew no current from the model's output stage and sat cut off,
and the AC-coupled inputs had no DC path. The transconductor modules now sink
their quiescent current (``iq``, from the bias deck's ``i_in_ma`` and
``i_out_ma``) at their outputs, and 1 MOhm resistors hold the model's input
gates at the gate bias.

Model compressing 3 dB early
----------------------------

With the Q array limited as a tanh pair at half its tail current, the
model's in-band input 1 dB point was 30.5 mV against the transistors'
41.0 mV, and its desensing blocker 280 mV against 406 mV at +100 MHz
(make blocker-curve, tt, the margin itself within 0.7 dB). The filter's
1 dB point comes where the array has lost only about 1 % of its
conductance, because the net tank conductance is a small difference. A DC
transfer of the bare extracted core showed the MOS array 2 % down at 143 mV
at every Q code tried (0, 21 and 63), where a tanh pair at half the tail
current is 2 % down at 99 mV. The tank_core deck now prints that 2 % point
(``array_2pct_v``, Q code 63), and the model scales the array's limit to
match it (a factor of 1.43 at tt). The model's in-band input 1 dB point then
became 38.9 mV with 96.5 mV out, against 41.0 and 95.1 mV on the
transistors (tt, same codes, compression sweep of the dr bench on the
model).

Master threshold five codes above the trim
------------------------------------------

The plan put the master's threshold two or three codes above the filter's
trimmed Q code, from the bare tank. The master's dummies add the coupler's
crossing resistors and half a gm_in drain and half a gm_out input on each
node, about 117 uS of differential loss or almost two codes, so the
threshold lies five or six codes above the trim (master bench, every corner,
threshold less the trimmed Q code at 825, 850 and 875 MHz). The back-off
that the tuner is set to follows from the tuned bench below.

Tuner's threshold one or two codes high
---------------------------------------

The first closed loop at tt, with a back-off of 5, wrote Q codes one above
the bench trim at all three channels (26, 22 and 19 against 25, 21 and 18),
and 2 K below the calibration temperature the ripple reached 2.95 dB at
825 MHz (tuned, tt). A trial counted as oscillating only when the envelope
reached the prescaler's 80 mV within 1.7 us, which takes a net conductance
of about -50 uS. That is one code at tt and more at ss_hot (42 to 57 uS a
code there), so the threshold read zero, one or two codes high depending on
where the conductance fell within the code (25 to 29 us into the loop,
ss_hot, 825 MHz: -28.8 uS read as not running). The second threshold search
now covers three codes either side of the first and settles for 120 cycles
(4.6 us), which brings the level down to about -19 uS, and the full window
went from 416 to 312 cycles (0.67 MHz a count) to keep the calibration
under 100 us. With that, the loop found the transistor master's threshold
exactly at 8 of the 12 channels and corners and one code high at the other
4 (tuned, every corner, back-off 6).

Coarse search misled at the bottom of the slow range
----------------------------------------------------

At ss_hot the coarse trial at frequency code 16 read low, the search turned
towards higher frequencies, and the fine search, which moves at most two
codes, ended at code 17 with the filter centred at 830.0 MHz for an 825 MHz
channel (tuned, ss_hot). The master's tail gate takes its charge from the
bias cell's tail gate net, which dips by about 210 mV and recovers over
some 300 ns (master bench, start-up run, every corner), and near 825 MHz at
ss_hot the array outweighs the tank loss only once about 92 % of the tail
current is back. The oscillation had not reached the prescaler within the
coarse settle of 12 cycles. The coarse settle is now 24 cycles (0.92 us).
The same run showed that the threshold climbs by about 0.6 codes a
frequency code towards the low end, so the fine search now runs four codes
above the first threshold rather than one.

Back-off by channel
-------------------

With the threshold found exactly and a back-off of 6, every tuned row held
at tt, ss_hot and ss_cold, and at ff_cold the 825 MHz channel came out at
16.00 MHz at -20 C and 15.60 MHz at -22 C (tuned, ff_cold). The master's
frequency offset there is -0.92 MHz against a mean of -1.5 MHz, so the
tuner took the code below the trim's (centre 823.9 against 825.8 MHz), where
the passband is narrower. At 875 MHz the filter has the opposite problem:
at ss_hot only Q code 41 keeps both 20 MHz at 87 C (19.80 MHz) and 2 dB at
83 C (1.999 dB), and code 40 is 20.03 MHz wide at 85 C. No single back-off
serves both band edges, so the tuner is given 7 for channels below
837.5 MHz and 6 above. At ff_cold and -22 C, frequency code 59 gives
16.46 MHz at Q code 8 and 16.98 MHz at 7; at ss_hot and 87 C, code 19
gives 18.40 MHz at Q code 50 (one AC sweep each).

Master frequency runs
---------------------

The first master bench let each channel's oscillation settle at 50 ps steps
for 300 ns before the 10 ps run. The prescaler's edges cut those steps, so
the settling run took about 130 s a channel against 80 s for the 10 ps run
(master, tt). The 10 ps run is now kicked straight to 190 mV, close to the
amplitude that one code past threshold settles at (164 to 220 mV over the
corners), and runs for 50 ns with the frequency and division taken over the
last 30 ns. Its frequency lies within 0.18 MHz of the AC resonance at every
corner and channel, below it as the 10 ps steps shorten the period (master,
sign-off run at db538e3).

Start-up read from the initial ring
-----------------------------------

The first start-up runs set a 1 mV imbalance across the master's tank as an
initial condition. Across the coil that also leaves a DC current in it, and
the tank rang at about 8 mV when ``cal_en`` rose. At ss_cold the prescaler
divided that decaying ring before the tail current was back, and the
start-up read 14.4 ns while the oscillation itself started some 180 ns later
(master, ss_cold). The imbalance is now a 100 ps current pulse at the
``cal_en`` edge that leaves a 1 mV ring, which the prescaler does not divide.
The ring dies while the tail gate recovers, so the oscillation grows from far
below the thermal amplitude and the start-up figure (100 to 557 ns over the
corners) is an upper bound on a start from noise.

Shorter dwell lost the blocker margin
-------------------------------------

To give back CI time, the tone transients were first cut from 200 to 160 ns.
The wanted tone under the large blocker was then not settled, and the
blocker margin fell at every corner, to 17.98 dB at ff_cold and 18.05 dB at
tt (dry sign-off run of ``signoff/juleq.toml`` before commit db538e3). The
dwell is back at 200 ns. The time was given back instead by fewer
transients in the compression and blocker searches and by trimming the
mismatch samples on AC alone, and the margin is 18.80 dB at ff_cold
(sign-off run at db538e3).

Prescaler under mismatch
------------------------

The first prescaler, two CML stages into a single differential-to-CMOS
converter and fast single-clock flip-flops, divided correctly at the four
corners but not over mismatch: several samples failed at 40 mV, one
misbehaved at 80 mV, and at one ss_cold sample the operating point did not
converge, so its input admittance read zero (prescaler deck, 10 samples each
at ss_hot and ss_cold). The cell now has a third CML stage and an offset
loop from the second stage back to the input gates, a mirrored pair of
converters so that both limiter outputs carry the same load (one converter
left the two input conductances 5 uS apart), a converter that rests with its
clock low, and static flip-flops. The deck first counted the ratio between
output edges, and an output edge that sat on an input edge gave 7.67 in one
sample. The count window now opens half an input period after an input
edge. All 20 samples then divided by exactly 8.

Master's operating point at ss_cold
-----------------------------------

One master bench run at ss_cold stopped because the operating point of its
first AC sweep failed through gmin and source stepping (master, ss_cold,
during development, while the prescaler netlist was being rewritten). The
same code pair converged at once when run again alone, and the bench then
completed at ss_cold in the development runs and in both sign-off runs. The
cause was not found.

Range error only at the ends of the frequency codes
---------------------------------------------------

The tuner raised its range error only when the fine search's best code was
frequency code 0 or 63. At ss_hot the master does not oscillate at Q code 63
from frequency code 31 up (below about 797 MHz), and a code that does not
run counts zero. A target of 1173 counts (about 782 MHz) therefore ended
with no error, and the filter's codes were overwritten with 28 and 57 where
they should have stayed at 9 and 46 (tuner bench, ss_hot tables). The range
error now fires whenever the best miss of the fine search is more than 8
counts, wherever that code lies.

Loop end read short of done
---------------------------

The drift record's first loop with a ``start`` and then a ``track`` stopped
with "done is low at the end of the run" although the tuner had finished.
ngspice echoed the run's end time to six digits (125.385 us), which fell
short of ``done``'s edge in the waveform, so the codes were read one edge
early. The loop now takes the later of the echoed end and the last change in
the waveform.

Blocker curve stopped at the model's in-band run
------------------------------------------------

``make blocker-curve`` ran the transistors' blocker bench and then stopped
in the model's in-band compression run, because the helper that reads the
centre at the trimmed codes had moved into the trim's own module and the
blocker curve still called it from the benches (make blocker-curve, tt).
The target is outside CI and its tests do not reach that call, so the break
went unseen from the move of the trim helpers until this run. The call now
names the trim's module.

Model centre 1 MHz above the transistors
----------------------------------------

At the transistors' trimmed codes the model's centre lay 1.0 to 1.3 MHz
above theirs and its gain 0.5 to 1.05 dB above at every corner (model bench,
sign-off run at db538e3). With the model standing in for one transistor leaf
at a time, the coupler alone gave the whole centre offset. Its deck measured
only the transfer admittance between the tanks, so each node's own load to
ground never reached the model: 22 to 29 fF and 8 to 16 uS a side at tt,
mostly from the segments' long pull devices behind their floating MIM
plates. The coupler deck now takes the coupler's whole admittance matrix
from ammeters at its terminals, and the model puts the capacitance and the
loss on each node and lets the cross conductance follow bits 3 to 5.

Model gain high at the slow and fast corners
--------------------------------------------

Two errors in gm_in's model cancelled at tt and left 0.15 to 0.19 dB of gain
at ss and ff. The model had no input admittance for the gate resistors and
gates (99 uS and 15 fF at tt), and the deck's transconductance divided the
drain current by a gate voltage that carried feedback from the drains
through the source. The deck now solves the two-port from its output and
input drives (1.90 mS at tt against 1.897 mS from the DC transfer, where it
read 1.87 mS) and prints the input admittance, which the model adds.

Array conductance follows the tank's common mode
------------------------------------------------

The array loses 0.16 (tt) to 0.51 (ss_hot) of its conductance for every
volt that the tank's common mode falls below ``vdd``. Tank 1 carries gm_in's
quiescent current through its coil and sits 5.6 mV lower than the bare tank
in the tank_core deck, and the single-bit codes that the model is fitted
from each sit at their own common mode. That left the model 0.3 dB high at
ss_hot at Q code 46. The tank_core deck now draws gm_in's 1.8 mA from each
side at Q code 63 and prints the common mode at every code, and the model
draws its tail current from the tank nodes and scales the array's
conductance by 1 - kcm (vdd - vcm). The centre now agrees within 0.03 MHz
and the gain within 0.08 dB at the four corners, and within 0.06 MHz and
0.03 dB at the four crossings (model bench, signoff sim).

Flow synthesised for the reference clock
----------------------------------------

The stock flow takes its synthesis period from the first period in the SDC,
which is ``ref_clk`` at 38.5 ns, so the 140 MHz ``osc_div`` counter would
have been mapped for 26 MHz. The flow's configuration now gives the ABC
period as 7.143 ns. Mapping for area as well cut the cells from 1,672 to
1,614 before the tree and the buffers.

Slack read as zero
------------------

The first timing script printed a worst slack of 0.0000 ns at both corners,
because OpenSTA returns it in seconds. It now converts to the user's unit,
and the flow script refuses a slack larger than 1,000 ns, which is what
OpenSTA gives when no path was timed. OpenSTA also times a load that is set
after the parasitics are read wrongly, so the script reads the SPEF again
after the SDC.

Detailed routing run time
-------------------------

The flow takes 12 to 13.5 CPU minutes, 8.7 of them in the detailed router
(flow bench, signoff sim), far more than the few minutes that were aimed
at. After its first pass the router holds 400 to 460 markers, mostly
same-net spacing and shorts on Metal2, and each of the first three passes
takes about 2 minutes. Core utilisations of 40, 55 and 65 %, layer
adjustments of 0.5 and 0.7, no power grid above Metal1, no TopMetal tracks
and no via generation each left the time as it was, a site of padding on
each side of every cell made it longer, and via-in-pin or routing on
Metal1 stopped the router. Those trials kept the placement density at
0.7. With the cells spread at a placement density of 0.45 on a core 40 %
full, the router took 4.8 minutes (8.9 minutes for the whole flow), at 0.35
on a core 30 % full 5.5 minutes, and at 0.5 on a core 45 % full it was
still working through single markers after 7 minutes (one run each by
hand, two at a time). The flow now places at 0.45 on a core 40 % full,
with the same slack to within 0.07 ns.

Bias deck oscillating at ff_cold
--------------------------------

The bias deck took 156 s at ff_cold against about 10 s at the other corners,
and its copy inside the model bench as long (sign-off run of the tuner's
bench and flow). Its two tanks sat at frequency code 27 and Q code 29, the
typical codes of the schematic core, which is 22 codes past the threshold
at ff_cold and two past it at tt, so the tanks oscillated through the whole
start-up run and the bias outputs carried their ripple (3.2 mV from the
operating point at the end, ff_cold). The tanks now sit at frequency code 26
and Q code 4, which is stable at every corner. The array's tail gates load
``vtail`` alike at every Q code, so the bias outputs are the same to four
digits, and the start-up reads 622 against 596 ns at ff_cold and 698 against
689 ns at tt. The run takes 14 s at ff_cold. At the four crossings the
outputs start in 609 to 793 ns and end within 2.6 mV of their operating
points (bias deck, signoff sim of the crossings configuration).

CI over its CPU budget with the flow
------------------------------------

The first clean-clone run with the tuner's bench and flow took 27.7 minutes
and 159 CPU minutes against 150 (.ci/run at commit 26a60e3, SIGNOFF PASS on
both configurations). The flow alone took 13.5 CPU minutes. Three changes
gave time back without moving a row: the bias deck's tanks no longer
oscillate (above), the flow spreads its cells (above), and the benches that
have no kick row trim on AC alone. The trim is deterministic and its kick
only steps a code down when the ringing does not die, which has not
happened at any corner (the passband bench's kick falls by 46 to 64 dB
against the 10 dB row), so those benches get the same codes without the
150 ns transient, about 25 CPU seconds a run (power bench, tt: fcode 26,
Q code 21 and 12.00 mW either way). The clean-clone run at commit 634e46c
then took 23 minutes and 142 CPU minutes, with every row at the same figure
but the master's start-up at ss_hot (529 against 538 ns), the bias start-up
and the flow's slack. A repeat of the same work at commit 001577a took 24.5
minutes and 152.8 CPU minutes, with every bench about 8 % slower than in the
run before, so the budget is still missed on some runs. It stays open. The
next give-backs in reach are the edges bench's two confirming kicks (about
3 CPU minutes) and the tuned bench's rows 2 K either side on AC with the
phase test (about 6 CPU minutes), which changes what its kick row judges and
needs its own review.

Prescaler schematic written by a script
---------------------------------------

The prescaler's schematic was written by a Python script from a device list,
while every other leaf is drawn in xschem and is its own source. The
schematic already carried each device's reason as text beside it, so the
script is gone and the schematic is edited in xschem from now on. The line
that sent readers to the script was taken out, and the netlist is the same
as before.

Master's tail gate on the filter's bias
---------------------------------------

The first master took its tail gate from the filter's tail-gate net through
a pass switch. At every trial that net dipped by 202 to 216 mV and took
about 300 ns to recover, so the filter's own bias moved during calibration
and the master started in up to 575 ns at ss_hot. The bias cell now has a
leg of its own for the master, switched by ``cal_en``: a copy of the
reference diode at its own current density, fed by a PMOS mirror whose
drain is held at the diode's voltage by a small amplifier. A plain mirror
put the master's tail gate 9.7 mV below to 8.7 mV above the filter's over
the corners, about 10 % of tail current, because the copy's drain sat at a
different voltage, and 1.08 V leaves no room for a cascode. With the
amplifier the two gates agree within 0.2 to 0.4 mV, the filter's net moves
by less than 0.03 mV while the leg switches, and the leg settles in 36 to
42 ns (bias deck at the four corners in the sign-off run at commit 4b4720f,
and at the four crossings on the same work). The bias deck loads the leg
with the master's tail gates as a tank at Q code 0 and the copies' tails,
not with the master itself, because the model bench runs the block decks
without the prescaler.

Start-up read below the detection level
---------------------------------------

With the master's start-up read from the tank's amplitude, the first
prescaler's first ``osc_div`` edge at tt came with 6.7 to 7.7 mV at the
tank, against a start from a 1 mV ring, so the start-up row timed the
prescaler's gain and not the master. The bench now prints the amplitude
before the first edge and the spacing of the edges that follow, and own rows
hold the first at 20 mV or more and the second within 1 % of eight tank
periods.

Noise source with a breakpoint every 50 ps
------------------------------------------

The master held one code below threshold first took its thermal noise as
white current in a PWL with a sample every 50 ps. Each sample is a
breakpoint, where ngspice shortens its step, so 1 us cost 88,000 points and
9 CPU minutes. The noise is now two baseband noises in quadrature on a
carrier at the master's frequency, each a PWL with a sample every 2.5 ns.
Their density is flat within 10 % over 50 MHz about the carrier, far wider
than the tank's noise band near threshold, and 100 ns cost 2,100 points and
18 CPU seconds, with the same tank noise as the white source (0.14 mV rms
after 100 ns at tt).

Blocker search bracket
----------------------

The blocker search stepped the blocker in 6 dB steps from the 18 dB margin
and refined once 3 dB below the first step past 1 dB of desense. At ff_cold
that bracket ran from 382 to 540 mV, across a desense curve that bends
upward, and read the 1 dB point at 419.5 mV (18.80 dB of margin). The search
now steps from the 18 dB point to where the desense would reach 1 dB if it
grew with the blocker's square, 0.5 dB past it, which brackets it in one
step. At ff_cold the bracket is 382 to 444 mV and the point 415.7 mV
(18.73 dB), with two transients fewer. The compression sweeps also skip
their refining transient when a step already lies within 2 % of the
interpolated point.

Master's loads against the filter's trim
----------------------------------------

The master's threshold less the filter's trimmed Q code (the back-off) held
5 or 6 codes at the four corners with MIM and rppd standing in for the
gm_in and gm_out halves, and fell to 4 at a crossing. Three loads were
tried, each measured at the four corners and the four crossings from the
master's admittance with the trims held (a fractional threshold from the
conductance either side of its sign change shows the tracking apart from
the rounding of codes):

#. A quarter of the gm_in half and half of the gm_out half as transistor
   copies at the filter's current density, MIM for the rest. The back-off at
   825 MHz ran from 4 to 6 codes, at 850 and 875 MHz from 4 to 5.
#. The MIM for the gm_in drain replaced by idle drain fingers, whose
   junction and overlap capacitance follows MOS process and temperature.
   The offset's spread fell from 1.28 to 1.39 MHz to 1.13 to 1.19 MHz a
   channel, and the back-off stayed as before.
#. A 22 kOhm rppd across the tank for the drain conductance that the copies
   leave out. Every threshold rose by 0.5 to 0.9 code, 825 MHz held 5 to 6,
   but 850 MHz spread to 4 to 6 and the fractional spread grew, so it was
   dropped.

The fractional back-off at 825 MHz spans 3.7 to 5.1 codes over the corners
and crossings, and most of that is the filter's own distance from its trim
to its instability edge (4.1 to 5.9 codes at 825 MHz), which is largest at
the hot corners and at ff_cold, where the trim's rounding adds to it. The
master follows the filter's instability edge within -1.6 to 0 codes. The
gm_in drain's conductance is a small part of the load: the copies carry 16
to 20 uS of the filter's 49 to 71 uS, and the part left out moves by about
0.13 code over the corners. The gm_in copies were then halved to an eighth
of the half load, which saves 0.25 mA during calibration for that much
tracking, and lowers every threshold by about a tenth of a code. The
back-off is then 4 or 5 at every channel, corner and crossing (master bench,
sign-off run at commit 4b4720f and the crossings on the same work), but at
825 MHz the fractional back-off still spans about 1.3 codes and ss_hot sits
just below a rounding edge, so a back-off that holds within two codes by a
margin needs a change on the filter's side (its trim margin).

Prescaler detection level
-------------------------

The first prescaler's sensitivity was set only by its gain, so it divided
20 mV at every corner, and its offset loop, closed around two stages with a
loop gain of about 9, rang after a 5 mV step (two zero crossings, 22 to 31 %
overshoot) and toggled ``osc_div`` once from the step alone at seven of the
eight corners and crossings. An amplitude qualifier was tried first: a peak
detector on the second stage's output against a reference, gating the
divider. The gain to that stage spreads 2.1 times over corners and
frequency, the stage compresses at ss_hot, and the comparator lacked
headroom at 1.08 V, so its level ran from 38 mV to above 80 mV and it never
enabled at the slow corners. The gain to the first stage's output spreads
only 1.3 times (1.57 to 2.03), so the level is now set there. The second
stage has a cross-coupled pair whose current against the input pair's
transconductance gives it hysteresis, and the offset loop closes around the
first stage alone. The level is 34 to 42 mV at the corners and crossings and
35 to 59 mV over four mismatch samples each at ss_hot and ff_cold (sign-off
run at commit 4b4720f). The latch
settles to one state as the tails start, and one of its states holds the
divider's clock high, which gave one edge with no input. A hold from a
delayed ``en`` forces the other state for about 12 ns after ``en``, and the
first edge now comes 13 to 20 ns after ``en``. The offset loop still swings
7 to 9 % past its settled value once after a step.

Calibration power over its budget
---------------------------------

With the copies at a quarter of the gm_in half and the master's own bias
leg, the master side drew 6.10 mW averaged over a calibration at 825 MHz at
tt, against 5.30 mW for the first cut, because the copies draw 0.625 mA, the
leg 0.185 mA, and the master's tail no longer sags through a pass switch.
Most of a calibration runs at the fine search's Q code, four codes above the
threshold, and the coarse trials at Q code 63 set the peak (7.8 mW). The
gm_in copies were halved (above), which took the mean to 5.85 mW (sign-off
run at commit 4b4720f).

Tuned bench at a crossing and its run time
------------------------------------------

The tuned bench read the supply and temperature of its loop from the
project's corner table by name, so it stopped with an unknown corner at any
crossing. The loop now takes them from the sign-off command's run. The
bench also trimmed the filter at each channel only to print the trim's
codes beside the tuner's, which the master bench prints at the same corner,
and kicked the filter at each channel 2 K either side of the calibration
temperature. Those points are now judged on AC, with the trim's phase test
for stability as its own row, and one kick a channel stays at the
calibration temperature. The card's middle frequency code now comes from
the card itself. At tt and ss_hot the tuner's codes and every AC figure
were unchanged, and the bench's CPU time fell from 384 to 254 s at tt and
from 331 to 179 s at ss_hot.

Back-off at 875 MHz after the master's repair
---------------------------------------------

With its loads tracking, the master's threshold lies 4 or 5 codes above the
filter's trim at 875 MHz, where the first cut's stand-ins gave 5 or 6. The
tuner, still set to a back-off of 6 there, then wrote Q code 40 at ss_hot
and 9 at ss_cold, one code below the only code that holds both 20 MHz and
2 dB at those corners, and the tuned bandwidth reached 20.26 and 20.18 MHz
2 K above the calibration temperature (tuned bench at each corner). At the
top of the band the window of good codes sits at the trim or one code below
it, while at 850 MHz it reaches four codes below the trim, so the back-off
for channels above 862.5 MHz is now 5. The tuner then writes 41 at ss_hot and
10 at ss_cold, the first cut's codes, and 18 at tt and 4 at ff_cold, where
the ripple stays at 1.14 dB and 0 dB 2 K below the calibration temperature.

At the crossing ff_slowpass (fast devices, slow passives, 1.32 V, -20 C) the
master's back-off at 875 MHz is 4 and the trim is Q code 4, so the tuner
writes 3, and the bandwidth reaches 20.06 MHz at the calibration temperature
and 20.19 MHz 2 K above it (tuned bench at the crossings). No back-off keeps
every corner and crossing inside a window of one code, so this case stays a
miss until the window at the top of the band is opened by less coupling
there. It is kept as the crossings configuration's tuned_bandwidth_high row.

CI over its budget with the calibration's runs
----------------------------------------------

The clean-clone run at commit 4b4720f passed (SIGNOFF PASS on both
configurations) in 27.9 minutes and 177.0 CPU minutes against 150. The
master bench took 32.1 CPU minutes over the four corners against 17.2 before:
its noise run, its longer start-up run and the larger master (load copies,
idle fingers, the prescaler's latch and hold) cost about 4 minutes a
corner, and its 26 admittance sweeps from 600 to 1100 MHz, each about 5
seconds, another 2. The tuned bench took 27.6, of which about 4 minutes a
corner went to bisections of the transistor master's threshold at the
tuner's codes and to the calibration power's operating points. The sweep now
runs from 680 to 1020 MHz at the same 1 MHz points, and a threshold search
walks from a guess (the card's threshold, or the previous channel's less 3),
which gave the same thresholds in 16 sweeps instead of 26 in the master
bench at ss_hot. The prescaler's mismatch samples run at ss_hot alone, where
the four samples at ss_hot held both extremes of the eight. The run at
commit 6109b92 then took 25.2 minutes and 166.5 CPU minutes with the same
figures but for the start-up's fourth digits. The off state of the
calibration power's operating points is now taken once a bench, because the
master and its leg draw nothing with ``cal_en`` low whatever the codes, and
the run at commit ace4085 took 25.6 minutes and 166.0 CPU minutes (tuned
bench 20.3 against 23.7), with the same figures. The budget stays open. The next
give-backs are the master bench's three 10 ps oscillation runs (about 3 CPU
minutes a corner) and the blocker and compression transients.

Master's bias inside the top level
----------------------------------

The top level instantiated the bias cell with its ``cal_en`` pin tied to
``vss`` and kept ``vtailm``, ``vbin`` and ``vbout`` as internal nets, and
no cell instantiated the master. The master and tuned benches each built a
deck of their own with a second bias cell, and the filter benches ran
``juleq`` with the leg off, so no run ever placed the master on the
filter's own bias cell. A master built from the shipped cells would have
needed a bias cell and a reference of its own, and so could not follow the
filter's mirror. The ip bench, which places the master beside ``juleq`` in
the filter's fixture on ``juleq``'s pins and drives ``cal_en`` through
``juleq``, stopped at once on the top level as it was: ngspice reported
too many parameters for subcircuit ``juleq`` (tt, this work before the
fix). ``juleq`` now brings out ``cal_en``, ``vtailm``, ``vbin`` and
``vbout``, each with an estimated 10 fF of route to the master beside it,
and the fixture drives ``cal_en`` low through 1 kOhm unless a bench raises
it. The master stays a cell of its own beside ``juleq`` rather than inside
it, because an idle master with its prescaler beside the filter made a
105 ns kick transient at tt take 23.1 s of CPU against 9.7 s for the
filter alone (extracted core, a deck run by hand on the work of commit
8c51f1a), and the filter's benches run with ``cal_en``
low, where the master draws no current.

In the sign-off run at commit cbedae4 the ip bench gave a start-up of 67,
237, 66 and 42 ns at tt, ss_hot, ss_cold and ff_cold (the master bench's
own deck: 67, 238, 67 and 42 ns), and at most 0.041 mV of dip on the
filter's tail-gate net, which the filter's tails load far more heavily than
in the master deck's bias cell. At the crossings it gave 44 to 248 ns.
The commit before was run again for the blocker bench at the four corners
and for the passband (with its ten samples) and psr benches at tt. Against
it, the new pins and their route loads left the passband figures equal to
the printed digits, moved the worst supply rejection of the ten samples
from 34.75 to 34.73 dB and the blocker margin by 0.01 dB or less at tt,
ss_hot and ff_cold. At ss_cold the margin rose from 21.57 to 21.78 dB,
because the wanted tone under the 316 mV blocker came out 0.06 % higher,
which moved the search's next step from 672 to 680 mV, and the margin is
interpolated across that step.

Supply power while the IP calibrates
------------------------------------

The filter kept its whole current through a calibration, and the master
side ran on top of it. The calibration's budget of 6 mW for the master side
had been set on top of the filter's 12 mW instead of inside the
specification's 14 mW, and the power bench measured the filter alone with
``cal_en`` low, so no row judged the IP's supply while it calibrates. The
ip bench now reads the whole IP's supply with the master beside ``juleq``
at Q code 63, as in every coarse trial, and at the fine search's code,
four above the threshold. On the work of commit 4feb768 it gave 19.80 mW
and 17.47 mW at tt (threshold 26, fine code 30, each from a 250 ns run
kicked to the limit cycle, ``signoff sim`` at tt).

The master cannot fit in the 2 mW that the filter leaves, because its
base copy alone draws 1.73 mA, as each filter tank's does. The filter
cannot receive while the master oscillates in its band, so it now sleeps
while the tuner is busy. A leaf of its own, the power-down, sits between the
bias cell's tail-gate reference and the filter's tail gates: a CMOS pass
gate, which ``pd`` opens, and a pull-down that holds the tail gates at
``vss``. ``juleq`` brings ``pd`` out and the tuner's ``busy`` drives it.
The reference keeps its bias and its filter capacitor, so the master's
leg and its rows are untouched. Two other levers were set aside. The tuner
forcing the filter's Q code to 0 during a calibration saves only the
arrays (2.16 mA at Q code 20) and left 17.07 mW at Q code 63 (the fixture
with the master beside it at tt, a deck run by hand on the work of commit
4feb768). ``cal_en`` as the
sleep signal falls for the 77 ns quench of every trial, and each wake
would pull the reference down by charge sharing just before the next
trial's leg starts.

On waking, the filter's tail gates (about 6 pF) share charge with the
reference's 1.35 pF, which then recovers through the 21 kOhm filter
resistor, so the tails take 0.72 to 1.24 us to come within 1 % of their
current (power_down deck, four corners in the sign-off run at commit
c2bf633 and four crossings on its work). In that sign-off run the whole IP
drew 8.12 mW at tt at Q code 63 and 5.75 mW at the fine search's code.
With ``pd`` low the pass gate carries no DC current and the power row reads
12.00 mW as before. Against the run at commit cbedae4, with the pass gate
now between the reference's capacitor and the filter's tail gates, the
worst supply rejection of the ten samples at tt rose from 34.73 to
38.71 dB, their bandwidth moved from 18.06 to 18.54 MHz to 17.98 to
18.53 MHz, and their largest ripple from 0.87 to 0.98 dB.

The first cut of the bench kicked the master at the ``cal_en`` edge, while
its tail was still off, and at the fine code (30 at tt) the kick had died
away and the master had not grown back within 150 ns, so ``osc_div`` never
toggled and the bench stopped (``signoff sim`` ip at tt, work of commit
4feb768). It then kicked 100 ns after ``cal_en`` and read each power
figure from a 250 ns run of its own, which took the ip bench from 4.6 to
23.5 CPU minutes over the four corners (clean-clone CI run of that cut).
The figure at Q code 63 is now the end of the start-up run, 8.115 mW at
tt against 8.078 mW from the separate run in that CI run (``signoff sim``
ip at tt on the work of commit c2bf633), and the run at the fine code kicks
60 ns after ``cal_en``, once the tail has settled, and stops at 130 ns,
which brought the ip bench to 8.4 CPU minutes (sign-off run at c2bf633).

Blocker margin at the tuner's codes
-----------------------------------

The blocker bench ran only at the trim's codes for 850 MHz, while the tuner
wrote its Q code 7 below the master's threshold under 837.5 MHz and 6 up to
862.5 MHz, one to three codes below the trim. Below the trim the pair is
less coupled against its loss, tank 1 swings more than tank 2 in band, and
the in-band 1 dB point rises by about a dB a code while the blocker that
desenses stays near 430 to 460 mV at tt (the runs below). The tuned_blocker bench runs the tuner
at each channel as the tuned bench does, finds the centre at its codes on
AC, and searches the blocker there at 50 steps a cycle of the centre. On
the work of commit 9286152 with the bench added (``signoff sim``
tuned_blocker at the four corners) its margins at 825, 850 and 875 MHz were 17.20, 18.59 and
20.12 dB at tt (codes 37/22, 26/20 and 15/18) and 17.38, 17.76 and
18.87 dB at ff_cold (59/7, 46/5 and 34/4), and 19.49 to 20.41 dB at ss_hot
and ss_cold. At 825 MHz at tt with codes 37/23, 29, 50 and 100 steps a
cycle gave 18.25, 18.50 and 18.42 dB, and at ff_cold with 59/8 they gave
18.53, 18.50 and 18.49 dB, so the bench runs at 50.

The codes that keep the tuned rows (16 to 20 MHz, ripple at most 2 dB and
stable on AC from 2 K below to 2 K above the calibration temperature) at
the tuner's frequency codes are, at tt, ss_hot, ss_cold and ff_cold: 20 to
25, 48 to 51, 13 to 17 and 5 to 8 at 825 MHz; 18 to 22, 43 to 46, 11 to 14
and 3 to 6 at 850 MHz; 16 to 18, 41, 10 and 2 to 4 at 875 MHz (extracted
core, AC decks run by hand on that work). The back-off is now the
smallest that lands inside every window: 6 below 837.5 MHz and 5 above. With
5 at 825 MHz the tuner writes code 9 at ff_cold, which falls below 16 MHz
2 K below the calibration temperature, and with 4 above 837.5 MHz it writes
47 at 850 MHz at ss_hot, where the ripple passes 2 dB 2 K below it. With
the new back-off the tuner writes 37/23, 26/21 and 15/18 at tt, 19/51, 9/46
and 0/41 at ss_hot, 22/16, 12/14 and 2/10 at ss_cold, and 59/8, 46/6 and
34/4 at ff_cold, and the margins run from 18.50 dB (825 MHz at tt and at
ff_cold) to 20.69 dB. Several written codes sit at an edge of their window:
at 825 MHz code 8 at ff_cold is 16.46 MHz wide 2 K below the calibration
temperature, and code 51 at ss_hot has 1.45 dB of ripple there. At the four
crossings the margins are 18.81 to 20.52 dB and the tuned rows are as
before, with ff_slowpass still 20.19 MHz wide at 875 MHz 2 K above the
calibration temperature, where the back-off did not change (``signoff sim``
tuned and tuned_blocker on the crossings configuration, work of commit
dc670d2). The 825 MHz margin has 0.5 dB to spare at tt and ff_cold, and a
Q code higher there would cost the bandwidth row at ff_cold. The
clean-clone run of ``.ci/run`` at commit dc670d2 (SIGNOFF PASS on both
configurations) gave the same codes, margins and tuned figures at the four
corners, and took 125.0 CPU minutes, 42.7 of them in the tuned_blocker
bench. The drift record at tt, run again with the new back-off (``make
drift`` on the same work), tracked at 17.57 to 18.89 MHz with at most
0.96 dB of ripple from -20 to 85 C, against 17.95 to 19.03 MHz and 0.77 dB
in the record taken on the first-cut master.

Held codes against the supply
-----------------------------

The codes that the tuner writes hold the rows only near the supply at which
it ran. At ss_hot at 875 MHz, with frequency code 0 and Q code 41 held, the
ripple was 1.24 dB at 1.08 V, 2.05 dB at 1.10 V and 3.82 dB at 1.134 V, and
at 1.32 V the filter was close to oscillating (one peak 0.80 MHz wide, the
ringing after a kick down only 2.8 dB). The whole filter's supply current
at those codes rose from 10.93 mA at 1.08 V to 11.41 mA at 1.134 V and
12.35 mA at 1.32 V (same runs). The likely cause is that the bias mirrors a fixed
100 uA reference, but the tails that copy it have a finite output
resistance, so their currents rise with the supply, which raises the
Q array's negative conductance at a fixed code by about a code for every
5 % of supply. These were hand-run AC, kick and transient decks at ss_hot
with the supply line changed, on the extracted core and the work of commit
7f8a6e4. No supply sweep was run at the other corners or channels, and the
split of the extra current among the blocks was not measured. The fix is
in the calibration, not the circuit: the highest Q code that keeps every
row was 40 at 1.134 V, 38 at 1.20 V and 37 at 1.32 V, so the datasheet
asks for ``track`` after any change of the supply and for ``start`` after a
step of more than about 10 %. Tails that hold their current against the
supply were not tried.

Blocker margin between the tuned channels
-----------------------------------------

The tuned_blocker bench searches the blocker at the tuner's codes for 825,
850 and 875 MHz alone. The channel_blocker benches (``make
channel-blocker``, outside CI) run the tuner at every channel 0.5 MHz apart
and search the blocker at each code pair that it writes, and also at the
Q codes that the master's small-signal threshold less ``q_back`` gives at
the same frequency code, on the behavioural card and on the transistor
master. The tuner counts a code as oscillating only once the master has
grown to its detection level within the settle time, so where the
threshold lies just inside a code it reads one code higher than the
small-signal threshold, and which of the two it reads there depends on the
master's fit and, on a part, on its noise.

On the work of commit 2661bd3 with these benches added (``signoff sim
long/channels.toml`` at the four corners, extracted core) the codes that
the tuner wrote kept at least 18.48 dB at tt and 18.05 dB at ff_cold (56/7,
830 to 831.5 MHz) over every channel, and every margin at ss_hot and
ss_cold, at either kind of code, was at least 19.50 dB. At the codes from the small-signal
thresholds the margin was at least 18.01 dB at tt (32/21) but fell at
ff_cold to 17.59 dB from 826 to 827.5 MHz (58/7, threshold 13 on
transistors, 14 on the card and read by the tuner), 17.82 dB from 828 to
829.5 MHz (57/7, 13 on both, 14 read) and 17.39 dB at 837 MHz (52/6, 12 on
transistors, 13 on the card and read). The fault was first seen with the
tuner reading 13 at frequency code 57 and writing 57/7 from 827 to
828.5 MHz. In this run it read 14 there and wrote 57/8 (18.86 dB), so the
fault shows only at the codes from the thresholds. Above 837.5 MHz the margin at ff_cold
was at least 18.24 dB at the written codes and 18.06 dB at those from the
thresholds.

At ff_cold the filter's window of codes that keep both the margin and
16 MHz 2 K below the calibration temperature is one or two codes wide. The
margin rises by about 1.2 dB a code while the bandwidth falls by about
0.5 to 1 MHz (AC at ff_cold on the same work: at frequency code 58, Q code
8 is 16.45 MHz wide 2 K below the calibration temperature and code 9
15.54 MHz, and the coupling-to-loss product is 0.89 at code 7 and 1.06 at
code 8 at the calibration temperature). A threshold read one code low
therefore leaves the window at the bottom, whatever the back-off. Three changes to the
circuit were tried, each searched at fixed codes at ff_cold on the
extracted core by hand with the bench's own blocker search, on the same
work. The gm_out input 1 dB points come from the gm_out deck at ss_cold
(``signoff sim`` gm_out, schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - 52/6
     - 57/7
     - 58/7
     - 59/7
     - gm_out input 1 dB point at ss_cold
   * - As built
     - 17.39
     - 17.82
     - 17.59
     - 17.38
     - 167.6 mV
   * - gm_out tail 0.45 mA
     -
     - 18.01
     - 17.79
     - 17.55
     - 159.7 mV
   * - gm_out tail 0.40 mA
     - 17.77
     - 18.16
     - 17.98
     -
     - 151.5 mV
   * - gm_out tail 0.40 mA, bias resistors twice as long
     - 17.87
     -
     - 18.06
     -
     - 152.0 mV
   * - Coupler's fcode5 segment of five units
     -
     - 17.75
     - 17.52
     - 17.30
     -

A smaller gm_out tail gives gm_out a larger share of the in-band
compression, about 0.2 dB of margin for each 10 % of tail current, but
the gm_out linearity row (150 mV) stops it at about 0.4 dB, which is short
of the 0.61 dB that code 6 at frequency code 52 needs. Halving the loss
that gm_out's bias resistors put on tank 2 adds 0.1 dB, because the margin
grows only as the square root of tank 1's loss over tank 2's at the same
product. One more unit in the coupler's fcode5 segment, which is on only at
ff_cold and at tt below 835 MHz, widens the passband by 0.4 MHz but lowers
the margin at a fixed code by 0.07 to 0.08 dB. None of the changes was
kept: none closes the row, and the best of them leaves the gm_out row
within 1 % of its limit. The margin at the codes from the master's
threshold stays in the open items. Closing it needs a threshold read to
better than a code (timing the master's growth) or a finer Q step at the
low codes, and neither was tried.
