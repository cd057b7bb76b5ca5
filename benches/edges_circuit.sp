* phase generator driving the switch array, included by the edges deck that benches/blocks.py writes
* it expects .params vdd, fclk, ramp, release, level_a (branches a and c) and level_b

.param period={1/fclk} edge=50p

* supply ramp under reset
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* clock and reset through 50 ohm
* The first clock edge comes half a period after the release, well clear of the synchroniser's
* recovery time, so every corner and sample leaves reset on the same edge.
vclk clk_source 0 pulse(0 {vdd} {release + period/2} {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50
vpd pd_source 0 0
rpd pd_source pd 50

xdut clk rst_n pd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd 0 phase_generator

* switch array, branches held at their output levels
* The levels set the switches' gate load, which moves the edges by up to 0.6 ps between 0.15 and 0.08 V
* (edges bench, ss_cold, schematic).
vbranch_a branch_a 0 {level_a}
vbranch_b branch_b 0 {level_b}
ra_p branch_a a_p 100
ra_n branch_a a_n 100
rb_p branch_b b_p 100
rb_n branch_b b_n 100
rc_p branch_a c_p 100
rc_n branch_a c_n 100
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
* every path meets b in four slots and a or c in four, so it starts midway between the levels
.param level_path={(level_a + level_b)/2}
.ic v(if_p0)={level_path} v(if_n0)={level_path} v(if_p1)={level_path} v(if_n1)={level_path}
+ v(if_p2)={level_path} v(if_n2)={level_path} v(if_p3)={level_path} v(if_n3)={level_path}
+ v(if_p4)={level_path} v(if_n4)={level_path}
