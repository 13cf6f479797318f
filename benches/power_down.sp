JULEQ filter power-down with the filter's tail gates

* tank and mixer levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice
.include $ROOT/benches/mixer_load.spice

* supply and reference, ramped as in the bias deck
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vss vss 0 0
iref vdd ibias dc 100u pwl(0 0 100n 100u)
xbias ibias vtail vbin vbout vdd vss vss vtailm bias

* The tuner's busy drives pd through 1 kOhm: high at 2 us, after the bias has started, and low at 3 us.
vpd dpd 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
rpd dpd pd 1k
xpd vtail vtailf pd vdd vss power_down

* Both tanks at frequency code 26 with Q code 4, stable at every corner, as in the bias deck (their tail gates
* load the switch alike at every code), then the transconductors and the mixer, each on its own ground.
x1 t1p t1n vtailf 0 0 vdd 0 0 0 0 vdd 0 vdd vdd 0 vdd vsst tank
x2 t2p t2n vtailf 0 0 vdd 0 0 0 0 vdd 0 vdd vdd 0 vdd vsst tank
vsst vsst 0 0
xin inp inn t1p t1n vbin vtailf vssi gm_in
vssi vssi 0 0
xout t2p t2n mp mn vbout vtailf vsso gm_out
vsso vsso 0 0
xmix mp mn op on vdd vss vdd vss mixer_load

.control
tran 1n 6u
let tails = i(vsst) + i(vssi) + i(vsso)
meas tran on_before avg tails from=1.8u to=1.95u
meas tran off avg tails from=2.8u to=2.95u
meas tran on_after avg tails from=5.8u to=6u
meas tran ref_before find v(vtail) at=1.95u

* tails' current while off, the last time after pd falls outside 1 % of the settled current, whether it
* settles where it was, and the largest move of the reference node while the filter sleeps
let off_ua = 1e6 * off
let on_ma = 1e3 * on_after
let wake_ns = 1e9 * (maximum(time * (time gt 3u) * (abs(tails - on_after) gt 0.01 * on_after)) - 3u)
let return_pct = 100 * (on_after - on_before) / on_after
let ref_move_mv = 1e3 * maximum(abs(v(vtail) - ref_before) * (time gt 1.95u) * (time lt 3u))
print off_ua on_ma wake_ns return_pct ref_move_mv
.endc
