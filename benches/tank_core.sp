JULEQ tank core in its tank

* tank levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss vss vtailm bias

* code pins
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* live tank, driven differentially
xl lp ln vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vssl tank
vssl vssl 0 0
il ln lp dc 0 ac 1

* live tank, driven at tp alone
xs sp sn vtail q0 q1 q2 q3 q4 q5 f0 f1 f2 f3 f4 f5 vdd vss tank
is 0 sp dc 0 ac 1

* At Q code 63 the same tank is driven at tn as well and carries gm_in's quiescent current of about 3.6 mA,
* as tank 1 does in the filter, so that its common mode sits lower.
isn sn 0 dc 0 ac 0
idp sp 0 dc 0
idn sn 0 dc 0

* tank with its array tail held off
xh hp hn vss 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
ih hn hp dc 0 ac 1

* bare core for the array's large-signal transfer, nodes forced symmetrically about vdd
vsw sw 0 dc 0
ep dp vdd sw 0 0.5
en vdd dn sw 0 0.5
xd dp dn vtail q0 q1 q2 q3 q4 q5 0 0 0 0 0 0 vdd vss tank_core

.csparam supply={vdd}

.control
let omega = 2 * pi * 850e6

* sweep the Q code at fcode 0
foreach code 0 1 2 4 8 16 32 63
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vq{$bit} dc = level
  end
  if $code = 63
    alter isn acmag = 1
    alter idp dc = 1.8m
    alter idn dc = 1.8m
  end
  op
  let tail = i(vssl)
  set tail = "$&tail"

  * common mode below vdd, which the tail current sets through the coil
  let fall = 1e3 * (supply - (v(lp) + v(ln)) / 2)
  let fall_drawn = 1e3 * (supply - (v(sp) + v(sn)) / 2)
  set fall = "$&fall"
  set fall_drawn = "$&fall_drawn"
  ac lin 1 850e6 850e6

  * ngspice gives no AC current for a resistor, so the feed current comes from its voltage. The feed's
  * resistance at temperature is read back as p / i^2, which holds for any solution.
  let rfeed = @r.xl.rwp[p] / @r.xl.rwp[i]^2

  * core admittance, live and with the tail off
  let live = ((1 - (v(lp) - v(xl.cp)) / rfeed) + (1 + (v(ln) - v(xl.cn)) / rfeed)) / 2 / (v(lp) - v(ln))
  let off = ((1 - (v(hp) - v(xh.cp)) / rfeed) + (1 + (v(hn) - v(xh.cn)) / rfeed)) / 2 / (v(hp) - v(hn))
  let g = 1e3 * (real(live) - real(off))
  let c = 1e12 * imag(live) / omega
  echo g_q{$code}_ms = $&g
  echo c_q{$code}_pf = $&c
  echo cm_fall_q{$code}_mv = $fall
  if $code = 0
    set tail_q0 = "$tail"
    let current = 1e3 * $tail
    echo i_tail_q0_ma = $&current
    let loss = 1e3 * real(1 / (v(hp) - v(hn)))
    let core_loss = 1e3 * real(off)
    echo g_loss_ms = $&loss
    echo g_core_off_ms = $&core_loss
    echo c_f0_pf = $&c

    * grounded capacitance of each side from the two drives
    let ilp = 1 - (v(lp) - v(xl.cp)) / rfeed
    let iln = -1 - (v(ln) - v(xl.cn)) / rfeed
    let isp = 1 - (v(sp) - v(xs.cp)) / rfeed
    let isn = -(v(sn) - v(xs.cn)) / rfeed
    let det = v(lp) * v(sn) - v(sp) * v(ln)
    let y11 = (ilp * v(sn) - isp * v(ln)) / det
    let y12 = (isp * v(lp) - ilp * v(sp)) / det
    let y21 = (iln * v(sn) - isn * v(ln)) / det
    let y22 = (isn * v(lp) - iln * v(sp)) / det
    let ctp = 1e15 * imag(y11 + y12) / omega
    let ctn = 1e15 * imag(y21 + y22) / omega
    let cside = ctp - ctn
    echo c_tp_ff = $&ctp
    echo c_tn_ff = $&ctn
    echo c_side_ff = $&cside
  end
  if $code = 63
    let current = 1e3 * $tail
    let step = 1e6 * ($tail - $tail_q0) / 63
    echo i_tail_q63_ma = $&current
    echo i_step_ua = $&step

    * array conductance and common mode with the drain current drawn
    let drawn = ((1 - (v(sp) - v(xs.cp)) / rfeed) + (1 + (v(sn) - v(xs.cn)) / rfeed)) / 2 / (v(sp) - v(sn))
    let g_drawn = 1e3 * (real(drawn) - real(off))
    echo g_q63_drawn_ms = $&g_drawn
    echo cm_fall_q63_drawn_mv = $fall_drawn
    alter isn acmag = 0
    alter idp dc = 0
    alter idn dc = 0
  end
  destroy all
end

* sweep the frequency code at Q code 0
foreach bit 0 1 2 3 4 5
  alter vq{$bit} dc = 0
end
foreach code 1 2 4 8 16 32 63
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vf{$bit} dc = level
  end
  op
  ac lin 1 850e6 850e6
  let rfeed = @r.xl.rwp[p] / @r.xl.rwp[i]^2
  let live = ((1 - (v(lp) - v(xl.cp)) / rfeed) + (1 + (v(ln) - v(xl.cn)) / rfeed)) / 2 / (v(lp) - v(ln))
  let off = ((1 - (v(hp) - v(xh.cp)) / rfeed) + (1 + (v(hn) - v(xh.cn)) / rfeed)) / 2 / (v(hp) - v(hn))
  let c = 1e12 * imag(live) / omega
  let core_loss = 1e3 * real(off)
  echo c_f{$code}_pf = $&c
  echo g_core_off_f{$code}_ms = $&core_loss
  destroy all
end

* Take the array's compression from a DC transfer at Q code 63, because the filter's 1 dB point comes where the
* array has lost only a few percent of its conductance, well before its current nears the tail's.
foreach bit 0 1 2 3 4 5
  alter vf{$bit} dc = 0
  alter vq{$bit} dc = supply
end
dc vsw 0.002 0.6 0.002
let id = -(i(ep) + i(en)) / 2
let ratio = (id / v(sw)) / (id[0] / v(sw)[0])
meas dc array_2pct_v find v(sw) when ratio = 0.98
let dc_g = 1e3 * id[0] / v(sw)[0]
echo g_dc_q63_ms = $&dc_g
.endc
