JULEQ prescaler detection level, bias start-up and offset loop

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* run settings, changed by alterparam between the transients
.param fin=850e6 step=0 rf=1

* enable from a logic driver, high from 2 ns
ven en 0 dc 0 pwl(0 0 2n 0 2.1n {vdd})

* Tank amplitude (differential peak, in volts): 20 mV for 50 ns after en, up to 100 mV and back down to 20 mV.
vamp amplitude 0 pwl(0 0.02 52n 0.02 112n 0.1 142n 0.02)

* tank nodes about vdd through 300 ohm a side, with an optional differential step for the offset loop
bsp sp vdd v = {rf} * 0.5 * v(amplitude) * sin(2 * pi * fin * time) + 0.5 * v(kick)
bsn sn vdd v = -{rf} * 0.5 * v(amplitude) * sin(2 * pi * fin * time) - 0.5 * v(kick)
vkick kick 0 pwl(0 0 60n 0 60.2n {step})
rsp sp inp 300
rsn sn inn 300

xdut inp inn en osc_div vdd vss prescaler

* counter input and its wire
cgate osc_div vss 10f
cwire osc_div vss 20f

.control
save v(vdd) v(osc_div) v(amplitude) v(xdut.nb) v(xdut.o1p) v(xdut.o1n)
* Run the offset loop and the bias with no RF first, because it needs no short steps
echo running quiet
alterparam rf = 0
alterparam step = 0.005
reset
tran 200p 150n 0 200p
let half = 0.5 * v(vdd)[0]
let last = length(time) - 1
let t = time[1,last]
let out_high = v(osc_div) gt half
let out_edge = out_high[1,last] gt out_high[0,last - 1]
let quiet = mean(out_edge) * length(out_edge)
echo edges_quiet = $&quiet

* bias start-up: last time nb is more than 1 % from its value at 55 ns
meas tran nb_final find v(xdut.nb) at=55n
let nb = v(xdut.nb)
let off = abs(nb[1,last] - nb_final) gt (0.01 * nb_final)
let settle = maximum(t * off * (t lt 55e-9))
let bias_ns = 1e9 * (settle - 2e-9)
echo bias_start_ns = $&bias_ns

* Step response of the offset loop: a 5 mV differential step on the tank at 60 ns.
* Ringing shows as a swing past the settled value; a one-pole loop only decays.
let error = v(xdut.o1p) - v(xdut.o1n)
meas tran before_p find v(xdut.o1p) at=59n
meas tran before_n find v(xdut.o1n) at=59n
let before = before_p - before_n
let moved = error[1,last] - before
let after = t gt 60e-9
let peak = maximum(abs(moved) * after)
meas tran first_p find v(xdut.o1p) at=61n
meas tran first_n find v(xdut.o1n) at=61n
let first = first_p - first_n - before
let sign = first / abs(first)
let past = maximum(-sign * moved * (t gt 62e-9))
let overshoot = 100 * past / peak
if overshoot < 0
  let overshoot = 0
end
let late = maximum(abs(moved) * (t gt 140e-9))
let residue = 100 * late / peak

* count sign changes of the excursion outside a band of 2 % of its peak
let band = 0.02 * peak
let above = (moved gt band) * after
let below = (moved lt -band) * after
let crossings = 0
let state = 0
let index = 0
while index < length(moved)
  if above[index] > 0.5
    if state < -0.5
      let crossings = crossings + 1
    end
    let state = 1
  end
  if below[index] > 0.5
    if state > 0.5
      let crossings = crossings + 1
    end
    let state = -1
  end
  let index = index + 1
end
let peak_mv = 1e3 * peak
let quiet_first = 1e9 * minimum(t * out_edge + (1 - out_edge))
echo quiet_edge_ns = $&quiet_first
echo loop_peak_mv = $&peak_mv
echo loop_crossings = $&crossings
echo loop_overshoot_pct = $&overshoot
echo loop_residue_pct = $&residue
destroy all

* Hold 20 mV for 50 ns after en, then sweep the amplitude up and back down at 850 MHz
echo running sweep
alterparam rf = 1
alterparam step = 0
reset
tran 30p 146n 0 30p
let half = 0.5 * v(vdd)[0]
let last = length(time) - 1
let t = time[1,last]
let out_high = v(osc_div) gt half
let out_edge = out_high[1,last] gt out_high[0,last - 1]
let early = out_edge * (t lt 52e-9)
let edges = mean(early) * length(early)
echo edges_20mv = $&edges
let count = mean(out_edge) * length(out_edge)
let period = 1 / 850e6

* Walk the output edges. An output period counts as exact when it lies within half an
* input period of eight. The smallest dividing amplitude opens the run of exact periods
* that lasts to the top of the sweep at 112 ns.
let quiet_max = 0
let div_min = 0
let release = 0
let top = 0
let previous = 0
let opening = 0
let number = 1
while number <= count
  meas tran edge_time when v(osc_div)=$&half rise=$&number
  meas tran edge_amplitude find v(amplitude) at=$&edge_time
  if number = 1
    if edge_time > 52e-9
      let quiet_max = edge_amplitude
    end
  end
  if edge_time < 112e-9
    if number > 1
      let ratio = (edge_time - previous) / period
      if abs(ratio - 8) < 0.5
        if opening = 0
          let opening = previous_amplitude
        end
      else
        let opening = 0
      end
    end
    let top = number
  end
  if edge_time > 112e-9
    let release = edge_amplitude
  end
  let previous = edge_time
  let previous_amplitude = edge_amplitude
  let number = number + 1
end
let div_min = opening
if top < 3
  let div_min = 1
end
if count = 0
  let quiet_max = 0.1
end
let quiet_mv = 1e3 * quiet_max
let div_mv = 1e3 * div_min
let release_mv = 1e3 * release
echo edges_total = $&count
echo quiet_max_mv = $&quiet_mv
echo div_min_mv = $&div_mv
echo release_mv = $&release_mv
.endc
