*=====================================================================
* hdr_bias.sp   Array header starve current reference
*=====================================================================
* The branch current is set by the poly resistor alone, so there is a
* single operating point and no start-up circuit. islew scales the
* mirror diode's W/L by 1/islew, so the starve current and the ramp rate
* scale with it while the reference branch stays as it is. The diode
* narrows to the minimum width first and then lengthens, which keeps its
* gate area, and so the settling of NB, no larger than at islew 1.
* NB charges from VSS at each EN rise and must settle before the clamp
* lets go: the branch current sets how fast it gets there, so it is
* four times the first cut's 1.4 uA, and the diode has four fingers of
* the first cut's one, for the same starve current at each islew.

.subckt hdr_bias VDD VSS EN NB islew=1

* enable inverter, minimum size
XINP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XINN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* branch cut, L 0.18 for low off leakage
XCUT TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference, about 5.6 uA at 1.8 V, 27 C. At 1.4 uA NB was still below
* 80 % of its final value at the clamp release at islew 20, so the ramp
* kept a floor of about 23 ns at ss_cold that no islew could lower.
XRREF TOP NB VSS sky130_fd_pr__res_high_po w=0.35 l=190

* mirror diode, twice the starve device in the header at islew 1, L 2
* at islew 1 to match it. Four fingers, each as wide as the first cut's
* single one, so the starve current at each islew and the width effect
* on the threshold stay as they were; at the kit's longest 20.2 um,
* islew is 24.
.param diode_w = {max(1.0/islew, 0.42)}
.param diode_l = {2.0*islew*diode_w}
XDIO NB NB VSS VSS sky130_fd_pr__nfet_01v8 w={4*diode_w} l={diode_l} nf=4
+ ad={0.58*diode_w} as={0.87*diode_w} pd={4*diode_w+1.16} ps={6*diode_w+1.74}

* NB falls through a resistor once cut, so the starve current fades
* over a few ns instead of kicking the header gate through its overlap
XROFF NB  OFF VSS sky130_fd_pr__res_high_po w=0.35 l=100
XOFF  OFF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hdr_bias
