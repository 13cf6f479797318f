JULEQ input transconductor into tank 1

* tank levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss bias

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
let yout_re = real(yout)
let yout_im = imag(yout)
set yout_re = "$&yout_re"
set yout_im = "$&yout_im"

* Take the transconductance as the short-circuit transfer, because the tank swings the drains, and its
* current through the output admittance is counted once already in that admittance.
alter @vin[acmag] = 1
alter @iout[acmag] = 0
op
ac lin 1 850e6 850e6
let yout = $yout_re + j($yout_im)
let shorted = (i(vmp) - i(vmn)) / 2 - yout * (v(dp) - v(dn))
let gm = 1e3 * abs(shorted / (v(inp) - v(inn)))
let loaded = 1e3 * abs((i(vmn) - i(vmp)) / 2 / (v(inp) - v(inn)))
echo gm_ms = $&gm
echo gm_loaded_ms = $&loaded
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
