* receiver test circuit, included by the decks that benches/receiver.py writes
* it expects .params vdd, fclk, tone, rf_emf, gr_code and cs_code, and a .nodeset of the if pins

.param flo={fclk/5} fif=10meg tedge=50p
.param ftone={tone*flo + fif}
* second tone, silent unless a deck sets rf_emf2 and ftone2 on a .param line after this file
.param rf_emf2=0 ftone2={ftone}

* supply
vsup vdd 0 {vdd}

* rf source: two tones in series, 50 ohm and the board's dc block
vrf rf_src rf_second dc 0 sin(0 {rf_emf} {ftone})
vrf2 rf_second 0 dc 0 sin(0 {rf_emf2} {ftone2})
rrf rf_src rf_board 50
cboard rf_board rf_in 1n

* clock at 5 f_lo through 50 ohm, 50 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
rclk clk_src clk 50

* reset released after the operating point
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rst_n 50

* power-down held low
vpd pd 0 0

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

xdut rf_in clk rst_n pd gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vdd 0 isehr10

* if loads: 1 pf a pin, 10 kohm a pair
cl_p0 if_p0 0 1p
cl_n0 if_n0 0 1p
rl0 if_p0 if_n0 10k
cl_p1 if_p1 0 1p
cl_n1 if_n1 0 1p
rl1 if_p1 if_n1 10k
cl_p2 if_p2 0 1p
cl_n2 if_n2 0 1p
rl2 if_p2 if_n2 10k
cl_p3 if_p3 0 1p
cl_n3 if_n3 0 1p
rl3 if_p3 if_n3 10k
cl_p4 if_p4 0 1p
cl_n4 if_n4 0 1p
rl4 if_p4 if_n4 10k
