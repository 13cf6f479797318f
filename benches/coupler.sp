JULEQ coupler between two tanks

* tank levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss bias

* code pins at Q code 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* coupled pair driven at tank 1
x1a a1p a1n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
x2a a2p a2n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
xca a1p a1n a2p a2n f3 f4 f5 vdd vss coupler
ia a1n a1p dc 0 ac 1

* coupled pair driven at tank 2
x1b b1p b1n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
x2b b2p b2n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
xcb b1p b1n b2p b2n f3 f4 f5 vdd vss coupler
ib b2n b2p dc 0 ac 1

.csparam supply={vdd}

.control
let omega = 2 * pi * 850e6

* step the coupler's own bits
foreach code 0 8 16 32
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vf{$bit} dc = level
  end
  op
  ac lin 1 850e6 850e6

  * transfer admittance from the impedance matrix of the pair
  let z11 = v(a1p) - v(a1n)
  let z21 = v(a2p) - v(a2n)
  let z12 = v(b1p) - v(b1n)
  let z22 = v(b2p) - v(b2n)
  let y21 = -z21 / (z11 * z22 - z12 * z21)

  * one side's capacitance, and one rppd's conductance
  let couple = -2e15 * imag(y21) / omega
  echo c_couple_f{$code}_ff = $&couple
  if $code = 0
    let cross = 2e6 * real(y21)
    echo g_cross_us = $&cross
  end
  destroy all
end
.endc
