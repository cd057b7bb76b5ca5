.subckt if_hold pd if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vss

* if pins to vss in power-down
* Minimum size: 2.5 to 5.2 kohm on, about as the 1 x 1 um devices before them (2.1 to 5.1 kohm), and
* 0.24 nA of leakage into a pin off at ff and 85 C against their 5.8 nA. The 1 x 1 um devices moved the
* transistors' cs_trim null at tt from code 8 to past 9 while the model stayed at 8 (design notes, IF
* hold devices and the cs_trim check).
xp0 if_p0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn0 if_n0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp1 if_p1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn1 if_n1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp2 if_p2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn2 if_n2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp3 if_p3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn3 if_n3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp4 if_p4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xn4 if_n4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends
