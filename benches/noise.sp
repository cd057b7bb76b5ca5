isehr10 front end, noise figure
.param gr_code=16 cs_code=8
.include benches/front_end_circuit.sp

* known answer: an rppd beside a plain resistor of nearly the same value, each fed through 1 gohm
vknown known 0 dc 0 ac 1
rfeed_rppd known rppd_node 1g
xrppd rppd_node 0 0 rppd w=1u l=10u b=0 m=1
rfeed_plain known plain_node 1g
rplain plain_node 0 2.6k

* ngspice has no periodic noise analysis. This .noise of the lna and branch a at 200 MHz, with the
* switch array held as its rf load, is an estimate of the clocked chain's noise, not a measurement.
.control
noise v(a_p,a_n) vrf lin 1 200meg 200meg 1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(factor)
let cg_load = onoise_n.xlna.xrcg.nr1*1e9
set nf_value = "$&nf"
set cg_load_value = "$&cg_load"

* each resistor's noise over 4kTR, rppd against the plain resistor
noise v(rppd_node,plain_node) vknown lin 1 200meg 200meg 1
let psd_ratio = (onoise_n.xrppd.nr1/onoise_rplain)^2
set psd_ratio_value = "$&psd_ratio"
ac lin 1 1meg 1meg
let rppd_noise_ratio = $psd_ratio_value*mag(v(plain_node))/mag(v(rppd_node))
let nf = $nf_value
let cg_load = $cg_load_value

* an rppd without thermal noise makes the noise figure meaningless, so it fails then
if (rppd_noise_ratio < 0.8) | (rppd_noise_ratio > 1.25) | (cg_load = 0)
  let nf = 99
end
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "cg_load_noise_nv = $&cg_load"
echo "nf_db = $&nf"
.endc
.end
