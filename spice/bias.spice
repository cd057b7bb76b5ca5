.subckt bias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0 cg_bias cs_bias ac_bias b_bias vdd vss

* beta multiplier
* 50 ua at typical with the gm of xm1 set by xrref, l = 1 um for less supply sensitivity
xm1 vbn vbn vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm2 vbp vbn ref vss sg13_lv_nmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xrref ref vss vss rppd w=1u l=7u b=0 m=1
* l = 2 um keeps the copies accurate over their different drain voltages
xm3 vbp vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xm4 vbn vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* start-up
* The multiplier also rests with no current. Then xsu1 pulls kick high and xsu3 draws vbp down until
* xm1 conducts, after which xsu2 holds kick near vss and xsu3 leaks under a nanoampere.
xsu1 kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu2 kick vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu3 vbp kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cg gate
* one cg finger at half the reference over 40 times its sink, so the lna's cg carries 40 times 25 ua
xpcg cg_bias vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xncg cg_bias cg_bias cg_sink vss sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xrcg cg_sink vss vss rppd w=1u l=41.6u b=0 m=1

* unit current
* 1/77 of the reference, 0.65 ua a finger. The long narrow fingers run in strong inversion, where
* the copies' drain voltage, which follows the supply, moves their current least.
xpu unit vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xnu unit unit vss vss sg13_lv_nmos w=38.5u l=8u ng=77 ad=7.39p as=7.39p pd=68.56u ps=68.56u

* branch a and c gate
* 96 units into one finger of the branch pair. Each side of a and c, 17 fingers at a higher
* source-drain voltage, carries about 20 times this current.
xnac ac_bias unit vss vss sg13_lv_nmos w=48u l=8u ng=96 ad=9.12p as=9.27p pd=84.48u ps=86.08u
xpac ac_bias ac_bias vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u

* branch b gate
* 81 fixed units plus gr_trim, 97 units at code 16. The one unit over a's 96 sets b/a to 1.617
* at code 16.
xnb0 b_bias unit vss vss sg13_lv_nmos w=40.5u l=8u ng=81 ad=7.77p as=7.77p pd=72.08u ps=72.08u
xng0 gr_cell0 unit vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xng1 gr_cell1 unit vss vss sg13_lv_nmos w=1u l=8u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xng2 gr_cell2 unit vss vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xng3 gr_cell3 unit vss vss sg13_lv_nmos w=4u l=8u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xng4 gr_cell4 unit vss vss sg13_lv_nmos w=8u l=8u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
xsg0 b_bias gr_trim0 gr_cell0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg1 b_bias gr_trim1 gr_cell1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg2 b_bias gr_trim2 gr_cell2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg3 b_bias gr_trim3 gr_cell3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg4 b_bias gr_trim4 gr_cell4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb b_bias b_bias vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u

* pmos unit
* 51 nmos units into 31 pmos fingers, 1.07 ua a finger
xnpu punit unit vss vss sg13_lv_nmos w=25.5u l=8u ng=51 ad=4.92p as=4.92p pd=45.68u ps=45.68u
xppu punit punit vdd vdd sg13_lv_pmos w=62u l=2u ng=31 ad=12.08p as=12.08p pd=76.08u ps=76.08u

* cs_trim inverters
xin0 cs_trim0_n cs_trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip0 cs_trim0_n cs_trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin1 cs_trim1_n cs_trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip1 cs_trim1_n cs_trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin2 cs_trim2_n cs_trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip2 cs_trim2_n cs_trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin3 cs_trim3_n cs_trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip3 cs_trim3_n cs_trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cs gate
* 21 fixed units plus cs_trim, 29 at code 8, into three fingers of the cs device (96 times fewer).
* The cs current then moves -20 % to +16 % over the word.
xpc0 cs_bias punit vdd vdd sg13_lv_pmos w=42u l=2u ng=21 ad=8.28p as=8.28p pd=52.28u ps=52.28u
xpt0 cs_cell0 punit vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpt1 cs_cell1 punit vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xpt2 cs_cell2 punit vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xpt3 cs_cell3 punit vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xps0 cs_bias cs_trim0_n cs_cell0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xps1 cs_bias cs_trim1_n cs_cell1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xps2 cs_bias cs_trim2_n cs_cell2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xps3 cs_bias cs_trim3_n cs_cell3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xncs cs_bias cs_bias vss vss sg13_lv_nmos w=7.5u l=0.3u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u

* estimated wire loads
cw_unit unit vss 20f
cw_punit punit vss 20f

.ends
