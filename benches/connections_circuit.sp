* switch array at the branch output level, included after front_end_circuit.sp by the connections deck
* that benches/blocks.py writes

* branch output levels of the front end
* The buffers copy the levels to the arrays below without loading the branch outputs.
elevel_a level_a 0 a_p 0 1
elevel_b level_b 0 b_p 0 1

* array with slot 0 closed
* ph0 closes xs0_3p from a_p to if_p3 and xs0_4p from b_p to if_p4, each with 10 mV across, and the
* zero slot of path 0, also with 10 mV across. Every other node with a closed switch to it sits at
* the level of the far end, so no other current flows in the measured sources.
von_a_p on_a_p level_a 5m
von_a_n on_a_n level_a 0
von_b_p on_b_p level_b 5m
von_b_n on_b_n level_b 0
von_c_p on_c_p level_a 0
von_c_n on_c_n level_a 0
von_if_p0 on_if_p0 level_a 5m
von_if_n0 on_if_n0 level_a -5m
von_if_p1 on_if_p1 level_b 0
von_if_n1 on_if_n1 level_b 5m
von_if_p2 on_if_p2 level_a 0
von_if_n2 on_if_n2 level_a 0
von_if_p3 on_if_p3 level_a -5m
von_if_n3 on_if_n3 level_a 0
von_if_p4 on_if_p4 level_b -5m
von_if_n4 on_if_n4 level_b 0
xon on_a_p on_a_n on_b_p on_b_n on_c_p on_c_n vdd 0 0 0 0 0 0 0 0 0
+ on_if_p0 on_if_n0 on_if_p1 on_if_n1 on_if_p2 on_if_n2 on_if_p3 on_if_n3 on_if_p4 on_if_n4 0 switch_array

* array with every switch open, if_p0 driven for its capacitance
voff_a_p off_a_p level_a 0
voff_a_n off_a_n level_a 0
voff_b_p off_b_p level_b 0
voff_b_n off_b_n level_b 0
voff_c_p off_c_p level_a 0
voff_c_n off_c_n level_a 0
voff_if_p0 off_if_p0 level_a 0 ac 1
voff_if_n0 off_if_n0 level_a 0
voff_if_p1 off_if_p1 level_a 0
voff_if_n1 off_if_n1 level_a 0
voff_if_p2 off_if_p2 level_a 0
voff_if_n2 off_if_n2 level_a 0
voff_if_p3 off_if_p3 level_a 0
voff_if_n3 off_if_n3 level_a 0
voff_if_p4 off_if_p4 level_a 0
voff_if_n4 off_if_n4 level_a 0
xoff off_a_p off_a_n off_b_p off_b_n off_c_p off_c_n 0 0 0 0 0 0 0 0 0 0
+ off_if_p0 off_if_n0 off_if_p1 off_if_n1 off_if_p2 off_if_n2 off_if_p3 off_if_n3 off_if_p4 off_if_n4 0 switch_array
