* ones.sp   One power-up of a cell with its row and column loads
*=====================================================================
.param islew=1
.include benches/cell_loads.inc
.include spice/bitcell.sp
* Gear and a largest step of 0.1 ns, a 400th of the fastest ramp, so
* that no cell near balance is decided by the step sequence
.options klu method=gear

* The run stops once VDDA passes 92 % of VDD, after the cell has decided
* and the 10 to 90 % ramp is complete.
Bsettled settled 0 V=v(vdda)-0.92*{vdd}

.control
save v(vdda) v(xdut.q) v(xdut.qb) v(settled)
stop when v(settled) > 0
tran 0.1n 400n 0 0.1n
set wr_singlescale
wrdata ones.data v(vdda) v(xdut.q) v(xdut.qb)
.endc
.end
