*=====================================================================
* colmux.sp   Two-to-one CMOS column mux with data-line precharge
*=====================================================================

.subckt colmux BL0 BLB0 BL1 BLB1 SEL0 SEL0_N SEL1 SEL1_N PRE_N DL DLB VDD VSS

* column 0 transmission gates, NMOS wide for a low write path, PMOS passes the high level
XN0   BL0  SEL0   DL  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XP0   BL0  SEL0_N DL  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0B  BLB0 SEL0   DLB VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XP0B  BLB0 SEL0_N DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* column 1 transmission gates, same as column 0
XN1   BL1  SEL1   DL  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XP1   BL1  SEL1_N DL  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1B  BLB1 SEL1   DLB VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XP1B  BLB1 SEL1_N DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* data-line precharge, minimum width to limit the PRE_N kick above VDD,
* 0.18 um long against leakage into the erased lines in standby
XPDL  DL  PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPDLB DLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* data-line equaliser
XEQ   DL  PRE_N DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* data lines to the sense amplifier and write driver, about 15 um (wire estimate)
CDL   DL  VSS 3f
CDLB  DLB VSS 3f

.ends colmux
