* four-stage phase driver
* One phase carries eight connection switches and one zero-slot switch, near 0.9 pF. The stages
* favour the rising edge, which the phase gate before them delays. The driver runs from the gated
* rail, about 11 mV low at ss_hot and 1.5 GHz, so stages two to four are 15 to 20 % wider than they
* were on the plain supply.
.subckt phase_driver in out vdd vss
* three times the first driver stage's size for its mismatch, nmos strong, so the falling n1 keeps
* up with the slow rising gate output
xn1 n1 in vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ad=2.85p as=3.8p pd=17.28u ps=23.04u
xp1 n1 in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=6.08p pd=26.28u ps=35.04u
* pmos strong for the rising n2
xn2 n2 n1 vss vss sg13_lv_nmos w=12.65u l=0.13u ng=5 ad=2.884p as=2.884p pd=17.46u ps=17.46u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=34.5u l=0.13u ng=7 ad=7.491p as=7.491p pd=42.47u ps=42.47u
* nmos strong for the falling n3
xn3 n3 n2 vss vss sg13_lv_nmos w=52.8u l=0.13u ng=12 ad=10.03p as=11.7p pd=57.36u ps=66.92u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=92u l=0.13u ng=18 ad=17.48p as=19.42p pd=98.84u ps=109.8u
* 10-90 % edges under 60 ps into the switch gates at ss_hot
xn4 out n3 vss vss sg13_lv_nmos w=82.8u l=0.13u ng=18 ad=15.73p as=17.48p pd=89.64u ps=99.6u
* 2.5 times the nmos, because the switch channels form on the rising edge
xp4 out n3 vdd vdd sg13_lv_pmos w=216u l=0.13u ng=48 ad=41.04p as=42.75p pd=234.2u ps=244u
.ends phase_driver

* window gate
* four times the kit's nand3_1, because its mismatch moves the window edges that five phases share
.subckt window_gate out clock enable run vdd vss
xp_clock out clock vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.277p pd=6u ps=9u
xp_enable out enable vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.277p pd=6u ps=9u
xp_run out run vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.277p pd=6u ps=9u
xn_clock out clock stack1 vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.8436p pd=4.48u ps=6.72u
xn_enable stack1 enable stack2 vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.8436p pd=4.48u ps=6.72u
xn_run stack2 run vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.8436p pd=4.48u ps=6.72u
.ends window_gate

* phase gate
* An and2 three times the kit's and2_2, because mismatch in this gate sets most of the spread
* between phases. The ring bit's pmos stays at the kit's size, as the bit has settled before the
* window moves and that pmos never forms an edge.
.subckt phase_gate out window bit vdd vss
xp_window nand window vdd vdd sg13_lv_pmos w=2.52u l=0.13u ng=3 ad=0.6384p as=0.6384p pd=4.88u ps=4.88u
xp_bit nand bit vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.3192p as=0.3192p pd=2.44u ps=2.44u
xn_window nand window stack vss sg13_lv_nmos w=1.92u l=0.13u ng=3 ad=0.4864p as=0.4864p pd=4.08u ps=4.08u
xn_bit stack bit vss vss sg13_lv_nmos w=1.92u l=0.13u ng=3 ad=0.4864p as=0.4864p pd=4.08u ps=4.08u
xn_out out nand vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=0.8436p as=1.125p pd=6.72u ps=8.96u
xp_out out nand vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277p as=1.702p pd=9u ps=12u
.ends phase_gate

.subckt phase_generator clk rst_n pd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd vss

* power-down
xpd_inv pd_n pd vdd vss sg13g2_inv_1
* The header's gate holds some 20 pF, so sleep has a wide inverter of its own.
xsleep_inv sleep_n pd vdd vss sg13g2_inv_4
xsleep_n sleep sleep_n vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.7p pd=27.04u ps=33.8u
xsleep_p sleep sleep_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.42p pd=13.52u ps=20.28u

* clock input, gated by pd
* An inverter with a wide footer stands in place of a nand2, whose stacked nmos shortened the high
* half of the clock by 24 ps at ss_hot and 1.5 GHz.
xclk_in_n clk_inverted clk clk_foot vss sg13_lv_nmos w=3.5u l=0.13u ng=4 ad=0.665p as=0.9975p pd=5.02u ps=7.53u
xclk_foot clk_foot pd_n vss vss sg13_lv_nmos w=7.8u l=0.13u ng=8 ad=1.482p as=1.853p pd=10.84u ps=13.55u
xclk_in_p clk_inverted clk vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.277p pd=6u ps=9u
xclk_hold clk_inverted pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xclk_buf clk_buffered clk_inverted vdd vss sg13g2_inv_8

* reset fanout
* pd joins rst_n ahead of the fanout, so power-down resets exactly as rst_n does.
xrun run rst_n pd_n vdd vss sg13g2_and2_2
xrst_buf rst_buffered run vdd vss sg13g2_buf_4

* enable synchroniser
xtie one vdd vss sg13g2_tiehi
xsync1 enable_meta enable_meta_n clk_buffered one rst_buffered vdd vss sg13g2_dfrbp_1
xsync2 enable_sync enable_sync_n clk_buffered enable_meta rst_buffered vdd vss sg13g2_dfrbp_1

* clock gate
* The latch takes its gate from clk_inverted, one stage ahead of clk_buffered, because its
* gate-to-output delay at ss_hot is longer than the low half of a 1.5 GHz clock.
xgate_latch enable enable_sync clk_inverted rst_buffered vdd vss sg13g2_dlhrq_1
xgate_and gated_clk clk_buffered enable vdd vss sg13g2_and2_1

* ring clocks
xring_a_clk ring_a_clk gated_clk vdd vss sg13g2_buf_4
xring_clk ring_clk gated_clk vdd vss sg13g2_buf_2
xring_b_clk ring_b_clk ring_clk vdd vss sg13g2_inv_4

* start of the low window
* Holds the low window shut until the first gated rising edge, so ring A has moved before any
* even phase can rise and ph1 comes first.
xstart started enable clk_inverted rst_buffered vdd vss sg13g2_dllrq_1

* clock splitter
* clk_window lags the ring clocks through four inverters, so the ring outputs settle before a
* window opens at ss_hot and 1.5 GHz. Each inverter is three times the kit's buf_2 stages, because
* mismatch here skews the odd phases against the even ones.
xwindow_clk_n1 clk_window1 clk_buffered vss vss sg13_lv_nmos w=1.92u l=0.13u ng=3 ad=0.4864p as=0.4864p pd=4.08u ps=4.08u
xwindow_clk_p1 clk_window1 clk_buffered vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xwindow_clk_n2 clk_window2 clk_window1 vss vss sg13_lv_nmos w=1.92u l=0.13u ng=3 ad=0.4864p as=0.4864p pd=4.08u ps=4.08u
xwindow_clk_p2 clk_window2 clk_window1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xwindow_clk_n3 clk_window3 clk_window2 vss vss sg13_lv_nmos w=1.92u l=0.13u ng=3 ad=0.4864p as=0.4864p pd=4.08u ps=4.08u
xwindow_clk_p3 clk_window3 clk_window2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xwindow_clk_n4 clk_window clk_window3 vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=0.8436p as=1.125p pd=6.72u ps=8.96u
xwindow_clk_p4 clk_window clk_window3 vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277p as=1.702p pd=9u ps=12u
* weak pass gate in place of an inverter on the high side, sized with the low-side inverter so
* that odd and even slots stay within 6 ps of each other at all four corners
xpass_n clk_window vdd split_pass vss sg13_lv_nmos w=1.8u l=0.13u ng=3 ad=0.456p as=0.456p pd=3.92u ps=3.92u
xpass_p clk_window vss split_pass vdd sg13_lv_pmos w=2.7u l=0.13u ng=3 ad=0.684p as=0.684p pd=5.12u ps=5.12u
* pmos twice the nmos, as the low window opens on its rising edge and is late at ss_cold otherwise
xsplit_invn split_inverted clk_window vss vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=0.5624p as=0.5624p pd=4.48u ps=4.48u
xsplit_invp split_inverted clk_window vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=3 ad=1.216p as=1.216p pd=7.92u ps=7.92u

* non-overlapping windows
* A window opens through the three-transistor stack of its gate and closes through one pmos,
* so each window opens after the other has closed. run enters here, ahead of the reset fanout, so
* both windows close ahead of the rings' reset.
xsplit_hi_gate split_hi_n split_pass enable run vdd vss window_gate
xsplit_lo_gate split_lo_n split_inverted started run vdd vss window_gate
xwindow_hi1 window_hi1 split_hi_n vdd vss sg13g2_inv_4
xwindow_hi2 window_hi2 window_hi1 vdd vss sg13g2_inv_8
xwindow_hi window_hi window_hi2 vdd vss sg13g2_inv_8
xwindow_lo1 window_lo1 split_lo_n vdd vss sg13g2_inv_4
xwindow_lo2 window_lo2 window_lo1 vdd vss sg13g2_inv_8
xwindow_lo window_lo window_lo2 vdd vss sg13g2_inv_8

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
xand0 gate0 window_lo a0 vdd vss phase_gate
xand1 gate1 window_hi b0 vdd vss phase_gate
xand2 gate2 window_lo a1 vdd vss phase_gate
xand3 gate3 window_hi b1 vdd vss phase_gate
xand4 gate4 window_lo a2 vdd vss phase_gate
xand5 gate5 window_hi b2 vdd vss phase_gate
xand6 gate6 window_lo a3 vdd vss phase_gate
xand7 gate7 window_hi b3 vdd vss phase_gate
xand8 gate8 window_lo a4 vdd vss phase_gate
xand9 gate9 window_hi b4 vdd vss phase_gate

* phase drivers
xdrive0 gate0 ph0 vdd_drive vss phase_driver
xdrive1 gate1 ph1 vdd_drive vss phase_driver
xdrive2 gate2 ph2 vdd_drive vss phase_driver
xdrive3 gate3 ph3 vdd_drive vss phase_driver
xdrive4 gate4 ph4 vdd_drive vss phase_driver
xdrive5 gate5 ph5 vdd_drive vss phase_driver
xdrive6 gate6 ph6 vdd_drive vss phase_driver
xdrive7 gate7 ph7 vdd_drive vss phase_driver
xdrive8 gate8 ph8 vdd_drive vss phase_driver
xdrive9 gate9 ph9 vdd_drive vss phase_driver

* driver supply
* The drivers' off devices leak about 0.9 uA each at ff, 1.32 V and 85 C, so in power-down a
* thick-oxide header cuts their rail and every phase is held low by its own pull-down. The header
* is sized for a drop of about 11 mV at ss_hot and 1.5 GHz, and the rail capacitors carry each
* edge's charge.
xhead vdd_drive sleep vdd vdd sg13_hv_pmos w=12000u l=0.4u ng=1200 ad=2280p as=2284p pd=1.246e+04u ps=1.248e+04u
xcrail1 vdd_drive vss cap_cmim w=70u l=70u
xcrail2 vdd_drive vss cap_cmim w=70u l=70u
xcrail3 vdd_drive vss cap_cmim w=70u l=70u
xcrail4 vdd_drive vss cap_cmim w=70u l=70u
xhold0 ph0 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold1 ph1 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold2 ph2 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold3 ph3 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold4 ph4 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold5 ph5 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold6 ph6 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold7 ph7 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold8 ph8 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u
xhold9 ph9 sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.76u ps=1.76u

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
