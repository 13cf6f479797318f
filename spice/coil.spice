* Centre-tapped tank coil
* Lumped model of the off-core spiral: 7.0 nH differential, Q of 8 at 850 MHz and 27 C.
.subckt coil a b ct
* halves
l1 a1 ct 2.19n
l2 ct b1 2.19n
k12 l1 l2 0.6
* series loss, TopMetal2 tempco
r1 a a1 2.34 tc1=3.8e-3
r2 b1 b 2.34 tc1=3.8e-3
* shunt to substrate
c1 a 0 0.1p
c2 b 0 0.1p
.ends coil
