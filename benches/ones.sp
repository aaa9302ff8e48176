* ones.sp   One power-up of a cell with its row and column loads
*=====================================================================
.param islew=1
.include benches/cell_loads.inc
.include spice/bitcell.sp
.options klu

.control
save v(vdda) v(xdut.q) v(xdut.qb)
tran 0.1n 250n 0 0.5n
set wr_singlescale
wrdata ones.data v(vdda) v(xdut.q) v(xdut.qb)
.endc
.end
