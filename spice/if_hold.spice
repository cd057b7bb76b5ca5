.subckt if_hold pd if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vss

* if pins to vss in power-down
* 1 um long, so their leakage into the pins stays at tens of nanoamperes fast and hot and their
* junctions add about 1 fF to the 10 pF path capacitors. 2.7 to 4.8 kohm empty a path within 0.3 us.
xp0 if_p0 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn0 if_n0 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 if_p1 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn1 if_n1 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 if_p2 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 if_n2 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp3 if_p3 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn3 if_n3 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp4 if_p4 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn4 if_n4 pd vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
