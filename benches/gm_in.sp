JULEQ input transconductor into tank 1

* tank levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss vss vtailm bias

* source, 100 ohm differential, DC-coupled for the transfer sweep
vin sp sn dc 0 ac 1
rsig sn 0 1g
rsp sp inp 50
rsn sn inn 50

* transconductor, with ammeters into its drains
xgm inp inn dp dn vbin vtail vss gm_in
vmp tp dp 0
vmn tn dn 0

* tank 1 at the typical trimmed codes (fcode 27, Q code 29)
xt tp tn vtail vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd vss tank
iout tn tp dc 0 ac 0

.control
let omega = 2 * pi * 850e6

* output admittance with the source at rest
alter @vin[acmag] = 0
alter @iout[acmag] = 1
op
ac lin 1 850e6 850e6
let yout = (i(vmp) - i(vmn)) / 2 / (v(dp) - v(dn))
let cout = 1e15 * imag(yout) / omega
let gout = 1e6 * real(yout)
echo c_out_ff = $&cout
echo g_out_us = $&gout

* keep the drains, the gates and their currents of the output drive
let vd_re = real(v(dp) - v(dn))
let vd_im = imag(v(dp) - v(dn))
let vg_re = real(v(inp) - v(inn))
let vg_im = imag(v(inp) - v(inn))
let id_re = real((i(vmp) - i(vmn)) / 2)
let id_im = imag((i(vmp) - i(vmn)) / 2)
let ig_re = real(-i(vin))
let ig_im = imag(-i(vin))
set vd_re = "$&vd_re"
set vd_im = "$&vd_im"
set vg_re = "$&vg_re"
set vg_im = "$&vg_im"
set id_re = "$&id_re"
set id_im = "$&id_im"
set ig_re = "$&ig_re"
set ig_im = "$&ig_im"

* Take the transconductance and the input admittance from the two drives together, because the tank swings
* the drains, and the drains feed back to the gates through the source. The output admittance above, with
* the source at rest, already holds that feedback.
alter @vin[acmag] = 1
alter @iout[acmag] = 0
op
ac lin 1 850e6 850e6
let vd = $vd_re + j($vd_im)
let vg = $vg_re + j($vg_im)
let id = $id_re + j($id_im)
let ig = $ig_re + j($ig_im)
let det = (v(inp) - v(inn)) * vd - vg * (v(dp) - v(dn))
let forward = ((i(vmp) - i(vmn)) / 2 * vd - id * (v(dp) - v(dn))) / det
let yin = (-i(vin) * vd - ig * (v(dp) - v(dn))) / det
let gm = 1e3 * abs(forward)
let loaded = 1e3 * abs((i(vmn) - i(vmp)) / 2 / (v(inp) - v(inn)))
let cin = 1e15 * imag(yin) / omega
let gin = 1e6 * real(yin)
echo gm_ms = $&gm
echo gm_loaded_ms = $&loaded
echo c_in_ff = $&cin
echo g_in_us = $&gin
destroy all

* Take the 1 dB point from a DC transfer, which is shorter than a transient. It is the static point, where the
* output current falls 1 dB under the small-signal line.
dc vin 0.005 1.6 0.005
let vd = v(inp) - v(inn)
let id = (i(vmn) - i(vmp)) / 2
let ratio = id / vd / (id[0] / vd[0])
meas dc in_1db_v find vd when ratio = 0.891251 fall = 1
let limit = 1e3 * maximum(id)
let static = 1e3 * id[0] / vd[0]
echo i_limit_ma = $&limit
echo gm_dc_ms = $&static
.endc
