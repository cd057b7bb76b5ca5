* switch array at the branch output level, included after front_end_circuit.sp by the connections deck
* that benches/blocks.py writes

* branch output levels of the front end
* The buffers copy the levels to the arrays below without loading the branch outputs.
elevel_a level_a 0 a_p 0 1
elevel_b level_b 0 b_p 0 1

* ten arrays, array k with phase k closed, written by the deck after this file
* Each side sits 5 mV above the level of its branch and each plate 5 mV below that of the side it is
* connected to, so each plate's source carries exactly one switch's current. The zero slot's plates sit
* 5 mV either side of level a.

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
