.subckt isehr10 rf_in clk rst_n pd gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vdd vss

* bias and trim
xbias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0
+ pd rf_in cg_bias cs_bias ac_bias b_bias fast vdd vss bias

* rf chain
xlna rf_in lna_p lna_n cg_bias cs_bias fast vdd vss lna
* b: 3.236 times a's pair and current, about half its load, for 1.618 times its open-circuit gain
* a and c: 17 lift fingers raise their outputs to b's level, b's one finger is the least the cell holds
xamp_a lna_p lna_n ac_bias a_p a_n vdd vss amp pair=1 load=1 lift=17
xamp_b lna_p lna_n b_bias b_p b_n vdd vss amp pair=3.236 load=1.95 lift=1
xamp_c lna_p lna_n ac_bias c_p c_n vdd vss amp pair=1 load=1 lift=17

* estimated wire loads, lna to the three branch inputs
cw_lna_p lna_p vss 40f
cw_lna_n lna_n vss 40f
* estimated wire load, rf_in to the wake-up detector in the bias block, about 50 um
cw_rf_sense rf_in vss 10f

* phases and switches
xphase clk rst_n pd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd vss phase_generator
xarray a_p a_n b_p b_n c_p c_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vss switch_array
xhold pd if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vss if_hold
.ends isehr10
