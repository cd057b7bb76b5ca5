isehr10 front end, wake-up from power-down
.param gr_code=16 cs_code=8 cboard=1n
.param tail={max(10u, 4e3*cboard)}

* supply and trim words
vsup vdd 0 {vdd}
vgr4 gr_trim4 0 {vdd*floor(gr_code/16)}
vgr3 gr_trim3 0 {vdd*(floor(gr_code/8) - 2*floor(gr_code/16))}
vgr2 gr_trim2 0 {vdd*(floor(gr_code/4) - 2*floor(gr_code/8))}
vgr1 gr_trim1 0 {vdd*(floor(gr_code/2) - 2*floor(gr_code/4))}
vgr0 gr_trim0 0 {vdd*(gr_code - 2*floor(gr_code/2))}
vcs3 cs_trim3 0 {vdd*floor(cs_code/8)}
vcs2 cs_trim2 0 {vdd*(floor(cs_code/4) - 2*floor(cs_code/8))}
vcs1 cs_trim1 0 {vdd*(floor(cs_code/2) - 2*floor(cs_code/4))}
vcs0 cs_trim0 0 {vdd*(cs_code - 2*floor(cs_code/2))}

* pd high from the start, released at 3 us
vpd pd_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rpd pd_src pd 50

* rf port: 50 ohm and the board's dc block
vrf rf_src 0 0
rrf rf_src rf_board 50
cboard rf_board rf_in {cboard}

* front end
xbias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0 pd rf_in
+ cg_bias cs_bias ac_bias b_bias fast vdd 0 bias
xlna rf_in lna_p lna_n cg_bias cs_bias fast vdd 0 lna
xa lna_p lna_n ac_bias a_p a_n vdd 0 amp pair=1 load=1 lift=17
xb lna_p lna_n b_bias b_p b_n vdd 0 amp pair=3.236 load=1.95 lift=1
xc lna_p lna_n ac_bias c_p c_n vdd 0 amp pair=1 load=1 lift=17
cw_lna_p lna_p 0 40f
cw_lna_n lna_n 0 40f

* switch array with every phase low
* The rings stay in reset for some cycles after pd falls, so each branch output sees the array's open
* connections, ten on a and c and twenty on b.
.subckt open_connection branch vss
xm branch vss mid vss sg13_lv_nmos w=56u l=0.13u ng=10 ad=10.64p as=12.32p pd=59.8u ps=71.6u
xr mid path vss rppd w=5u l=4.24u b=0 m=1
cpath path vss 10p
.ends open_connection
.subckt open_bus branch vss
x0 branch vss open_connection
x1 branch vss open_connection
x2 branch vss open_connection
x3 branch vss open_connection
x4 branch vss open_connection
x5 branch vss open_connection
x6 branch vss open_connection
x7 branch vss open_connection
x8 branch vss open_connection
x9 branch vss open_connection
.ends open_bus
xload_a_p a_p 0 open_bus
xload_a_n a_n 0 open_bus
xload_b_p1 b_p 0 open_bus
xload_b_p2 b_p 0 open_bus
xload_b_n1 b_n 0 open_bus
xload_b_n2 b_n 0 open_bus
xload_c_p c_p 0 open_bus
xload_c_n c_n 0 open_bus

.options method=gear reltol=1e-4
.save v(vdd) v(pd) v(fast) v(rf_in) v(lna_p) v(lna_n) v(a_p) v(a_n) v(b_p) v(b_n) v(c_p) v(c_n)
+ v(xbias.ref) v(xbias.ref_foot) i(vsup)
.tran 2n {3u + tail} 0 5n

* benches/wakeup_post.py reads the currents from these nodes, which keep their names in the lna's
* extraction: the CG and CS currents as their load drops, the branch currents as the branch output
* levels, and the reference as the drop across its resistor.
.control
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(vdd) v(pd) v(fast) v(rf_in) v(lna_p) v(lna_n) v(a_p) v(a_n) v(b_p) v(b_n) v(c_p) v(c_n)
+ v(xbias.ref) v(xbias.ref_foot) i(vsup)
.endc
.end
