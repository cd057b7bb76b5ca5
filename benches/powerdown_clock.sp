isehr10 power-down supply current, clock running at 1.5 GHz
.param gr_code=16 cs_code=8 fclk=1.5g tedge=50p

* supply, pd high, reset released
vsup vdd 0 {vdd}
vpd pd 0 {vdd}
vrst rst_n 0 {vdd}

* trim words at their middle codes
vgr4 gr_trim4 0 {vdd*floor(gr_code/16)}
vgr3 gr_trim3 0 {vdd*(floor(gr_code/8) - 2*floor(gr_code/16))}
vgr2 gr_trim2 0 {vdd*(floor(gr_code/4) - 2*floor(gr_code/8))}
vgr1 gr_trim1 0 {vdd*(floor(gr_code/2) - 2*floor(gr_code/4))}
vgr0 gr_trim0 0 {vdd*(gr_code - 2*floor(gr_code/2))}
vcs3 cs_trim3 0 {vdd*floor(cs_code/8)}
vcs2 cs_trim2 0 {vdd*(floor(cs_code/4) - 2*floor(cs_code/8))}
vcs1 cs_trim1 0 {vdd*(floor(cs_code/2) - 2*floor(cs_code/4))}
vcs0 cs_trim0 0 {vdd*(cs_code - 2*floor(cs_code/2))}

* rf source at rest behind 50 ohm and the board's dc block
rrf rf_board 0 50
cboard rf_board rf_in 1n

* clock through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
rclk clk_source clk 50

xdut rf_in clk rst_n pd gr_trim4 gr_trim3 gr_trim2 gr_trim1 gr_trim0 cs_trim3 cs_trim2 cs_trim1 cs_trim0
+ if_p0 if_n0 if_p1 if_n1 if_p2 if_n2 if_p3 if_n3 if_p4 if_n4 vdd 0 isehr10

* if loads
cl_p0 if_p0 0 1p
cl_n0 if_n0 0 1p
rl0 if_p0 if_n0 10k
cl_p1 if_p1 0 1p
cl_n1 if_n1 0 1p
rl1 if_p1 if_n1 10k
cl_p2 if_p2 0 1p
cl_n2 if_n2 0 1p
rl2 if_p2 if_n2 10k
cl_p3 if_p3 0 1p
cl_n3 if_n3 0 1p
rl3 if_p3 if_n3 10k
cl_p4 if_p4 0 1p
cl_n4 if_n4 0 1p
rl4 if_p4 if_n4 10k

* KLU solves the matrix, as in the whole-circuit decks
.options method=gear reltol=1e-4 klu
.save i(vsup)
.tran 5p 30n 0 20p

* The current is the mean over two windows of 15 clock periods, printed only when the two agree within
* 2 % or 50 nA. The running clock can pump a fraction of a microampere back into the supply through the
* gate capacitance of the gated first stage, so the figure is the magnitude of the mean supply current.
.control
run
meas tran early avg i(vsup) from=10n to=20n
meas tran late avg i(vsup) from=20n to=30n
let supply_ua = -late*1e6
let idd_clock_ua = abs(supply_ua)
let drift_ua = abs(late - early)*1e6
echo "supply_ua = $&supply_ua"
echo "drift_ua = $&drift_ua"
if drift_ua <= 0.02*idd_clock_ua + 0.05
  echo "idd_clock_ua = $&idd_clock_ua"
else
  echo "the supply current is not flat"
end
.endc
.end
