JULEQ bench fixture

* codes and stimulus, overridden by each bench
.param fcode=26 qcode=21
.param signal_ac=1 tone1=0 freq1=850e6 tone2=0 freq2=950e6
.param kick=0 kick_at=5n supply_ac=0 ramp=0
.param cal_level=0 cal_at=5n pd_level=0

* code bits, LSB first
.func bit(code, n) {floor(code / 2^n) - 2 * floor(code / 2^(n + 1))}
.func level(code, n) {vdd * bit(code, n)}

* A ramp of 0 holds every source at its final level, so the same lines serve a plain run.
.func start(final) {ramp > 0 ? 0 : final}
.param rise={max(ramp, 1p)}

* supply and reference
vdd vdd 0 dc {vdd} ac {supply_ac} pwl(0 {start(vdd)} {rise} {vdd})
vss vss 0 0
iref vdd ibias dc 100u

* source, 100 ohm differential, AC-coupled
vsig sp sx1 dc 0 ac {signal_ac} sin(0 {tone1} {freq1})
vsig1 sx1 sx2 dc 0 sin(0 {tone2} {freq2})
vkick sx2 sn dc 0 pulse(0 {kick} {kick_at} 50p 50p 1n 1)
rsig sn 0 1g
rsp sp ap 50
rsn sn an 50
csp ap in_p 10p
csn an in_n 10p

* code drivers from vdd through 1 kOhm
vfcode0 dfcode0 0 dc {level(fcode, 0)} pwl(0 {start(level(fcode, 0))} {rise} {level(fcode, 0)})
vfcode1 dfcode1 0 dc {level(fcode, 1)} pwl(0 {start(level(fcode, 1))} {rise} {level(fcode, 1)})
vfcode2 dfcode2 0 dc {level(fcode, 2)} pwl(0 {start(level(fcode, 2))} {rise} {level(fcode, 2)})
vfcode3 dfcode3 0 dc {level(fcode, 3)} pwl(0 {start(level(fcode, 3))} {rise} {level(fcode, 3)})
vfcode4 dfcode4 0 dc {level(fcode, 4)} pwl(0 {start(level(fcode, 4))} {rise} {level(fcode, 4)})
vfcode5 dfcode5 0 dc {level(fcode, 5)} pwl(0 {start(level(fcode, 5))} {rise} {level(fcode, 5)})
vqcode0 dqcode0 0 dc {level(qcode, 0)} pwl(0 {start(level(qcode, 0))} {rise} {level(qcode, 0)})
vqcode1 dqcode1 0 dc {level(qcode, 1)} pwl(0 {start(level(qcode, 1))} {rise} {level(qcode, 1)})
vqcode2 dqcode2 0 dc {level(qcode, 2)} pwl(0 {start(level(qcode, 2))} {rise} {level(qcode, 2)})
vqcode3 dqcode3 0 dc {level(qcode, 3)} pwl(0 {start(level(qcode, 3))} {rise} {level(qcode, 3)})
vqcode4 dqcode4 0 dc {level(qcode, 4)} pwl(0 {start(level(qcode, 4))} {rise} {level(qcode, 4)})
vqcode5 dqcode5 0 dc {level(qcode, 5)} pwl(0 {start(level(qcode, 5))} {rise} {level(qcode, 5)})
rfcode0 dfcode0 fcode0 1k
rfcode1 dfcode1 fcode1 1k
rfcode2 dfcode2 fcode2 1k
rfcode3 dfcode3 fcode3 1k
rfcode4 dfcode4 fcode4 1k
rfcode5 dfcode5 fcode5 1k
rqcode0 dqcode0 qcode0 1k
rqcode1 dqcode1 qcode1 1k
rqcode2 dqcode2 qcode2 1k
rqcode3 dqcode3 qcode3 1k
rqcode4 dqcode4 qcode4 1k
rqcode5 dqcode5 qcode5 1k

* calibration enable as the tuner drives it, low unless a bench sets its level
vcal dcal 0 dc 0 pwl(0 0 {cal_at} 0 {cal_at + 100p} {cal_level})
rcal dcal cal_en 1k

* power-down as the tuner's busy drives it, low unless a bench holds it high
vpd dpd 0 dc {pd_level}
rpd dpd pd 1k

* filter and mixer input; the master's bias pins are left to a bench that places the master beside the filter
xdut in_p in_n out_p out_n ibias fcode0 fcode1 fcode2 fcode3 fcode4 fcode5
+ qcode0 qcode1 qcode2 qcode3 qcode4 qcode5 cal_en pd vtailm vbin vbout vdd vss juleq
xmix out_p out_n op on vdd vss vdd vss mixer_load

.end
