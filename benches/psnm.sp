* psnm.sp   Hold butterfly of one cell from two forced-node sweeps
*=====================================================================
* Each storage node is forced in turn through a 1 ohm resistor while
* the other forcing path is opened to 1 Tohm, so both curves come from
* the same cell and the same mismatch draw. Hold: WL low, bitlines at VDD.
.include spice/bitcell.sp

* supply and hold bias
Vdd vdd 0 {vdd}
Vwl wl 0 0
Rbl vdd bl 1k
Rblb vdd blb 1k

* cell
xdut bl blb wl vdd 0 bitcell

* forcing paths
Vforce_qb force_qb 0 0
Rforce_qb force_qb xdut.qb 1
Vforce_q force_q 0 0
Rforce_q force_q xdut.q 1e12

.control
save v(xdut.q) v(xdut.qb) v(vdd)
set wr_singlescale
op
let top = v(vdd)
set supply = $&top
dc Vforce_qb 0 $supply 2m
wrdata psnm_q.data v(xdut.q)
alter Rforce_qb = 1e12
alter Rforce_q = 1
dc Vforce_q 0 $supply 2m
wrdata psnm_qb.data v(xdut.qb)
.endc
.end
