*=====================================================================
* hdr_bias.sp   Array header starve current reference
*=====================================================================
* The branch current is set by the poly resistor alone, so there is a
* single operating point and no start-up circuit. islew scales the
* mirror diode's W/L by 1/islew, so the starve current and the ramp rate
* scale with it while the reference branch stays as it is. The diode
* narrows to the minimum width first and then lengthens, which keeps its
* gate area, and so the settling of NB, no larger than at islew 1.

.subckt hdr_bias VDD VSS EN NB islew=1

* enable inverter, minimum size
XINP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XINN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* branch cut, L 0.18 for low off leakage
XCUT TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference, about 1.4 uA at 1.8 V, 27 C
XRREF TOP NB VSS sky130_fd_pr__res_high_po w=0.35 l=760

* mirror diode, half the starve device in the header at islew 1
.param diode_w = {max(1.0/islew, 0.42)}
.param diode_l = {2.0*islew*diode_w}
XDIO NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={diode_w} l={diode_l} nf=1
+ ad={0.29*diode_w} as={0.29*diode_w} pd={2*diode_w+0.58} ps={2*diode_w+0.58}

* NB falls through a resistor once cut, so the starve current fades
* over a few ns instead of kicking the header gate through its overlap
XROFF NB  OFF VSS sky130_fd_pr__res_high_po w=0.35 l=100
XOFF  OFF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hdr_bias
