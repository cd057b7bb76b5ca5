isehr10 bias start-up
.param ramp=10n gr_code=16 cs_code=8

* supply and trim words ramp together from 0
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgr4 gr_trim4 0 pwl(0 0 {ramp} {vdd*floor(gr_code/16)})
vgr3 gr_trim3 0 pwl(0 0 {ramp} {vdd*(floor(gr_code/8) - 2*floor(gr_code/16))})
vgr2 gr_trim2 0 pwl(0 0 {ramp} {vdd*(floor(gr_code/4) - 2*floor(gr_code/8))})
vgr1 gr_trim1 0 pwl(0 0 {ramp} {vdd*(floor(gr_code/2) - 2*floor(gr_code/4))})
vgr0 gr_trim0 0 pwl(0 0 {ramp} {vdd*(gr_code - 2*floor(gr_code/2))})
vcs3 cs_trim3 0 pwl(0 0 {ramp} {vdd*floor(cs_code/8)})
vcs2 cs_trim2 0 pwl(0 0 {ramp} {vdd*(floor(cs_code/4) - 2*floor(cs_code/8))})
vcs1 cs_trim1 0 pwl(0 0 {ramp} {vdd*(floor(cs_code/2) - 2*floor(cs_code/4))})
vcs0 cs_trim0 0 pwl(0 0 {ramp} {vdd*(cs_code - 2*floor(cs_code/2))})

* bias with its loads
rrf rf_src rf_board 50
cboard rf_board rf_in 1n
vrf rf_src 0 0
vpd pd 0 0
xbias gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0 pd rf_in
+ cg_bias cs_bias ac_bias b_bias fast vdd 0 bias
xlna rf_in lna_p lna_n cg_bias cs_bias fast vdd 0 lna
xa lna_p lna_n ac_bias a_p a_n vdd 0 amp pair=1 load=1 lift=17
xb lna_p lna_n b_bias b_p b_n vdd 0 amp pair=3.236 load=1.95 lift=1
xc lna_p lna_n ac_bias c_p c_n vdd 0 amp pair=1 load=1 lift=17
cw_lna_p lna_p 0 40f
cw_lna_n lna_n 0 40f

* 10 us past the ramp, five times the allowed settling time
.options method=gear reltol=1e-4
.save v(vdd) @n.xbias.xm1.nsg13_lv_nmos[ids]
.tran 1n {ramp + 10u} 0 20n

* The multiplier also has a stable state at leakage current, where its own final value would
* pass. The run therefore fails unless the final current is between 20 and 100 uA. The live
* current is 50 uA at typical, 31 to 50 uA at the four sign-off corners and 40 to 69 uA at the
* crossings of process, supply, temperature and resistor corner, while the state at rest
* carries under 1 nA.
.control
run
let reference = @n.xbias.xm1.nsg13_lv_nmos[ids]
let last = length(reference) - 1
let final = reference[last]
let supply = v(vdd)
let ramp_end = vecmax((supply lt 0.999*supply[last])*time)
let outside = (abs(reference/final - 1) gt 0.02)*time
let settle = vecmax(outside) - ramp_end
if settle < 0
  let settle = 0
end
let iref_ua = final*1e6
if (iref_ua < 20) | (iref_ua > 100)
  let settle = time[last] - ramp_end
end
let settle_us = settle*1e6
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
.endc
.end
