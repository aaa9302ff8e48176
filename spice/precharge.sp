*=====================================================================
* precharge.sp   Bitline precharge, equaliser and erase pull-down
*=====================================================================
* ERASE and a low PRE_N are never asserted together, so the pull-ups
* and the erase pull-downs never fight.

.subckt precharge BL BLB PRE_N ERASE VDD VSS

* precharge pair
* Minimum width, because the PRE_N rise couples through the gate overlap
* and lifts the floating lines above VDD. A line still recovers from VSS
* in a fraction of the 9.5 ns precharge phase at ss_cold. L is 0.18 um
* because both devices are off across the erased lines in standby, where
* the kit's 0.15 um PMOS leaks about 0.3 nA/um.
XPBL  BL  PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* equaliser, minimum width, only removes the last residue
XEQ   BL  PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* erase pull-downs, minimum width because erase lasts hundreds of ns
XNBL  BL  ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNBLB BLB ERASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
