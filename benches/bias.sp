JULEQ bias mirror with its loads

* tank and mixer levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice
.include $ROOT/benches/mixer_load.spice

* supply and reference, both ramped for the start-up run
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vss vss 0 0
iref vdd ibias dc 100u pwl(0 0 100n 100u)

* the cell's own supply current through an ammeter
vib vdd vddb 0
xbias ibias vtail vbin vbout vddb vss cal_en vtailm bias

* The master's leg switches on at 2.5 us and off at 3.5 us, after the start-up run's 1 us.
vcal cal_en 0 dc 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.5u {vdd} 3.501u 0)

* The master's tail gates as the leg's load: its tank at Q code 0, which stays quiet and loads vtailm as every
* code does, and the tails of its gm_in and gm_out copies with their drains near their operating point. The
* master itself is not instantiated, because the model bench runs this deck without the prescaler.
x3 mp mn vtailm 0 0 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vss tank
vcopy copy 0 0.35
xtip copy vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xtin copy vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xto copy vtailm vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1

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

* master's leg on and off
tran 1n 4u
meas tran tail_before find v(vtail) at=2.45u
meas tran leg_final find v(vtailm) at=3.45u
meas tran tail_on find v(vtail) at=3.45u
meas tran cell_off avg i(vib) from=2.3u to=2.45u
meas tran cell_on avg i(vib) from=3.3u to=3.45u
meas tran cell_after avg i(vib) from=3.85u to=4u

* largest move of vtail, and the last time vtailm lies outside 1 % of its final value
let tail_move_mv = 1e3 * maximum(abs(v(vtail) - tail_before) * (time gt 2.45u))
let leg_settle_ns = 1e9 * (maximum(time * (time gt 2.5u) * (time lt 3.5u) * (abs(v(vtailm) - leg_final) gt 0.01 * leg_final)) - 2.5u)
let leg_offset_mv = 1e3 * (leg_final - tail_on)
let leg_on_ua = 1e6 * (cell_on - cell_off)
let leg_off_na = 1e9 * (cell_after - cell_off)
let cell_off_ua = 1e6 * cell_off
print tail_move_mv leg_settle_ns leg_offset_mv leg_on_ua leg_off_na cell_off_ua
.endc
