*=====================================================================
* header.sp   Slew-controlled PMOS header, devices on G and VDDA
*=====================================================================
* Long-channel devices are avoided on any node that can float: the kit
* model lets such a node run to several volts. Current limits are poly
* resistors, placed on the side of the node that must not be kicked.
* The gates that drive ENI, ENB, REL, PRE, DONE and BEN are in
* hdr_logic, so this part is drawn with the array.

.subckt header VDD VSS NB VDDA ENI ENB REL PRE DONE BEN X Y

*---------------------------------------------------------------------
* switch and Miller capacitor
*---------------------------------------------------------------------
* switch, 12 mV droop for 30 uA over 1 ns, L 0.18 for low off leakage
XSW VDDA G VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 nf=4
+ ad=0.870 as=1.160 pd=9.16 ps=12.32
* Cm, 60 ns ramp at tt with Is of 2.9 uA
XCM G VDDA sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* VDDA reservoir, about 1.8 pF beside the array's own 1.3 pF. Cells that
* resolve late in the ramp, and a write, draw charge faster than the
* switch can answer at its low plateau current.
XRES VDDA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load of G as drawn in the core (29.9 fF extracted, against the
* 5 fF first estimate), from the control group to the switch and Cm
CWG G VSS 29.9f

* starve mirror, half the diode in hdr_bias at islew 1, L 2 to match
* it and to hold its current as G moves
XSTV G NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0 nf=4
+ ad=0.290 as=0.435 pd=3.16 ps=4.74

* gate pull-up while EN is low, minimum size
XGUP G ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate hold once the ramp is done. The resistor limits the pull to
* about 3 uA, close to Is, so VDDA sees no step through Cm when the
* bias is cut. It sits on the G side, so closing DONE discharges only
* the small node GD and draws no step of charge from G.
XRHLD G  GD   VSS sky130_fd_pr__res_high_po w=0.35 l=150
XGDS  GD DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* clamp
*---------------------------------------------------------------------
* 50 ohm, so the pre-slew current through Cm moves VDDA by under 0.5 mV
XCLP VDDA CL VSS VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=6
+ ad=1.740 as=2.320 pd=13.74 ps=18.32

* CL rises fast and falls through 120 kohm, so the clamp lets go of
* VDDA over a few ns and its channel charge drains to VSS.
XCLDP CL REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XRCL  CL CS  VSS sky130_fd_pr__res_high_po w=0.35 l=120
XCLDN CS REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* pre-slew
*---------------------------------------------------------------------
* about 7 uA from G, limited by the resistor on the G side
XRPRE G   PA  VSS sky130_fd_pr__res_high_po w=0.35 l=200
XPS1 PA  PRE PB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.061 pd=1.42 ps=0.71
XPS2 PB  ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.061 as=0.122 pd=0.71 ps=1.42

* replica diode, switch size, stops G at the edge of conduction
XRPS RS  REL VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 nf=4
+ ad=0.870 as=1.160 pd=9.16 ps=12.32
XRPD G   G   RS  VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 nf=4
+ ad=0.870 as=1.160 pd=9.16 ps=12.32

* edge detector, switch size. X trips at about 3 uA (0.8 V on
* 290 kohm), below the replica diode current, and then holds itself
* because PRE opens the pull-down.
XDTP X   G   VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 nf=4
+ ad=0.870 as=1.160 pd=9.16 ps=12.32
XRDET X  XA  VSS sky130_fd_pr__res_high_po w=0.35 l=300
XDTS XA  PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* ramp done
*---------------------------------------------------------------------
* The replica on G and a matched reference with its gate at VSS (ENB
* while EN is high) compare their currents through a 2:1 NMOS mirror.
* Y rises once the replica carries half the reference's full-drive
* current. Both sides move with the PMOS corner, supply and temperature
* alike, so BEN falls with G at 79 to 271 mV over the 24 crossings of
* the specification's ranges, mismatch sigma 11 to 13 mV at ss, 1.6 V
* (header_tb, make done-crossings): above the tail where the starve
* device leaves G, and below G at t_ready of the 20 ns ramp at 1.95 V
* (doc/failures.rst 9.1 and 9.3). The replica is 0.42/2, a small load
* on G; the reference matches it, and draws 3 to 8 uA until DONE.
XDRP Y   G   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRF YM  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* mirror of 0.84/2 units, two in the diode and one at Y, as single
* devices so that the schematic and the extraction agree; the units'
* area holds the trip's mismatch to the sigma above
XDMD1 YM  YM  YS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2.0 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XDMD2 YM  YM  YS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2.0 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XDMO1 Y   YM  YS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2.0 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* the mirror's common source, cut through BEN once Y has risen, so that
* Y then holds high on the replica alone and the reference stops; twice
* minimum, for a drop of a few mV that both sides share
XDRN YS  BEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
* Y held low while EN is low, minimum size
XDRR Y   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends header
