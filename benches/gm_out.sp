JULEQ output transconductor into the mixer

* tank and mixer levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice
.include $ROOT/benches/mixer_load.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss vss vtailm bias

* source, 100 ohm differential, AC-coupled into tank 2
vin sp sn dc 0 ac 1 sin(0 0 850e6)
rsig sn 0 1g
rsp sp ap 50
rsn sn an 50
csp ap tp 10p
csn an tn 10p

* tank 2 at the typical trimmed codes (fcode 27, Q code 29)
xt tp tn vtail vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd vdd 0 vdd vss tank

* transconductor, with ammeters at its gates and drains
vgp tp gp 0
vgn tn gn 0
xgm gp gn dp dn vbout vtail vss gm_out
vmp mp dp 0
vmn mn dn 0

* mixer quad with its LO held
xmix mp mn op on vdd vss vdd vss mixer_load

.control
let omega = 2 * pi * 850e6

* transconductance and input admittance at 850 MHz
op
ac lin 1 850e6 850e6
let gm = 1e3 * abs((i(vmn) - i(vmp)) / 2 / (v(gp) - v(gn)))
let yin = (i(vgp) - i(vgn)) / 2 / (v(gp) - v(gn))
let cin = 1e15 * imag(yin) / omega
let gin = 1e6 * real(yin)
echo gm_ms = $&gm
echo c_in_ff = $&cin
echo g_in_us = $&gin
destroy all

* step the drive by 3 dB until the transconductance has fallen past 1 dB
set drive = 0.03
set count = 0
set found = 0
repeat 12

  * Reset before every transient, because ngspice otherwise starts the next one from a false
  * operating point of the coupled coil (tank nodes near 3.5 V).
  reset
  alter @vin[sin] = [ 0 $drive 850e6 ]
  tran 23.529412p 10n 0 23.529412p
  let vt = v(gp) - v(gn)
  let io = (i(vmn) - i(vmp)) / 2
  linearize vt io

  * fundamentals over the last five periods
  let window = time gt 4.1e-9
  let phase = 2 * pi * 850e6 * time
  let vs = mean(vt * sin(phase) * window)
  let vc = mean(vt * cos(phase) * window)
  let is = mean(io * sin(phase) * window)
  let ic = mean(io * cos(phase) * window)
  let amplitude = 2 * sqrt(vs^2 + vc^2) / mean(window)
  let drop = 20 * log10(sqrt(is^2 + ic^2) / sqrt(vs^2 + vc^2))
  if $count = 0
    set first = "$&drop"
  end
  let drop = $first - drop

  * interpolate against the square of the input, as for a cubic term
  if drop > 1
    let square = $previous^2 + (amplitude^2 - $previous^2) * (1 - $previous_drop) / (drop - $previous_drop)
    let point = 1e3 * sqrt(square)
    echo in_1db_mv = $&point
    set found = 1
    break
  end
  set previous_drop = "$&drop"
  set previous = "$&amplitude"
  let next = $drive * 1.412538
  set drive = "$&next"
  let next = $count + 1
  set count = "$&next"
  destroy all
end
if $found = 0
  echo Error: no 1 dB point below a drive of $drive V
end
.endc
