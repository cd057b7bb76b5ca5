set period 0.667

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset and power-down are asynchronous. A release must reach every register well within the two
# cycles of the enable synchroniser, and an assertion clears the phases whatever the clock does.
set_max_delay [expr {2 * $period}] -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# pd also stops the clock at its first gate. Timed as data, that path runs through the whole clock
# tree, and repair rebuilt the tree for it. Its assertion only ends a clock pulse early while the
# reset takes hold, and its release can give a first edge that the synchroniser takes, so it is
# not timed.
set_false_path -from [get_ports pd] -through [get_cells pd_gate]

# Each phase is a window of the clock gated by a ring bit. The clock reaches the port through the
# window gate, so the port is its own reference: the ring bit must settle before the phase's rising
# edge and hold until after its falling edge.
foreach phase [get_ports ph*] {
  set_output_delay -max 0 -clock clk -reference_pin $phase $phase
  set_output_delay -min 0 -clock clk -clock_fall -reference_pin $phase $phase -add_delay
}

# The clock edge that forms a phase is the reference itself, not data.
set_false_path -from [get_ports clk] -to [get_ports ph*]

# The enable and start latches rise once, a cycle apart, after reset. A late rise only shortens the
# first odd or even phase, so their paths through the windows are not timed. The enable's path into
# the ring clock gate is timed, because a runt there can break a ring.
set_false_path -from [get_cells {enable$* started$*}] -to [get_ports ph*]
