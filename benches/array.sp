switch array driven by bench phases and branch sources

.param vdd=1.2
.param tone=1
.param flo=200meg
.param fif=10meg
.param frf={tone * flo + fif}
.param slot={0.1 / flo}
.param edge=50p
.param level=0.2
.param amp=50m
.param ratio=1.618034

xdut a_p a_n b_p b_n c_p c_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 0 switch_array

* phases, one slot each, adjacent edges crossing at half supply together
vph0 sph0 0 pulse(0 {vdd} {0 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph1 sph1 0 pulse(0 {vdd} {1 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph2 sph2 0 pulse(0 {vdd} {2 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph3 sph3 0 pulse(0 {vdd} {3 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph4 sph4 0 pulse(0 {vdd} {4 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph5 sph5 0 pulse(0 {vdd} {5 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph6 sph6 0 pulse(0 {vdd} {6 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph7 sph7 0 pulse(0 {vdd} {7 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph8 sph8 0 pulse(0 {vdd} {8 * slot} {edge} {edge} {slot - edge} {10 * slot})
vph9 sph9 0 pulse(0 {vdd} {9 * slot} {edge} {edge} {slot - edge} {10 * slot})
rph0 sph0 ph0 20
rph1 sph1 ph1 20
rph2 sph2 ph2 20
rph3 sph3 ph3 20
rph4 sph4 ph4 20
rph5 sph5 ph5 20
rph6 sph6 ph6 20
rph7 sph7 ph7 20
rph8 sph8 ph8 20
rph9 sph9 ph9 20

* branch outputs, open-circuit gains 1, 1.618 and 1
va_p sa_p 0 sin({level} {amp} {frf})
va_n sa_n 0 sin({level} {-amp} {frf})
vb_p sb_p 0 sin({level} {ratio * amp} {frf})
vb_n sb_n 0 sin({level} {-ratio * amp} {frf})
vc_p sc_p 0 sin({level} {amp} {frf})
vc_n sc_n 0 sin({level} {-amp} {frf})
ra_p sa_p a_p 100
ra_n sa_n a_n 100
rb_p sb_p b_p 50
rb_n sb_n b_n 50
rc_p sc_p c_p 100
rc_n sc_n c_n 100

* if loads
cl_p0 if_p0 0 1p
cl_n0 if_n0 0 1p
cl_p1 if_p1 0 1p
cl_n1 if_n1 0 1p
cl_p2 if_p2 0 1p
cl_n2 if_n2 0 1p
cl_p3 if_p3 0 1p
cl_n3 if_n3 0 1p
cl_p4 if_p4 0 1p
cl_n4 if_n4 0 1p
rl0 if_p0 if_n0 10k
rl1 if_p1 if_n1 10k
rl2 if_p2 if_n2 10k
rl3 if_p3 if_n3 10k
rl4 if_p4 if_n4 10k

* the path capacitors float at the operating point, since every phase starts low
.ic v(if_p0)={level} v(if_n0)={level} v(if_p1)={level} v(if_n1)={level} v(if_p2)={level}
+ v(if_n2)={level} v(if_p3)={level} v(if_n3)={level} v(if_p4)={level} v(if_n4)={level}

* KLU solves the matrix, as in the whole-circuit decks
.options method=gear reltol=1e-4 klu

.control
save v(if_p0) v(if_n0) v(if_p1) v(if_n1) v(if_p2) v(if_n2) v(if_p3) v(if_n3) v(if_p4) v(if_n4)
tran 5p 120n 20n 5p
let if0 = v(if_p0) - v(if_n0)
let if1 = v(if_p1) - v(if_n1)
let if2 = v(if_p2) - v(if_n2)
let if3 = v(if_p3) - v(if_n3)
let if4 = v(if_p4) - v(if_n4)
set wr_singlescale
set wr_vecnames
wrdata array_if.txt if0 if1 if2 if3 if4
.endc
.end
