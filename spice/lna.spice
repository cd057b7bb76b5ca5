.subckt lna rf_in out_p out_n cg_bias cs_bias fast vdd vss

* common gate
* 40 fingers of the bias replica's 6 um finger, 1.0 ma and 15.6 ms, which with the sink gives 50 ohm
xcg out_p cg_bias rf_in vss sg13_lv_nmos w=240u l=0.3u ng=40 ad=45.6p as=47.4p pd=255.2u ps=267.8u
* 270 ohm sink sets rf_in near 0.27 v and adds about 0.19 to the noise factor
xrsink rf_in vss vss rppd w=4u l=3.9u b=0 m=1
* 320 ohm, with the device's output resistance a gain of about 4 from rf_in
xrcg vdd out_p vss rppd w=4u l=4.65u b=0 m=1
* 7.5 pf holds the gate at ac ground against cgs and cgd
xdcg1 cg_bias vss cap_cmim w=50u l=50u
xdcg2 cg_bias vss cap_cmim w=50u l=50u

* common source
* 2.5 um fingers at 5.6 ua/um, near the cg at 4.2 ua/um, so the two gains drift together
xcs out_n cs_gate vss vss sg13_lv_nmos w=720u l=0.3u ng=288 ad=136.8p as=137.6p pd=829.4u ps=835u
* 108 ohm, balances out_p at cs_trim 8, which also cancels most of the cg noise
xrcs vdd out_n vss rppd w=8u l=3.06u b=0 m=1
* 15 pf against about 2.7 pf of gate and miller capacitance, 1.5 db of coupling loss
xcc1 rf_in cs_gate cap_cmim w=40u l=42u
xcc2 rf_in cs_gate cap_cmim w=40u l=42u
xcc3 rf_in cs_gate cap_cmim w=40u l=42u
xcc4 rf_in cs_gate cap_cmim w=40u l=42u
xcc5 rf_in cs_gate cap_cmim w=40u l=42u
xcc6 rf_in cs_gate cap_cmim w=40u l=42u
* 31 kohm, high-pass corner near 0.3 mhz
xrbcs cs_bias cs_gate vss rppd w=0.5u l=60u b=0 m=1
* wake-up fast charge
* Closed from the release of pd until rf_in has settled, about 2 kohm against the 31 kohm, so the
* gate follows cs_bias and not the step that rf_in puts on it through the coupling capacitors.
xfast cs_gate fast cs_bias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* The cg output sees 320 ohm and the cs output 108 ohm behind the same branch gates. This 1.0 pF
* matches the two output time constants with the drawn wiring (out_n 185 ff, out_p 82 ff), so the
* common mode at out_p and out_n has no quadrature part.
xbal out_n vss cap_cmim w=20u l=33.5u

.ends
