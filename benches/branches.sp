isehr10 front end, branch gains
.param gr_code=16 cs_code=8
.include benches/front_end_circuit.sp

* current injected into each branch output pair for its output resistance
iout_a a_n a_p dc 0 ac 0
iout_b b_n b_p dc 0 ac 0

.control
op
let idd_ma = -i(vsup)*1e3
let ics_ma = @n.xlna.xcs.nsg13_lv_nmos[ids]*1e3
let ia_ma = @n.xa.xmp.nsg13_lv_pmos[ids]*1e3
let ib_ma = @n.xb.xmp.nsg13_lv_pmos[ids]*1e3
let level_a = v(a_p)
let level_b = v(b_p)
echo "idd_ma = $&idd_ma"
echo "ics_ma = $&ics_ma"
echo "ia_ma = $&ia_ma"
echo "ib_ma = $&ib_ma"
echo "level_a_v = $&level_a"
echo "level_b_v = $&level_b"

* gains at 200 MHz and b over a at 1, 3, 5 and 7 times 200 MHz
ac lin 7 200meg 1400meg
let branch_a = v(a_p) - v(a_n)
let ratio = (v(b_p) - v(b_n))/branch_a
let magnitude = mag(ratio)
let phase = cph(ratio)*180/pi
let delay = -phase/(360*frequency)*1e12
let gain_a = db(branch_a/v(rf_in))
let gain_lna = db((v(lna_p) - v(lna_n))/v(rf_in))
let common = db((v(lna_p) + v(lna_n))/(v(lna_p) - v(lna_n)))
let gain_a_200 = gain_a[0]
let gain_lna_200 = gain_lna[0]
let common_200 = common[0]
echo "gain_a_db = $&gain_a_200"
echo "lna_gain_db = $&gain_lna_200"
echo "lna_cm_db = $&common_200"
foreach index 0 2 4 6
  let point = $index
  let megahertz = frequency[point]/1e6
  let value = magnitude[point]
  echo "ratio_ba_$&megahertz = $&value"
  let value = phase[point]
  echo "phase_ba_deg_$&megahertz = $&value"
  let value = delay[point]
  echo "delay_ba_ps_$&megahertz = $&value"
end

* output resistance at 1 kHz, where the 1 nF path capacitors are open
alter vrf ac = 0
alter iout_a ac = 1
alter iout_b ac = 1
ac lin 1 1k 1k
let r_out_a = mag(v(a_p) - v(a_n))/2
let r_out_b = mag(v(b_p) - v(b_n))/2
echo "r_out_a_ohm = $&r_out_a"
echo "r_out_b_ohm = $&r_out_b"
.endc
.end
