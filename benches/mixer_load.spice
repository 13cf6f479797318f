* Mixer input load
* The next stage's switching quad with its LO held, into kit resistors to vdd.
.subckt mixer_load ip in op on lop lon vdd vss
xq1 op lop ip vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xq2 on lon ip vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xq3 on lop in vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xq4 op lon in vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrp op vdd vss rppd w=2u l=3u b=0 m=1
xrn on vdd vss rppd w=2u l=3u b=0 m=1
.ends mixer_load
