isehr10 drawn lna, input match
.param gr_code=16 cs_code=8
.include spice/bias.spice
.include spice/amp.spice
.include benches/front_end_circuit.sp

.control
ac lin 41 100meg 300meg
* reflection at the board side of the dc block, source emf of 1 v
let s11 = db(2*v(rf_board)/v(rf_src) - 1)
let worst = vecmax(s11)
echo "s11_db = $&worst"
.endc
.end
