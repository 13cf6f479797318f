JULEQ prescaler on the master tank nodes

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* run settings, changed by alterparam between the transients
.param fin=850e6 amp=0.18 toff=1u

* enable from a logic driver, high from 2 ns
ven en 0 dc 0 pwl(0 0 2n 0 2.1n {vdd} {toff} {vdd} {toff+100p} 0)

* tank nodes, a differential sine about vdd through 300 ohm a side
vsp sp vdd dc 0 ac 0.5 sin(0 {amp/2} {fin})
vsn sn vdd dc 0 ac 0.5 180 sin(0 {-amp/2} {fin})
rsp sp ap 300
rsn sn an 300
vip ap inp 0
vin an inn 0

xdut inp inn en osc_div vdd vss prescaler

* counter input and its wire
cgate osc_div vss 10f
cwire osc_div vss 20f

.control
save v(vdd) v(inp) v(inn) v(osc_div) i(vdd) i(vip) i(vin)

* leakage and output level with en low
op
let off = -1e6 * i(vdd)
let level = 1e3 * v(osc_div)
echo i_off_ua = $&off
echo v_div_off_mv = $&level
if abs(level) > 50
  echo Error: osc_div is not held low with en low
end
let rail = v(vdd)
let half = rail / 2
set rail = "$&rail"
set half = "$&half"
destroy all

* input admittance of each node at 850 MHz, both driven in antiphase
reset
alter @ven[dc] = $rail
op
ac lin 1 850e6 850e6
let omega = 2 * pi * 850e6
let yp = i(vip) / v(inp)
let yn = i(vin) / v(inn)
let cp = 1e15 * imag(yp) / omega
let cn = 1e15 * imag(yn) / omega
let gp = 1e6 * real(yp)
let gn = 1e6 * real(yn)
let c_in = (cp + cn + abs(cp - cn)) / 2
let g_in = (gp + gn + abs(gp - gn)) / 2
echo c_inp_ff = $&cp
echo c_inn_ff = $&cn
echo g_inp_us = $&gp
echo g_inn_us = $&gn
echo c_in_ff = $&c_in
echo g_in_us = $&g_in
destroy all

* division at the band edges and the amplitude limits, then a typical run that drops en
set start = 0
foreach run 1 2 3 4 5
  if $run = 1
    set name = "600_min"
    alterparam fin = 600e6
    alterparam amp = 0.08
    set stop = 72n
    set close = 72e-9
  end
  if $run = 2
    set name = "1100_min"
    alterparam fin = 1.1e9
    alterparam amp = 0.08
    set stop = 55n
    set close = 55e-9
  end
  if $run = 3
    set name = "600_max"
    alterparam fin = 600e6
    alterparam amp = 1.2
    set stop = 72n
    set close = 72e-9
  end
  if $run = 4
    set name = "1100_max"
    alterparam fin = 1.1e9
    alterparam amp = 1.2
    set stop = 55n
    set close = 55e-9
  end
  if $run = 5
    set name = "850_typ"
    alterparam fin = 850e6
    alterparam amp = 0.18
    alterparam toff = 62n
    set stop = 70n
    set close = 62e-9
  end

  * Reset before every transient, because ngspice otherwise starts from the previous run's state.
  * The reset also returns en to its low DC value, so that each run starts from the disabled state.
  echo running $name
  reset
  tran 20p $stop 0 20p

  * rising edges of the input and the output, each at the first sample past the crossing
  let last = length(time) - 1
  let t = time[1,last]
  let in_high = (v(inp) - v(inn)) gt 0
  let out_high = v(osc_div) gt $half
  let in_edge = in_high[1,last] gt in_high[0,last - 1]
  let out_edge = out_high[1,last] gt out_high[0,last - 1]

  * time from en to the first output edge, worst over the runs
  let first_edge = minimum(t * out_edge + (1 - out_edge))
  if first_edge > 0.5
    echo Error: no output edge in run $name
    destroy all
    continue
  end
  let delay = 1e9 * (first_edge - 2e-9)
  if delay > $start
    set start = "$&delay"
  end

  * output edges in a window from 20 ns after en, and the input period
  let window = (t gt 22e-9) * (t lt $close)
  let marks = out_edge * window
  let count = mean(marks) * length(marks)
  let opening = minimum(t * marks + (1 - marks))
  let closing = maximum(t * marks)
  let beats = in_edge * window
  let period = (maximum(t * beats) - minimum(t * beats + (1 - beats))) / (mean(beats) * length(beats) - 1)

  * Count input edges over whole output periods between points half an input period after the input edge
  * that precedes the first output edge. An output edge can sit on an input edge, and the latency still
  * drifts by a few ps while the offset loop settles, so the output edges themselves are no safe bounds.
  let previous = maximum(t * in_edge * (t le opening))
  let lower = previous + period / 2
  let upper = lower + closing - opening
  let inside = in_edge * (t gt lower) * (t le upper)
  let ratio = mean(inside) * length(inside) / (count - 1)
  if count < 3
    echo Error: only $&count output edges in the window of run $name
  else
    echo ratio_$name = $&ratio
  end

  * supply current while dividing, and the output after en falls
  if $run = 5
    let drawn = -i(vdd)
    let step = time[1,last] - time[0,last - 1]
    let mid = (drawn[1,last] + drawn[0,last - 1]) / 2
    let on = 1e3 * mean(mid * step * window) / mean(step * window)
    let after = t gt 64e-9
    let level = 1e3 * maximum(v(osc_div)[1,last] * after)
    echo i_on_ma = $&on
    echo v_div_after_mv = $&level
    if level > 50
      echo Error: osc_div is not held low after en falls
    end
  end
  destroy all
end
echo start_ns = $start
.endc
