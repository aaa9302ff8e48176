* ones.sp   One power-up of a cell with its row and column loads
*=====================================================================
.param islew=1
.include benches/cell_loads.inc
.include spice/bitcell.sp
* Gear and a largest step of 0.1 ns, a 400th of the fastest ramp, so
* that no cell near balance is decided by the step sequence
.options klu method=gear

* The run stops once the cell has decided, with Q and QB apart by 60 % of
* VDDA and VDDA past a third of VDD. A latch that far apart at that
* supply only follows VDDA up, and the rest of the ramp costs a quarter
* of the run.
Bdecided decided 0 V=min(abs(v(xdut.q)-v(xdut.qb))-0.6*v(vdda), v(vdda)-{vdd}/3)

.control
save v(vdda) v(xdut.q) v(xdut.qb) v(decided)
stop when v(decided) > 0
tran 0.1n 400n 0 0.1n
set wr_singlescale
wrdata ones.data v(vdda) v(xdut.q) v(xdut.qb)
.endc
.end
