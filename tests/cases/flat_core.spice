* flat_core.spice   Two cells of a core, flattened and renumbered
* Written for the device finder's tests in the form that an extraction
* gives: devices numbered in drawing order, nets named x_net.

.subckt core bl14 blb14 bl15 blb15 wl15 vdda vss
X0 xc15_14_q xc15_14_qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 xc15_14_qb xc15_14_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X2 vdda xc15_14_qb xc15_14_q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 xc15_14_qb xc15_14_q vdda vdda
+ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 bl14 wl15 xc15_14_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 blb14 wl15 xc15_14_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 xc15_15_q xc15_15_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 xc15_15_qb xc15_15_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 xc15_15_q xc15_15_qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X9 xc15_15_qb xc15_15_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X10 bl15 wl15 xc15_15_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 blb15 wl15 xc15_15_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 xc15_14_q vss 0.31f $ wiring
C1 xc15_14_qb vss 0.30f
.ends core
