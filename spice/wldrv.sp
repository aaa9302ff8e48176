*=====================================================================
* wldrv.sp   Wordline driver, one row
*=====================================================================
* IN is the active-low decoder output (DEC from rowdec), so WL is high
* while IN is low. The pull-down returns to WLS, the wordline source
* that ctrl shares among the 16 drivers. The wordline wire belongs to
* the array.

.subckt wldrv IN WL WLS VDD VSS

* Output inverter, P twice N for equal edges into 36 access gates. The
* PMOS keeps 0.15 um because it conducts in erase standby, when every
* wordline is high.
XP WL IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=2
+ ad=0.435 as=0.870 pd=3.58 ps=7.16
XN WL IN WLS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends wldrv
