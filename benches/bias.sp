JULEQ bias mirror with its loads

* tank and mixer levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice
.include $ROOT/benches/mixer_load.spice

* supply and reference, both ramped for the start-up run
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vss vss 0 0
iref vdd ibias dc 100u pwl(0 0 100n 100u)
xbias ibias vtail vbin vbout vdd vss bias

* Both tanks at frequency code 26 with Q code 4, which is stable at every corner. The tail gates load vtail
* alike at every Q code, and an oscillating tank would only couple into the bias through them.
x1 t1p t1n vtail 0 0 vdd 0 0 0 0 vdd 0 vdd vdd 0 vdd vsst tank
x2 t2p t2n vtail 0 0 vdd 0 0 0 0 vdd 0 vdd vdd 0 vdd vsst tank
vsst vsst 0 0

* input transconductor on its own gate bias
xin inp inn t1p t1n vbin vtail vssi gm_in
vssi vssi 0 0

* output transconductor into the mixer
xout t2p t2n mp mn vbout vtail vsso gm_out
vsso vsso 0 0
xmix mp mn op on vdd vss vdd vss mixer_load

.control
* outputs and tail currents at the corner's supply
op
let vtail_v = v(vtail)
let vbin_v = v(vbin)
let vbout_v = v(vbout)
let i_tank_ma = 1e3 * i(vsst) / 2
let i_in_ma = 1e3 * i(vssi)
let i_out_ma = 1e3 * i(vsso)
print vtail_v vbin_v vbout_v i_tank_ma i_in_ma i_out_ma
set vtail = "$&vtail_v"
set vbin = "$&vbin_v"
set vbout = "$&vbout_v"

* spread over the supply range
dc vdd 1.08 1.32 0.01
let tank = i(vsst) / 2
let in = i(vssi)
let out = i(vsso)
let vtail_spread_mv = 1e3 * (maximum(v(vtail)) - minimum(v(vtail)))
let vbin_spread_mv = 1e3 * (maximum(v(vbin)) - minimum(v(vbin)))
let vbout_spread_mv = 1e3 * (maximum(v(vbout)) - minimum(v(vbout)))
let i_tank_spread_pct = 100 * (maximum(tank) - minimum(tank)) / mean(tank)
let i_in_spread_pct = 100 * (maximum(in) - minimum(in)) / mean(in)
let i_out_spread_pct = 100 * (maximum(out) - minimum(out)) / mean(out)
print vtail_spread_mv vbin_spread_mv vbout_spread_mv i_tank_spread_pct i_in_spread_pct i_out_spread_pct

* start-up from a 100 ns ramp of supply and reference
tran 1n 1u

* last time outside 1 % of the operating point, and the distance from it at the end
let tail_start = maximum(time * (abs(v(vtail) - $vtail) gt $vtail * 0.01))
let in_start = maximum(time * (abs(v(vbin) - $vbin) gt $vbin * 0.01))
let out_start = maximum(time * (abs(v(vbout) - $vbout) gt $vbout * 0.01))
let earlier = (tail_start + in_start + abs(tail_start - in_start)) / 2
let start_ns = 1e9 * (earlier + out_start + abs(earlier - out_start)) / 2
let last = length(time) - 1
let tail_off = abs(v(vtail)[last] - $vtail)
let in_off = abs(v(vbin)[last] - $vbin)
let out_off = abs(v(vbout)[last] - $vbout)
let earlier = (tail_off + in_off + abs(tail_off - in_off)) / 2
let start_error_mv = 1e3 * (earlier + out_off + abs(earlier - out_off)) / 2
print start_ns start_error_mv
.endc
