*=====================================================================
* hdr_logic.sp   Enable, release and ramp-done gates of the header
*=====================================================================

.subckt hdr_logic EN X Y VDD VSS ENI ENB REL PRE DONE BEN

*---------------------------------------------------------------------
* enable buffer
*---------------------------------------------------------------------
* ENI pull-up at L 0.18, because at 0.15 it leaks 0.3 nA/um in standby
XEN1P ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN1N ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* release and pre-slew enable
*---------------------------------------------------------------------
* minimum logic
XXIP XN  X   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XXIN XN  X   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* REL = EN and X
XRLP1 RA  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XRLP2 REL XN  RA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XRLN1 REL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XRLN2 REL XN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

XPRP PRE REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPRN PRE REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* ramp done
*---------------------------------------------------------------------
XYIP YN  Y   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XYIN YN  Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* DONE = EN and Y
XDNP1 DA   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XDNP2 DONE YN  DA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XDNN1 DONE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNN2 DONE YN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* BEN = EN and not Y
XBNP1 BA  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNP2 BEN Y   BA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XBNN1 BEN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XBNN2 BEN Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42


.ends hdr_logic
