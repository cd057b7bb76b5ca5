phase generator driving the switch array, reset released at five points of the clock period, then one power-down pulse

.param vdd=1.2
.param fclk=1.0g
.param period={1/fclk}
.param edge=50p
.param ramp=1n
.param hold={period}
.param run={11*period}
.param step={run + hold + period/5}
.param release0={ramp + 2.3*period}
.param down={release0 + 4*step + run}
.param up={down + 3.5*period}

* supply
* The operating point of the phase generator with the switch array fails at ss_cold, so the
* transient starts from zero (uic) and the supply ramps up with reset asserted.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* clock and reset through 50 ohm
vclk clk_source 0 pulse(0 {vdd} {ramp + period/4} {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
* Each release comes a fifth of a period later in the clock cycle than the one before, and
* each run lasts eleven cycles, long enough for a full turn of steady phases after settling.
vrst rst_source 0 pwl(0 0
+ {release0} 0 {release0 + edge} {vdd} {release0 + run} {vdd} {release0 + run + edge} 0
+ {release0 + step} 0 {release0 + step + edge} {vdd} {release0 + step + run} {vdd} {release0 + step + run + edge} 0
+ {release0 + 2*step} 0 {release0 + 2*step + edge} {vdd} {release0 + 2*step + run} {vdd} {release0 + 2*step + run + edge} 0
+ {release0 + 3*step} 0 {release0 + 3*step + edge} {vdd} {release0 + 3*step + run} {vdd} {release0 + 3*step + run + edge} 0
+ {release0 + 4*step} 0 {release0 + 4*step + edge} {vdd})
rrst rst_source rst_n 50
* pd rises in the low half of the clock after the last run and falls in the high half 3.5 cycles
* later, where the ungated clock's first edge races the reset's release through the synchroniser.
vpd pd_source 0 pwl(0 0 {down} 0 {down + edge} {vdd} {up} {vdd} {up + edge} 0)
rpd pd_source pd 50

xdut clk rst_n pd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd 0 phase_generator

* switch array, branches at their output level
vbranch branch 0 0.15
ra_p branch a_p 100
ra_n branch a_n 100
rb_p branch b_p 100
rb_n branch b_n 100
rc_p branch c_p 100
rc_n branch c_n 100
xload a_p a_n b_p b_n c_p c_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 0 switch_array

* if loads
cif_p0 if_p0 0 1p
cif_n0 if_n0 0 1p
cif_p1 if_p1 0 1p
cif_n1 if_n1 0 1p
cif_p2 if_p2 0 1p
cif_n2 if_n2 0 1p
cif_p3 if_p3 0 1p
cif_n3 if_n3 0 1p
cif_p4 if_p4 0 1p
cif_n4 if_n4 0 1p
rif0 if_p0 if_n0 10k
rif1 if_p1 if_n1 10k
rif2 if_p2 if_n2 10k
rif3 if_p3 if_n3 10k
rif4 if_p4 if_n4 10k
.ic v(if_p0)=0.15 v(if_n0)=0.15 v(if_p1)=0.15 v(if_n1)=0.15 v(if_p2)=0.15
+ v(if_n2)=0.15 v(if_p3)=0.15 v(if_n3)=0.15 v(if_p4)=0.15 v(if_n4)=0.15

* Gear with a 20 ps ceiling on the step runs several times faster than the default here. The
* measurement interpolates every half-supply crossing, so an overlap between points still counts.
* KLU solves the matrix, as in the whole-circuit decks.
.options method=gear klu
.tran 1p {up + run} 0 20p uic
.save v(clk) v(rst_n) v(pd) v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(rst_n) v(pd) v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
.endc
.end
