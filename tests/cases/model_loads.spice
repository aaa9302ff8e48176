* capacitors on WL15, BL14 and the nominal cell's nodes, a device that is
* no capacitor, and a second subcircuit that must not count
.subckt core BL14 BLB14 WL15 VDDA VSS
Cw1 BL14 WL15 2.0e-15
Cw2 WL15 VSS 5.0e-15
Cw3 BLB14 VDDA 1.0e-15
Cw4 xc15_14_q VDDA 0.25e-15
Cw5 VDDA xc15_14_qb 0.5e-15
X1 BL14 WL15 Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends core
.subckt other WL15 VSS
C9 WL15 VSS 1e-12
.ends other
