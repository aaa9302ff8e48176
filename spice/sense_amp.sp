*=====================================================================
* sense_amp.sp   StrongARM sense amplifier with SR output latch
*=====================================================================
* OUTA falls when DL is above DLB. Both outputs rest high while SAE is
* low, so the latch holds the last read.

.subckt sense_amp DL DLB SAE Q VDD VSS

* tail switch
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58

* input pair
* Two 4 um fingers at 0.3 um each side. The inputs sit at VDD, so the
* first phase has little gain and the latch pair below adds as much
* offset as the input pair. Both are sized up together for about 10 to
* 12 mV sigma.
XINA  XA DL  TAIL VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.30 nf=2
+ ad=1.160 as=2.320 pd=8.58 ps=17.16
XINB  XB DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.30 nf=2
+ ad=1.160 as=2.320 pd=8.58 ps=17.16

* cross-coupled latch, NMOS as large as the input pair for offset
XLNA  OUTA OUTB XA VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.30 nf=2
+ ad=1.160 as=2.320 pd=8.58 ps=17.16
XLNB  OUTB OUTA XB VSS sky130_fd_pr__nfet_01v8 w=8.00 l=0.30 nf=2
+ ad=1.160 as=2.320 pd=8.58 ps=17.16
XLPA  OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XLPB  OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset of outputs and inner nodes while SAE is low
XRA   OUTA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XRB   OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XRXA  XA   SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XRXB  XB   SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* The PMOS of the static gates from here on are 0.18 um long, because
* one of each pair is off for the whole standby, where a 0.15 um PMOS
* leaks about 0.3 nA/um.
* Equal inverters take OUTA and OUTB, so both nodes see the same load
* whatever the latch holds. A NAND latch on OUTA and OUTB directly gave
* a 16 mV offset that followed the previous read.
XBPA  SETA OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNA  SETA OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPB  SETB OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNB  SETB OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR latch, set by SETA and reset by SETB, series PMOS at 3 x NMOS
XSPA  QI  SETB SP  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
XSPB  SP  QNI  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
XSNA  QI  SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNB  QI  QNI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPA  QNI SETA RP  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
XRPB  RP  QI   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
XRNA  QNI SETA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB  QNI QI   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter, keeps the pin load off the latch
XOP   Q QNI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XON   Q QNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends sense_amp
