.subckt amp in_p in_n bias out_p out_n vdd vss pair=1 load=1 lift=17
* pair scales the pmos pair, its coupling capacitors and its gate resistors (a and c 1, b 3.236)
* load scales the load conductance (a and c 1, b 1.95)
* lift counts the fingers of the level lift (a and c 17, b 1)
.param finger=3.3u fingers={floor(17*pair+0.5)} wpair={finger*fingers}
.param jarea={finger*(0.34u+(fingers-1)/2*0.38u)} jperim={2*(finger*((fingers-1)/2+1)+0.34u+(fingers-1)/2*0.38u)}
.param ljarea={finger*(0.34u+(lift-1)/2*0.38u)} ljperim={2*(finger*((lift-1)/2+1)+0.34u+(lift-1)/2*0.38u)}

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
* to present exactly half of a's output resistance to its two connections. Each lift finger's two
* feed resistors (96 us) come out of the load, 0.094 um of width a finger, so a keeps 95.5 ohm.
xrlp out_p vss vss rppd w={10u*load - 0.094u*lift} l=3.6u b=0 m=1
xrln out_n vss vss rppd w={10u*load - 0.094u*lift} l=3.6u b=0 m=1

* level lift
* b carries 3.24 times a's current into 1/1.95 of its load, so a and c need more dc current to sit at
* b's level. The lift fingers copy the pair at its gate bias, so they track it over the corners, and
* feed both outputs through equal resistors, so their noise reaches the outputs as common mode.
* b holds one finger, because the cell cannot leave the device out.
xlift lift bias vdd vdd sg13_lv_pmos w={finger*lift} l=0.13u ng={lift} ad={ljarea} as={ljarea} pd={ljperim} ps={ljperim}
* 10.4 kohm for one finger, so the lift keeps about 0.33 v across them and 0.54 v (ss_hot) to 0.78 v
* of source-drain voltage, at least 0.29 v over its saturation voltage
xrxp lift out_p vss rppd w={0.5u*lift} l=20u b=0 m=1
xrxn lift out_n vss rppd w={0.5u*lift} l=20u b=0 m=1

* estimated wire loads
cw_gp gate_p vss {10f*pair}
cw_gn gate_n vss {10f*pair}
cw_op out_p vss {10f*pair}
cw_on out_n vss {10f*pair}
cw_lift lift vss 10f

.ends
