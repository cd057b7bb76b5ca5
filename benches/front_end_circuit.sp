* front-end test circuit, included by the lna, noise and branches decks
* it expects .params vdd, gr_code and cs_code

* supply
vsup vdd 0 {vdd}

* trim words, one source a bit
vgr4 gr_trim4 0 {vdd*floor(gr_code/16)}
vgr3 gr_trim3 0 {vdd*(floor(gr_code/8) - 2*floor(gr_code/16))}
vgr2 gr_trim2 0 {vdd*(floor(gr_code/4) - 2*floor(gr_code/8))}
vgr1 gr_trim1 0 {vdd*(floor(gr_code/2) - 2*floor(gr_code/4))}
vgr0 gr_trim0 0 {vdd*(gr_code - 2*floor(gr_code/2))}
vcs3 cs_trim3 0 {vdd*floor(cs_code/8)}
vcs2 cs_trim2 0 {vdd*(floor(cs_code/4) - 2*floor(cs_code/8))}
vcs1 cs_trim1 0 {vdd*(floor(cs_code/2) - 2*floor(cs_code/4))}
vcs0 cs_trim0 0 {vdd*(cs_code - 2*floor(cs_code/2))}

* rf port: 50 ohm and the board's dc block
* The source resistor is noiseless, so the noise deck can refer the source noise to 290 K itself.
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_board 50 noisy=0
cboard rf_board rf_in 1n

* power-down pin low
vpd pd 0 0

* front end
xbias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0 pd rf_in
+ cg_bias cs_bias ac_bias b_bias fast vdd 0 bias
xlna rf_in lna_p lna_n cg_bias cs_bias fast vdd 0 lna
xa lna_p lna_n ac_bias a_p a_n vdd 0 amp pair=1 load=1 lift=17
xb lna_p lna_n b_bias b_p b_n vdd 0 amp pair=3.236 load=1.95 lift=1
xc lna_p lna_n ac_bias c_p c_n vdd 0 amp pair=1 load=1 lift=17

* estimated wire loads between the blocks
cw_lna_p lna_p 0 40f
cw_lna_n lna_n 0 40f

* switch array at rf
* Each connection copies the array's 56 um switch and 234 ohm resistor. The path capacitor holds
* only if, so at rf it is an ac ground, here 1 nF. A branch output carries one closed and nine
* open connections, b_p and b_n two and eighteen.
.subckt rf_connection_on branch vdd vss
xm branch vdd mid vss sg13_lv_nmos w=56u l=0.13u ng=10 ad=10.64p as=12.32p pd=59.8u ps=71.6u
xr mid path vss rppd w=5u l=4.24u b=0 m=1
cpath path vss 1n
.ends rf_connection_on

.subckt rf_connection_off branch vdd vss
xm branch vss mid vss sg13_lv_nmos w=56u l=0.13u ng=10 ad=10.64p as=12.32p pd=59.8u ps=71.6u
xr mid path vss rppd w=5u l=4.24u b=0 m=1
cpath path vss 1n
.ends rf_connection_off

.subckt rf_load_single branch vdd vss
xon branch vdd vss rf_connection_on
xoff1 branch vdd vss rf_connection_off
xoff2 branch vdd vss rf_connection_off
xoff3 branch vdd vss rf_connection_off
xoff4 branch vdd vss rf_connection_off
xoff5 branch vdd vss rf_connection_off
xoff6 branch vdd vss rf_connection_off
xoff7 branch vdd vss rf_connection_off
xoff8 branch vdd vss rf_connection_off
xoff9 branch vdd vss rf_connection_off
.ends rf_load_single

.subckt rf_load_double branch vdd vss
xfirst branch vdd vss rf_load_single
xsecond branch vdd vss rf_load_single
.ends rf_load_double

xload_a_p a_p vdd 0 rf_load_single
xload_a_n a_n vdd 0 rf_load_single
xload_b_p b_p vdd 0 rf_load_double
xload_b_n b_n vdd 0 rf_load_double
xload_c_p c_p vdd 0 rf_load_single
xload_c_n c_n vdd 0 rf_load_single
