.subckt bias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0 pd rf_in cg_bias cs_bias ac_bias
+ b_bias fast vdd vss

* beta multiplier
* 50 ua at typical with the gm of xm1 set by xrref, l = 1 um for less supply sensitivity
xm1 vbn vbn ref_foot vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm2 vbp vbn ref vss sg13_lv_nmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xrref ref ref_foot vss rppd w=1u l=7u b=0 m=1
* l = 2 um keeps the copies accurate over their different drain voltages
xm3 vbp vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xm4 vbn vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* start-up
* The multiplier also rests with no current. Then xsu1 pulls kick high and xsu3 draws vbp down until
* xm1 conducts, after which xsu2 holds kick near vss and xsu3 leaks under a nanoampere.
xsu1 kick pd vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu2 kick vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu3 vbp kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cg gate
* one cg finger at half the reference over 40 times its sink, so the lna's cg carries 40 times 25 ua
xpcg cg_bias vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xncg cg_bias cg_bias cg_sink vss sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* split at 0.6 of the sink for the wake-up detector, 0.27 um shorter in all to make up for the
* second pair of contacts
xrcg1 cg_sink cg_tap vss rppd w=1u l=16.48u b=0 m=1
xrcg2 cg_tap vss vss rppd w=1u l=24.85u b=0 m=1

* unit current
* 1/77 of the reference, 0.65 ua a finger. The long narrow fingers run in strong inversion, where
* the copies' drain voltage, which follows the supply, moves their current least.
xpu unit vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xnu unit unit foot vss sg13_lv_nmos w=38.5u l=8u ng=77 ad=7.39p as=7.39p pd=68.56u ps=68.56u

* branch a and c gate
* 288 units into three fingers of the branch pair. A single gate finger set most of b/a's mismatch,
* which moves both sides alike and which the gr_trim word must hold, so the gate devices of a and b
* have three. Each side of a and c, 17 fingers at a higher source-drain voltage, carries about 7 times
* this current.
xnac ac_bias unit foot vss sg13_lv_nmos w=144u l=8u ng=288 ad=27.36p as=27.51p pd=253.44u ps=255.04u
xpac ac_bias ac_bias vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 ad=2.376p as=2.376p pd=14.64u ps=14.64u

* branch b gate
* Three times a's units, 211 fixed plus five a code, 291 at code 16, into three fingers of b's
* gate device, so b/a is 1.617 at code 16 as before. Five units a code (1.7 % of the current) move
* b/a about 0.7 %, and the word spans about 10.5 % either side, 3.5 sigma of b/a's mismatch.
xnb0 b_bias unit foot vss sg13_lv_nmos w=105.5u l=8u ng=211 ad=20.12p as=20.12p pd=186.48u ps=186.48u
xng0 gr_cell0 unit foot vss sg13_lv_nmos w=2.5u l=8u ng=5 ad=0.55p as=0.55p pd=5.2u ps=5.2u
xng1 gr_cell1 unit foot vss sg13_lv_nmos w=5u l=8u ng=10 ad=0.95p as=1.1p pd=8.8u ps=10.4u
xng2 gr_cell2 unit foot vss sg13_lv_nmos w=10u l=8u ng=20 ad=1.9p as=2.05p pd=17.6u ps=19.2u
xng3 gr_cell3 unit foot vss sg13_lv_nmos w=20u l=8u ng=40 ad=3.8p as=3.95p pd=35.2u ps=36.8u
xng4 gr_cell4 unit foot vss sg13_lv_nmos w=40u l=8u ng=80 ad=7.6p as=7.75p pd=70.4u ps=72u
* switches at most 10 units a micron of width, so each keeps well out of the cell's headroom
xsg0 b_bias gr_trim0 gr_cell0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg1 b_bias gr_trim1 gr_cell1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg2 b_bias gr_trim2 gr_cell2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsg3 b_bias gr_trim3 gr_cell3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsg4 b_bias gr_trim4 gr_cell4 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpb b_bias b_bias vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 ad=2.376p as=2.376p pd=14.64u ps=14.64u

* pmos unit
* 51 nmos units into 31 pmos fingers, 1.07 ua a finger
xnpu punit unit foot vss sg13_lv_nmos w=25.5u l=8u ng=51 ad=4.92p as=4.92p pd=45.68u ps=45.68u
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
* 32 fixed units plus three a code, 56 at code 8, into six fingers of the cs device (48 times
* fewer). A code moves the diode's current 5.4 % (-43 % to +38 %) and the cs device's by less, as
* its drain sits at another voltage. Each corner's and crossing's optimum stays 3 codes from the ends.
xpc0 cs_bias punit vdd vdd sg13_lv_pmos w=64u l=2u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u
xpt0 cs_cell0 punit vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xpt1 cs_cell1 punit vdd vdd sg13_lv_pmos w=12u l=2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xpt2 cs_cell2 punit vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xpt3 cs_cell3 punit vdd vdd sg13_lv_pmos w=48u l=2u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u
xps0 cs_bias cs_trim0_n cs_cell0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xps1 cs_bias cs_trim1_n cs_cell1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xps2 cs_bias cs_trim2_n cs_cell2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xps3 cs_bias cs_trim3_n cs_cell3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xncs cs_bias cs_bias vss vss sg13_lv_nmos w=15u l=0.3u ng=6 ad=2.85p as=3.6p pd=17.28u ps=22.88u

* power-down
xpdn pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gated feet
* Off at ff and 85 c, the nmos at l = 0.13 um leaks 3.7 na a micron, the copies at l = 1 to 8 um 6 to
* 23 na. Each foot carries a whole mirror or the multiplier, so its drop leaves their ratios alone,
* and in power-down the feet float up and put the copies' gates below their sources.
xfootr ref_foot pd_n vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xfoot foot pd_n vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u

* reference held off
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffp vbp pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* start-up held off
* pd also cuts xsu1, so kick stays low and xsu3 draws nothing against xoffp
xoffk kick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias gates at their off rails
xoffcg cg_bias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffcs cs_bias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffu unit pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffpu punit pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffac ac_bias pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffb b_bias pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wake-up detector
* fast rises with pd and falls once rf_in has risen well past cg_tap and lag has caught up with it.
* Both decisions hold a margin of several sigma of mismatch at dc with pd low, so every operating
* point has fast low. The detector runs from the reference and draws nothing in power-down.

* lag follows rf_in with about 0.6 ua into 3.2 pf
* The gates on rf_in are 1 x 0.5 um, a few ff in all.
xtri tr_tail vbp vdd vdd sg13_lv_pmos w=1.5u l=6u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u
xtra tr_mirror rf_in tr_tail tr_tail sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrb lag lag tr_tail tr_tail sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrm tr_mirror tr_mirror vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xtro lag tr_mirror vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xclag lag vss cap_cmim w=46u l=46u
xofflag lag pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* moving: high while the rf_in side carries under a third of the tail
* At rest each side carries half, whatever the pair's offset, so only the mirrors' mismatch, a few
* percent, stands against the margin of a half to a third. A third is reached about 25 mv ahead.
xmvi moving vbp vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmvn moving tr_mirror vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xoffmv moving pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* above: high once rf_in is about 40 mv over cg_tap
* The copy of rf_in's side is four times its diode. The mirror is kept short and above carries about
* 60 ff, so at the release the mirror conducts before xabb can lift above to the second stage's
* threshold.
xabi ab_tail vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xaba ab_mirror rf_in ab_tail ab_tail sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xabb above cg_tap ab_tail ab_tail sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xabm ab_mirror ab_mirror vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xabo above ab_mirror vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
xcab above vss cap_cmim w=6u l=6u
xoffab above pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* full swing for above
* above reaches only its tail's level, about 0.45 v under the supply, so it drives a
* common-source stage, whose output is held high in power-down like moving.
xeai early vbp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xean early above vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoffea early pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* settled = not moving and not early and not pd
xsen1 settled moving vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsen2 settled early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsen3 settled pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsep1 se_mid1 moving vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsep2 se_mid2 early se_mid1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsep3 settled pd se_mid2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch, set by pd and reset by settled
xfan1 fast settled vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfan2 fast fast_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfap1 fa_mid settled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfap2 fast fast_n fa_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbn1 fast_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfbn2 fast_n fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfbp1 fb_mid pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbp2 fast_n fast fb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
cw_unit unit vss 20f
cw_punit punit vss 20f

.ends
