isehr10 power-down supply current, clock stopped
.param gr_code=16 cs_code=8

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

* clock stopped low
vclk clk 0 0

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

.options method=gear reltol=1e-4
.save i(vsup)
.tran 10n 1u 0 50n

* The current is the mean over two windows of 250 ns. It is printed only when the two agree within
* 2 % or 1 nA, so a current that is still moving gives no value and fails its row.
.control
run
meas tran early avg i(vsup) from=500n to=750n
meas tran late avg i(vsup) from=750n to=1u
let idd_ua = -late*1e6
let drift_ua = abs(late - early)*1e6
echo "drift_ua = $&drift_ua"
if drift_ua <= 0.02*abs(idd_ua) + 1e-3
  echo "idd_ua = $&idd_ua"
else
  echo "the supply current is not flat"
end
.endc
.end
