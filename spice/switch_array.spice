* connection switch and its resistor
.subckt switch_connection branch path gate vss
* 56 um keeps ron near 43 ohm at ss_cold with the source at 0.3 V, drain strips on the bus
xm branch gate mid vss sg13_lv_nmos w=56u l=0.13u ng=10 ad=10.64p as=12.32p pd=59.8u ps=71.6u
* sets the conductance, 234 ohm for 250 ohm with the switch at typical
xr mid path vss rppd w=5u l=4.24u b=0 m=1
.ends switch_connection

* both zero slots of one path
* The two switches share one resistor pair, so the path's two zero slots see exactly the same
* resistance. Each switch is half a connection switch and each resistor is a connection resistor
* plus a 100 ohm branch output, so the total of 2 x (250 + 100) ohm tracks the connections over corners.
.subckt switch_zero_slot path_p path_n gate_a gate_b vss
xrp path_p mid_p vss rppd w=5u l=6.16u b=0 m=1
xma mid_p gate_a mid_n vss sg13_lv_nmos w=28u l=0.13u ng=5 ad=6.16p as=6.16p pd=35.8u ps=35.8u
xmb mid_p gate_b mid_n vss sg13_lv_nmos w=28u l=0.13u ng=5 ad=6.16p as=6.16p pd=35.8u ps=35.8u
xrn mid_n path_n vss rppd w=5u l=6.16u b=0 m=1
.ends switch_zero_slot

.subckt switch_array a_p a_n b_p b_n c_p c_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vss

* slot 0
xs0_1p b_n if_p1 ph0 vss switch_connection
xs0_1n b_p if_n1 ph0 vss switch_connection
xs0_2p c_n if_p2 ph0 vss switch_connection
xs0_2n c_p if_n2 ph0 vss switch_connection
xs0_3p a_p if_p3 ph0 vss switch_connection
xs0_3n a_n if_n3 ph0 vss switch_connection
xs0_4p b_p if_p4 ph0 vss switch_connection
xs0_4n b_n if_n4 ph0 vss switch_connection

* slot 1
xs1_0p a_p if_p0 ph1 vss switch_connection
xs1_0n a_n if_n0 ph1 vss switch_connection
xs1_1p c_n if_p1 ph1 vss switch_connection
xs1_1n c_p if_n1 ph1 vss switch_connection
xs1_2p b_n if_p2 ph1 vss switch_connection
xs1_2n b_p if_n2 ph1 vss switch_connection
xs1_4p b_p if_p4 ph1 vss switch_connection
xs1_4n b_n if_n4 ph1 vss switch_connection

* slot 2
xs2_0p b_p if_p0 ph2 vss switch_connection
xs2_0n b_n if_n0 ph2 vss switch_connection
xs2_2p b_n if_p2 ph2 vss switch_connection
xs2_2n b_p if_n2 ph2 vss switch_connection
xs2_3p c_n if_p3 ph2 vss switch_connection
xs2_3n c_p if_n3 ph2 vss switch_connection
xs2_4p a_p if_p4 ph2 vss switch_connection
xs2_4n a_n if_n4 ph2 vss switch_connection

* slot 3
xs3_0p b_p if_p0 ph3 vss switch_connection
xs3_0n b_n if_n0 ph3 vss switch_connection
xs3_1p a_p if_p1 ph3 vss switch_connection
xs3_1n a_n if_n1 ph3 vss switch_connection
xs3_2p c_n if_p2 ph3 vss switch_connection
xs3_2n c_p if_n2 ph3 vss switch_connection
xs3_3p b_n if_p3 ph3 vss switch_connection
xs3_3n b_p if_n3 ph3 vss switch_connection

* slot 4
xs4_0p a_p if_p0 ph4 vss switch_connection
xs4_0n a_n if_n0 ph4 vss switch_connection
xs4_1p b_p if_p1 ph4 vss switch_connection
xs4_1n b_n if_n1 ph4 vss switch_connection
xs4_3p b_n if_p3 ph4 vss switch_connection
xs4_3n b_p if_n3 ph4 vss switch_connection
xs4_4p c_n if_p4 ph4 vss switch_connection
xs4_4n c_p if_n4 ph4 vss switch_connection

* slot 5
xs5_1p b_p if_p1 ph5 vss switch_connection
xs5_1n b_n if_n1 ph5 vss switch_connection
xs5_2p a_p if_p2 ph5 vss switch_connection
xs5_2n a_n if_n2 ph5 vss switch_connection
xs5_3p c_n if_p3 ph5 vss switch_connection
xs5_3n c_p if_n3 ph5 vss switch_connection
xs5_4p b_n if_p4 ph5 vss switch_connection
xs5_4n b_p if_n4 ph5 vss switch_connection

* slot 6
xs6_0p c_n if_p0 ph6 vss switch_connection
xs6_0n c_p if_n0 ph6 vss switch_connection
xs6_1p a_p if_p1 ph6 vss switch_connection
xs6_1n a_n if_n1 ph6 vss switch_connection
xs6_2p b_p if_p2 ph6 vss switch_connection
xs6_2n b_n if_n2 ph6 vss switch_connection
xs6_4p b_n if_p4 ph6 vss switch_connection
xs6_4n b_p if_n4 ph6 vss switch_connection

* slot 7
xs7_0p b_n if_p0 ph7 vss switch_connection
xs7_0n b_p if_n0 ph7 vss switch_connection
xs7_2p b_p if_p2 ph7 vss switch_connection
xs7_2n b_n if_n2 ph7 vss switch_connection
xs7_3p a_p if_p3 ph7 vss switch_connection
xs7_3n a_n if_n3 ph7 vss switch_connection
xs7_4p c_n if_p4 ph7 vss switch_connection
xs7_4n c_p if_n4 ph7 vss switch_connection

* slot 8
xs8_0p b_n if_p0 ph8 vss switch_connection
xs8_0n b_p if_n0 ph8 vss switch_connection
xs8_1p c_n if_p1 ph8 vss switch_connection
xs8_1n c_p if_n1 ph8 vss switch_connection
xs8_2p a_p if_p2 ph8 vss switch_connection
xs8_2n a_n if_n2 ph8 vss switch_connection
xs8_3p b_p if_p3 ph8 vss switch_connection
xs8_3n b_n if_n3 ph8 vss switch_connection

* slot 9
xs9_0p c_n if_p0 ph9 vss switch_connection
xs9_0n c_p if_n0 ph9 vss switch_connection
xs9_1p b_n if_p1 ph9 vss switch_connection
xs9_1n b_p if_n1 ph9 vss switch_connection
xs9_3p b_p if_p3 ph9 vss switch_connection
xs9_3n b_n if_n3 ph9 vss switch_connection
xs9_4p a_p if_p4 ph9 vss switch_connection
xs9_4n a_n if_n4 ph9 vss switch_connection

* zero slots
xz0 if_p0 if_n0 ph0 ph5 vss switch_zero_slot
xz1 if_p1 if_n1 ph2 ph7 vss switch_zero_slot
xz2 if_p2 if_n2 ph4 ph9 vss switch_zero_slot
xz3 if_p3 if_n3 ph6 ph1 vss switch_zero_slot
xz4 if_p4 if_n4 ph8 ph3 vss switch_zero_slot

* path capacitors
* two 58 um squares make 10.1 pF, for an if pole near 40 MHz behind 350 ohm
xcp0a if_p0 vss cap_cmim w=58u l=58u
xcp0b if_p0 vss cap_cmim w=58u l=58u
xcn0a if_n0 vss cap_cmim w=58u l=58u
xcn0b if_n0 vss cap_cmim w=58u l=58u
xcp1a if_p1 vss cap_cmim w=58u l=58u
xcp1b if_p1 vss cap_cmim w=58u l=58u
xcn1a if_n1 vss cap_cmim w=58u l=58u
xcn1b if_n1 vss cap_cmim w=58u l=58u
xcp2a if_p2 vss cap_cmim w=58u l=58u
xcp2b if_p2 vss cap_cmim w=58u l=58u
xcn2a if_n2 vss cap_cmim w=58u l=58u
xcn2b if_n2 vss cap_cmim w=58u l=58u
xcp3a if_p3 vss cap_cmim w=58u l=58u
xcp3b if_p3 vss cap_cmim w=58u l=58u
xcn3a if_n3 vss cap_cmim w=58u l=58u
xcn3b if_n3 vss cap_cmim w=58u l=58u
xcp4a if_p4 vss cap_cmim w=58u l=58u
xcp4b if_p4 vss cap_cmim w=58u l=58u
xcn4a if_n4 vss cap_cmim w=58u l=58u
xcn4b if_n4 vss cap_cmim w=58u l=58u
.ends switch_array
