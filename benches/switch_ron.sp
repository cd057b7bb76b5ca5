connection switch on-resistance

.param vdd=1.2
.param level=0.3

xdut a_p a_n b_p b_n c_p c_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 0 switch_array

* branch buses at their output level
va_p a_p 0 {level + 5m}
va_n a_n 0 {level}
vb_p b_p 0 {level}
vb_n b_n 0 {level}
vc_p c_p 0 {level}
vc_n c_n 0 {level}

* ph0 closes xs0_3p from a_p to if_p3 and the zero slot of path 0
vph0 ph0 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vph5 ph5 0 0
vph6 ph6 0 0
vph7 ph7 0 0
vph8 ph8 0 0
vph9 ph9 0 0

* path pins at the level, 10 mV across each resistance measured
vif_p3 if_p3 0 {level - 5m}
vif_p0 if_p0 0 {level + 5m}
vif_n0 if_n0 0 {level - 5m}
rif_p1 if_p1 0 1g
rif_n1 if_n1 0 1g
rif_p2 if_p2 0 1g
rif_n2 if_n2 0 1g
rif_n3 if_n3 0 1g
rif_p4 if_p4 0 1g
rif_n4 if_n4 0 1g

.control
op
let current = -i(va_p)
let ron_ohm = (v(a_p) - v(xdut.xs0_3p.mid)) / current
let rconn_ohm = (v(a_p) - v(if_p3)) / current
let rzero_ohm = (v(if_p0) - v(if_n0)) / -i(vif_p0)
echo "ron_ohm = $&ron_ohm"
echo "rconn_ohm = $&rconn_ohm"
echo "rzero_ohm = $&rzero_ohm"
.endc
.end
