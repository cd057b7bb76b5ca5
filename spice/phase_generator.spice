* four-stage phase driver
* One phase carries eight connection switches and one zero-slot switch, near 0.9 pF. The stages
* taper by about three and favour the rising edge, which the and2 before them delays.
.subckt phase_driver in out vdd vss
* nmos strong, so the falling n1 keeps up with the slow rising and2 output
xn1 n1 in vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.9p pd=5.76u ps=11.52u
xp1 n1 in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=3.04p pd=8.76u ps=17.52u
* pmos strong for the rising n2
xn2 n2 n1 vss vss sg13_lv_nmos w=11u l=0.13u ng=4 ad=2.09p as=3.135p pd=12.52u ps=18.78u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.6p pd=32.28u ps=43.04u
* nmos strong for the falling n3
xn3 n3 n2 vss vss sg13_lv_nmos w=44u l=0.13u ng=10 ad=8.36p as=10.03p pd=47.8u ps=57.36u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=17.1p pd=86.08u ps=96.84u
* 10-90 % edges under 60 ps into the switch gates at ss_hot
xn4 out n3 vss vss sg13_lv_nmos w=72u l=0.13u ng=16 ad=13.68p as=15.39p pd=78.08u ps=87.84u
* 2.5 times the nmos, because the switch channels form on the rising edge
xp4 out n3 vdd vdd sg13_lv_pmos w=180u l=0.13u ng=40 ad=34.2p as=35.91p pd=195.2u ps=205u
.ends phase_driver

.subckt phase_generator clk rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd vss

* clock input
xclk_in clk_inverted clk vdd vss sg13g2_inv_2
xclk_buf clk_buffered clk_inverted vdd vss sg13g2_inv_4

* reset fanout
xrst_buf rst_buffered rst_n vdd vss sg13g2_buf_4

* enable synchroniser
xtie one vdd vss sg13g2_tiehi
xsync1 enable_meta enable_meta_n clk_buffered one rst_buffered vdd vss sg13g2_dfrbp_1
xsync2 enable_sync enable_sync_n clk_buffered enable_meta rst_buffered vdd vss sg13g2_dfrbp_1

* clock gate
* The latch takes the clock from the pin, two inverters ahead of clk_buffered, because its
* gate-to-output delay at ss_hot is longer than the low half of a 1.5 GHz clock.
xgate_latch enable enable_sync clk rst_buffered vdd vss sg13g2_dllrq_1
xgate_and gated_clk clk_buffered enable vdd vss sg13g2_and2_1

* ring clocks
xring_a_clk ring_a_clk gated_clk vdd vss sg13g2_buf_4
xring_clk ring_clk gated_clk vdd vss sg13g2_buf_2
xring_b_clk ring_b_clk ring_clk vdd vss sg13g2_inv_4

* start of the low window
* Holds the low window shut until the first gated rising edge, so ring A has moved before any
* even phase can rise and ph1 comes first.
xstart started enable clk rst_buffered vdd vss sg13g2_dlhrq_1

* clock splitter
* clk_window lags the ring clocks, so the ring outputs settle before a window opens at ss_hot
* and 1.5 GHz.
xwindow_clk clk_window clk_buffered vdd vss sg13g2_buf_2
* weak pass gate in place of an inverter on the high side, sized with the low-side inverter so
* that odd and even slots stay within 6 ps of each other at all four corners
xpass_n clk_window vdd split_pass vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.228p as=0.228p pd=1.96u ps=1.96u
xpass_p clk_window vss split_pass vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.342p as=0.342p pd=2.56u ps=2.56u
* pmos twice the nmos, as the low window opens on its rising edge and is late at ss_cold otherwise
xsplit_invn split_inverted clk_window vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2812p as=0.2812p pd=2.24u ps=2.24u
xsplit_invp split_inverted clk_window vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.608p as=0.608p pd=3.96u ps=3.96u

* non-overlapping windows
* A window opens through the three-transistor stack of its nand3 and closes through one pmos,
* so each window opens after the other has closed. rst_n enters here, straight from the pin, so
* both windows close ahead of the rings' reset.
xsplit_hi_gate split_hi_n split_pass enable rst_n vdd vss sg13g2_nand3_1
xsplit_lo_gate split_lo_n split_inverted started rst_n vdd vss sg13g2_nand3_1
xwindow_hi1 window_hi1 split_hi_n vdd vss sg13g2_inv_1
xwindow_hi2 window_hi2 window_hi1 vdd vss sg13g2_inv_2
xwindow_hi window_hi window_hi2 vdd vss sg13g2_inv_4
xwindow_lo1 window_lo1 split_lo_n vdd vss sg13g2_inv_1
xwindow_lo2 window_lo2 window_lo1 vdd vss sg13g2_inv_2
xwindow_lo window_lo window_lo2 vdd vss sg13g2_inv_4

* ring a, rising edge
* Stage 0 holds its bit inverted and drives from Q_N, so that reset gives 10000.
xa0 a0_n a0 ring_a_clk a4_n rst_buffered vdd vss sg13g2_dfrbp_1
xa1 a1 a1_n ring_a_clk a0 rst_buffered vdd vss sg13g2_dfrbp_1
xa2 a2 a2_n ring_a_clk a1 rst_buffered vdd vss sg13g2_dfrbp_1
xa3 a3 a3_n ring_a_clk a2 rst_buffered vdd vss sg13g2_dfrbp_1
xa4 a4 a4_n ring_a_clk a3 rst_buffered vdd vss sg13g2_dfrbp_1

* ring b, falling edge
xb0 b0_n b0 ring_b_clk b4_n rst_buffered vdd vss sg13g2_dfrbp_1
xb1 b1 b1_n ring_b_clk b0 rst_buffered vdd vss sg13g2_dfrbp_1
xb2 b2 b2_n ring_b_clk b1 rst_buffered vdd vss sg13g2_dfrbp_1
xb3 b3 b3_n ring_b_clk b2 rst_buffered vdd vss sg13g2_dfrbp_1
xb4 b4 b4_n ring_b_clk b3 rst_buffered vdd vss sg13g2_dfrbp_1

* phase gates, window on the input nearest the output
xand0 gate0 window_lo a0 vdd vss sg13g2_and2_2
xand1 gate1 window_hi b0 vdd vss sg13g2_and2_2
xand2 gate2 window_lo a1 vdd vss sg13g2_and2_2
xand3 gate3 window_hi b1 vdd vss sg13g2_and2_2
xand4 gate4 window_lo a2 vdd vss sg13g2_and2_2
xand5 gate5 window_hi b2 vdd vss sg13g2_and2_2
xand6 gate6 window_lo a3 vdd vss sg13g2_and2_2
xand7 gate7 window_hi b3 vdd vss sg13g2_and2_2
xand8 gate8 window_lo a4 vdd vss sg13g2_and2_2
xand9 gate9 window_hi b4 vdd vss sg13g2_and2_2

* phase drivers
xdrive0 gate0 ph0 vdd vss phase_driver
xdrive1 gate1 ph1 vdd vss phase_driver
xdrive2 gate2 ph2 vdd vss phase_driver
xdrive3 gate3 ph3 vdd vss phase_driver
xdrive4 gate4 ph4 vdd vss phase_driver
xdrive5 gate5 ph5 vdd vss phase_driver
xdrive6 gate6 ph6 vdd vss phase_driver
xdrive7 gate7 ph7 vdd vss phase_driver
xdrive8 gate8 ph8 vdd vss phase_driver
xdrive9 gate9 ph9 vdd vss phase_driver

* estimated wire loads
* The ten phase slices sit at a 14 um pitch along the array edge, so the windows and the reset
* run about 140 um, each ring's clock and its wrap-around about 70 um, and each phase about
* 30 um to the array, at 0.2 fF/um.
cw_window_hi window_hi vss 28f
cw_window_lo window_lo vss 28f
cw_rst rst_buffered vss 28f
cw_ring_a_clk ring_a_clk vss 14f
cw_ring_b_clk ring_b_clk vss 14f
cw_a4_n a4_n vss 14f
cw_b4_n b4_n vss 14f
cw_ph0 ph0 vss 6f
cw_ph1 ph1 vss 6f
cw_ph2 ph2 vss 6f
cw_ph3 ph3 vss 6f
cw_ph4 ph4 vss 6f
cw_ph5 ph5 vss 6f
cw_ph6 ph6 vss 6f
cw_ph7 ph7 vss 6f
cw_ph8 ph8 vss 6f
cw_ph9 ph9 vss 6f
.ends phase_generator
