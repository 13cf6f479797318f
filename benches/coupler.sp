JULEQ coupler between two tanks

* tank levels
.include $ROOT/spice/coil.spice
.include $ROOT/spice/tank.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
xbias ibias vtail vbin vbout vdd vss vss vtailm bias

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
xca ca1p ca1n ca2p ca2n f3 f4 f5 vdd vss coupler
ia a1n a1p dc 0 ac 1

* coupled pair driven at tank 2
x1b b1p b1n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
x2b b2p b2n vtail 0 0 0 0 0 0 f0 f1 f2 f3 f4 f5 vdd vss tank
xcb cb1p cb1n cb2p cb2n f3 f4 f5 vdd vss coupler
ib b2n b2p dc 0 ac 1

* ammeters into each coupler's four terminals
vma1p a1p ca1p 0
vma1n a1n ca1n 0
vma2p a2p ca2p 0
vma2n a2n ca2n 0
vmb1p b1p cb1p 0
vmb1n b1n cb1n 0
vmb2p b2p cb2p 0
vmb2n b2n cb2n 0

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

  * one side's capacitance, and the cross conductance
  let couple = -2e15 * imag(y21) / omega
  echo c_couple_f{$code}_ff = $&couple
  let cross = 2e6 * real(y21)
  if $code = 0
    echo g_cross_us = $&cross
  else
    echo g_cross_f{$code}_us = $&cross
  end

  * The coupler's own admittance matrix, from its terminal currents under both drives, gives what each side
  * loads to ground beyond the transfer, mostly through the segments' long pull devices.
  let va1 = v(a1p) - v(a1n)
  let va2 = v(a2p) - v(a2n)
  let vb1 = v(b1p) - v(b1n)
  let vb2 = v(b2p) - v(b2n)
  let ia1 = (i(vma1p) - i(vma1n)) / 2
  let ia2 = (i(vma2p) - i(vma2n)) / 2
  let ib1 = (i(vmb1p) - i(vmb1n)) / 2
  let ib2 = (i(vmb2p) - i(vmb2n)) / 2
  let det = va1 * vb2 - vb1 * va2
  let c11 = (ia1 * vb2 - ib1 * va2) / det
  let c12 = (ib1 * va1 - ia1 * vb1) / det
  let c21 = (ia2 * vb2 - ib2 * va2) / det
  let c22 = (ib2 * va1 - ia2 * vb1) / det

  * each side's capacitance and conductance to ground, the mean of the two tanks' sides
  let shunt = (c11 + c21 + c22 + c12) / 2
  let ground = 2e15 * imag(shunt) / omega
  let leak = 2e6 * (real(shunt) - real(c21 + c12))
  echo c_ground_f{$code}_ff = $&ground
  echo g_ground_f{$code}_us = $&leak
  destroy all
end
.endc
