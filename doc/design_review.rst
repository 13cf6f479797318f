Design review
=============

The plan was read against the specification before any circuit was drawn.
Each row below is a case that broke the plan, worked through with the plan's
own numbers, and the change that was made. A second reading of the plan gave
rows 9 and 10, and a reading of the plan revised for the drawn core and the
model gave rows 11 to 15. The plan for the tuning loop (master tank,
prescaler and tuner) was read the same way and gave rows 16 to 21. The
first-cut loop's netlists and waveforms, and runs of it at crossings and
under mismatch, gave rows 22 to 27, and joining it to the top level and
running the filter at the codes that it writes gave rows 28 to 30, and the
channels between them row 31. No limit
of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An AC sweep cannot tell a net conductance of +G from -G. At ss_cold
       the first probe of a bisection (Q code 32) already oscillates, AC
       shows about 19 MHz, and the search climbs to code 63.
     - high
     - The trim steps upward from Q code 0 and accepts a code only while
       the tank 1 phase, referred to code 0, stays within 90 degrees. It
       stops at the first code past that and confirms its final code with a
       kick transient.
     - ``kick_decay`` at every corner; ``tests/test_trim.py`` runs the trim
       on an analytic filter whose upper codes oscillate.
   * - 2
     - The coil fixes the node capacitance, so ``k = Cc / Cnode`` follows
       the MIM corner by 10 %. Trimming Q for exactly 18 MHz gives a = 2.8
       and 4 dB of ripple at cap_wcs, and a = 0.6 at cap_bcs.
     - high
     - Cc sets the bandwidth and the Q code sets the shape. Among stable
       codes with at most 1 dB ripple and a of at least 1, the trim takes
       the code nearest 18 MHz.
     - ``bandwidth`` and ``ripple`` at ss_hot, ss_cold and ff_cold.
   * - 3
     - The bank missed 825 MHz at cap_bcs, because only about 0.5 pF per
       node is not MIM and the whole range moves with the MIM corner.
     - high
     - The typical range was widened to about 782 to 920 MHz.
     - ``reach_low`` at ff_cold, ``reach_high`` at ss_hot and ss_cold.
   * - 4
     - Near 875 MHz at cap_wcs the step allowance is 0.4 to 0.5 MHz, and a
       per-bit parasitic that does not scale with weight adds (n - 1) times
       itself at bit n.
     - medium
     - Every bit is built from LSB units, with switch and pull devices
       scaled by weight (``m = 2^k``).
     - ``code_step`` at ss_hot and ss_cold.
   * - 5
     - With 1.0 mA tails, gm_in must swing 95 % of its tail at the blocker
       that desenses tank 1, and at ss_cold the low-side source falls below
       the tail's saturation voltage.
     - high
     - Tails of 1.4 mA a side, gates near 1.0 V, Gm about 2.4 mS.
     - ``blocker_margin`` at every corner.
   * - 6
     - gm_out enters triode at the output compression point at ss_cold with
       its gates near 0.85 V.
     - medium
     - gm_out gates biased near 0.75 V by a replica, so that its drains
       keep 0.25 V plus the swing.
     - ``dynamic_range`` and ``blocker_margin`` at ss_cold.
   * - 7
     - The dynamic-range budget was worked at a resonator Q of 65, which no
       trimmed corner runs at, with one resonator's noise.
     - medium
     - Each corner is budgeted at its own trimmed a and k. The bench
       measures compression and noise at the trimmed codes.
     - ``dynamic_range`` at every corner.
   * - 8
     - The transient benches' CPU time was underestimated by a factor of
       about two.
     - medium
     - Transient benches set amplitude points and dwell by count (at most
       six points a sweep, 200 ns each).
     - CPU time of each bench run, recorded with every sign-off run.
   * - 9
     - The coupling capacitance is fixed, while ``k f0`` grows as the cube
       of the centre frequency. Tuned to 875 MHz at cap_wcs the bandwidth
       at 1 dB ripple is about 21.5 MHz, and at 825 MHz with cap_bcs about
       15.3 MHz at a = 1. Every trim runs at 850 MHz, so the rows pass while
       the band edges miss 18 MHz.
     - medium
     - Coupling segments switched by the upper three frequency bits
       add coupling in proportion to the capacitance that their bank bits
       add, so that ``k = Cc / Cnode`` stays near 1.5 % at every code. The
       same proportion makes ``k`` independent of the MIM corner, because
       the code that reaches a frequency follows the corner.
     - Own rows ``bandwidth_825``, ``bandwidth_875``, ``reach_825_trimmed``
       and ``reach_875_trimmed`` of the edges bench at every corner.
   * - 10
     - Capacitance-only extraction hides the series resistance of the tank
       wiring. Each ohm between coil and capacitors adds about 0.7 mS of
       loss, which the array's full code cannot cover at ss_hot.
     - medium
     - The tank feed is taken as TopMetal1, 0.25 ohm a side with the metal's
       temperature coefficient, and stands in every bench between the coil
       and the core. The array's full code was sized with it in place.
     - Every bench, through the tank subcircuit.
   * - 11
     - The fixed bank MIM, one 50 um square across tp and tn, puts its whole
       bottom plate (about 20 fF to substrate) on one tank node. A supply
       tone reaches both nodes in common mode, so that plate turns it into a
       differential current, about 25 to 28 dB below the signal on the
       extracted core with no mismatch. The schematic cannot show it,
       because the kit's MIM model has two terminals.
     - high
     - The fixed MIM is two equal halves in anti-parallel on a common
       centroid, one bottom plate on each node, and every other MIM on a
       tank node has its top plate there on both sides.
     - ``supply_rejection`` on the extracted core over the mismatch
       samples; the tank_core deck's ``c_tp_ff``, ``c_tn_ff`` and
       ``c_side_ff`` at every corner.
   * - 12
     - Each bank unit drawn with its own switch and pull devices extracts as
       five devices, which would multiply the filter's device count by five
       and the longest transient past the whole CI budget.
     - high
     - Each bank bit has one pair of floating nets with single-region switch
       and pull devices, and parallel fingers are merged in the extraction
       that the benches simulate (67 MOS against 65 on the schematic).
     - The extracted device count and CPU per time point, recorded with
       the landing of the drawn core.
   * - 13
     - The LSB pair, 0.27 um at minimum length, cannot be drawn as
       interdigitated halves, because each finger would be under the kit's
       0.15 um minimum, and it departs from the specification's technique.
     - high
     - Bit 0 has two 0.15 um fingers at a 0.145 um channel, which keeps the
       W/L and so the overdrive of the other copies.
     - ``drc`` and ``lvs`` of tank_core; ``g_q1_ms`` of the tank_core deck.
   * - 14
     - Once the core is drawn every bench simulates its extraction, so a
       fault planted in the qarray or capbank schematic reaches LVS alone,
       and decks on those leaves would miss the extracted capacitance.
     - medium
     - Circuit faults go into leaves that stay schematic (the coupler), and
       the qarray and capbank decks are one deck on the extracted
       tank_core.
     - The planted faults of both configurations; the tank_core deck.
   * - 15
     - The model check compares two separate trims, and near the trimmed
       code the bandwidth hardly depends on the net conductance, so a model
       whose array is tens of percent wrong still agrees within 10 %.
     - medium
     - The model takes the transistors' trimmed codes and reports its
       bandwidth error there, and the project's row
       ``model_agreement_below_trim`` compares the bandwidth 8 Q codes below
       the trim (Q code 0 where the trim is under 8). The tank_core deck
       measures the array at every single-bit Q code, and the model bench
       prints its own trimmed codes beside the transistors'. Scaling the
       model's array conductance by 0.95 and 1.05 at tt moved the bandwidth
       at Q code 13 by 9.0 % and 9.8 % (one run at fcode 26, extracted core
       for the fit), so an array error of about 5 % reaches the row.
     - ``model_agreement`` and ``model_agreement_below_trim`` at every
       corner.
   * - 16
     - The frequency search ran at one Q code, the mid-band threshold plus
       one. The coil's loss rises by 6.2 % from 850 to 825 MHz, 3 to 5 codes,
       so the master stops oscillating below about 842 MHz and the search
       ends 17 MHz from an 825 MHz channel.
     - high
     - A coarse search at Q code 63, the threshold at that code, a fine
       search above the threshold and the threshold again. The fine search
       runs four codes above the first threshold, because the threshold
       climbs by about 0.6 codes a frequency code at the low end at ss_hot.
     - ``tuned_centre`` at 825, 850 and 875 MHz at every corner (tuned
       bench).
   * - 17
     - Counting ``osc_div`` (75 to 140 MHz) through a 26 MHz synchroniser
       aliases: at 832 MHz the divided clock is twice the reference and the
       count stands still, so neither search is monotonic.
     - high
     - The count runs in the ``osc_div`` domain inside a window synchronised
       from ``ref_clk``, and returns over a ready handshake. Nothing in the
       reference domain waits on ``osc_div`` without a time-out.
     - The tuned bench's closed loop (counts against the behavioural master
       at every corner). The tuner's own bench and the flow's timing of the
       ``osc_div`` domain are not built yet and stand in the open items.
   * - 18
     - Codes written only on ``start`` drift with temperature: 0.3 Q codes a
       kelvin, and two codes above the trim the ripple passes 2 dB.
     - high
     - A ``track`` update searches the threshold three codes either side of
       the last one, and the tuned rows hold with the same codes 2 K either
       side of the calibration temperature.
     - ``tuned_bandwidth_low``, ``tuned_bandwidth_high``, ``tuned_ripple``
       and ``tuned_kick_decay`` at every corner. The drift record over the
       whole temperature range is not built yet.
   * - 19
     - A fixed frequency-code offset removes the master's offset only in
       whole codes, and a master loaded unlike the filter tanks is off by
       about 4 MHz.
     - medium
     - The master's dummies are the average of the two filter tanks' loads,
       and its mean offset (-1.5 MHz) is carried in ``target``.
     - ``offset_*_mhz`` of the master bench at every corner; ``tuned_centre``.
   * - 20
     - The loop on a waveform model costs too much CPU, and a noiseless
       transient never starts a symmetric oscillator.
     - medium
     - The loop's master is behavioural: an envelope that grows from the
       thermal amplitude at the net conductance over twice the capacitance,
       fitted from the transistor master's admittance at single code bits,
       and a phase integrator for ``osc_div``. The tuner's settle times follow
       the same growth law, and the master is quenched between trials.
     - ``card_threshold_*`` against ``threshold_*`` of the tuned bench at
       every corner; CI's CPU time recorded with the landing.
   * - 21
     - The Q range must hold the master's threshold at both ends of the band.
       At 875 MHz at ff_cold the filter trims at Q code 4, so the threshold
       less the back-off is only 0 to 2.
     - medium
     - The master bench prints the headroom at both ends, a threshold below
       ``q_back`` ends the calibration with an error and keeps the old codes,
       and the boost copy stays in reserve for a top with less than four
       codes to spare.
     - ``master_headroom_825`` (at least 4) and ``master_headroom_875`` (at
       least 0) at every corner.
   * - 22
     - The master's tail gate was the filter's tail-gate net. It dipped by
       202 to 216 mV at every trial and took about 300 ns to recover, so
       the filter's bias moved during calibration and the master started in
       up to 575 ns at ss_hot.
     - high
     - The bias cell has a leg of its own for the master, switched by
       ``cal_en``, whose copy of the reference diode is held at the
       reference's drain voltage by a small amplifier.
     - ``master_leg_tail_move`` (at most 5 mV), ``master_leg_settle``,
       ``master_leg_offset`` and ``master_leg_off`` of the bias deck, and
       ``master_tail_dip`` and ``master_startup`` of the master bench, at
       every corner; the same rows at the four crossings (``make
       crossings``).
   * - 23
     - MIM and rppd stand-ins for the gm_in and gm_out halves do not follow
       the transistors. The master's threshold less the filter's trim was 5
       or 6 codes at the corners and 4 at a crossing.
     - high
     - Transistor copies at the filter's current density (an eighth of the
       gm_in half, half of the gm_out half), idle drain fingers for the rest
       of the gm_in drain and MIM for the rest of the gm_out input. The
       back-off is then 4 or 5 codes at every channel, corner and crossing,
       and the tuner's back-off above 862.5 MHz is one code less. The spread
       that remains at 825 MHz comes mostly from the filter's own trim (see
       the design notes).
     - ``master_back_off_825``, ``_850`` and ``_875`` at every corner and
       crossing; the tuned rows at the crossings.
   * - 24
     - The prescaler's sensitivity was only its gain. It divided the 1 mV
       ring left by the start-up kick, and could count a master just below
       threshold.
     - high
     - The second limiter stage has hysteresis, and the offset loop closes
       around the first stage alone, so that the detection level is about
       40 mV at the tank. The master's start-up is read from the tank's
       amplitude, and the behavioural master's detection level is 40 mV.
     - ``prescaler_quiet_20mv``, ``prescaler_level_low`` and
       ``prescaler_level_high``, with four mismatch samples at ss_hot and
       ff_cold; ``master_startup_detected``; ``master_quiet_below_threshold``
       (400 ns in CI, the full 12 us window outside CI by ``make
       quiet-window``).
   * - 25
     - The power during calibration was not measured. The master draws
       5.2 to 7 mA at Q code 63, and copies of the loads at full density
       would add 2.25 mA.
     - high
     - The calibration power is the mean over a calibration of the
       behavioural loop's time at each code pair times the transistor
       master's current there, with the copies at a fraction of the load.
     - ``calibration_power`` (at most 6 mW at tt), with the mean and the
       peak printed at every corner and the whole IP's power during
       calibration.
   * - 26
     - The tuned bench read its supply and temperature from the corner
       table by name, so it could not run at a crossing.
     - medium
     - The loop takes the supply and temperature of the sign-off command's
       run.
     - the tuned rows at the four crossings (``make crossings``).
   * - 27
     - CI took 154 CPU minutes in one run, and the loop's new runs add more.
     - medium
     - The rows 2 K either side of the calibration temperature are judged
       on AC with the trim's phase test, with one kick at the calibration
       temperature; the tuned bench no longer trims for comparison; the
       blocker search brackets its point in one step; the edges bench trims
       on AC alone; the full noise window runs outside CI.
     - CI's CPU time on two clean-clone runs, recorded in the README.
   * - 28
     - ``juleq`` tied its bias cell's ``cal_en`` to ``vss`` and kept the
       master's bias nets inside, so a master needed a second bias cell.
     - medium
     - ``juleq`` brings out ``cal_en``, ``vtailm``, ``vbin`` and ``vbout``.
     - ``ip_master_startup``, ``ip_startup_detected``, ``ip_tail_dip``.
   * - 29
     - The filter kept its current while the master ran, so the whole IP
       drew 19.8 mW at tt.
     - high
     - The tuner's ``busy`` drives a new ``pd`` pin, which switches every
       filter tail off.
     - ``ip_power_coarse``, ``ip_power_fine``, ``power_down_off``,
       ``power_down_wake``.
   * - 30
     - The tuner wrote Q codes below the trim, where the blocker margin
       fell to 17.2 dB (tuned_blocker, tt, 825 MHz, work of 9286152).
     - medium
     - Back-off now the smallest keeping the tuned rows: 6 below
       837.5 MHz, 5 above.
     - ``tuned_blocker_margin_825``, ``_850``, ``_875``.
   * - 31
     - A threshold read a code low between the tuned channels cut the
       blocker margin to 17.39 dB (channel_blocker_lower, ff_cold, 837 MHz,
       work of 2661bd3).
     - medium
     - None kept: three circuit changes fell short (best 17.87 dB).
     - ``channel_blocker_margin_lower_threshold``.
