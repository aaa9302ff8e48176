*=====================================================================
* write_drv.sp   Write driver, pulls one data line low
*=====================================================================

.subckt write_drv D WEN DL DLB VDD VSS

* data inverter, PMOS 0.18 um long against standby leakage
XIP   DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN   DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* DLB pull-down for D = 1, WEN device next to the line so D edges stay off it
XWB   DLB WEN SB VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XDB   SB  D   VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58

* DL pull-down for D = 0
XWA   DL  WEN SA VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XDA   SA  DN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58

.ends write_drv
