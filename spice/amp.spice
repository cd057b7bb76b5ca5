.subckt amp in_p in_n bias out_p out_n vdd vss pair=1 load=1
* pair scales the pmos pair, its coupling capacitors and its gate resistors (a and c 1, b 3.236)
* load scales the load conductance (a and c 1, b 1.95)
.param finger=3.3u fingers={floor(17*pair+0.5)} wpair={finger*fingers}
.param jarea={finger*(0.34u+(fingers-1)/2*0.38u)} jperim={2*(finger*((fingers-1)/2+1)+0.34u+(fingers-1)/2*0.38u)}

* coupling, crossed so out_p follows in_p
* 2 pf for a against about 80 ff of gate, scaled with the pair so b sees the same divider and corner
xcp1 in_p gate_n cap_cmim w=40u l={16.7u*pair}
xcp2 in_p gate_n cap_cmim w=40u l={16.7u*pair}
xcn1 in_n gate_p cap_cmim w=40u l={16.7u*pair}
xcn2 in_n gate_p cap_cmim w=40u l={16.7u*pair}
* 20.7 kohm for a over the pair, the 140 ohm of contacts kept out of the scaling
xrbp bias gate_p vss rppd w=0.5u l={(40u+0.2725u)/pair-0.2725u} b=0 m=1
xrbn bias gate_n vss rppd w=0.5u l={(40u+0.2725u)/pair-0.2725u} b=0 m=1
xdbias bias vdd cap_cmim w=40u l=40u

* pair
* 17 fingers for a and 55 for b (3.235 times), so both run at the replica's finger current
xmp out_p gate_p vdd vdd sg13_lv_pmos w={wpair} l=0.13u ng={fingers} ad={jarea} as={jarea} pd={jperim} ps={jperim}
xmn out_n gate_n vdd vdd sg13_lv_pmos w={wpair} l=0.13u ng={fingers} ad={jarea} as={jarea} pd={jperim} ps={jperim}

* loads
* 100 ohm for a. With the pair's output conductance b needs 1.95 times the conductance, not 2,
* to present exactly half of a's output resistance to its two connections.
xrlp out_p vss vss rppd w={10u*load} l=3.6u b=0 m=1
xrln out_n vss vss rppd w={10u*load} l=3.6u b=0 m=1

* estimated wire loads
cw_gp gate_p vss {10f*pair}
cw_gn gate_n vss {10f*pair}
cw_op out_p vss {10f*pair}
cw_on out_n vss {10f*pair}

.ends
