* neighbours_core.spice   Nominal cell xc15_14 and its four neighbours, flat
* Written for the neighbour finder's tests. Each cell is its two pull-ups
* and, for the ring cells, their access devices on bl14 and WLR. Q of
* xc15_14 couples 28 aF to the Q of the cell below and 12 aF to the Q of
* the cell on its left; QB couples 18 aF to the QB of the ring cell above
* (net_a2) and 12 aF to the QB of the cell on its right. The ring cell
* below the array (net_b1, net_b2) couples to nothing of the nominal cell.

.subckt core bl13 blb13 bl14 blb14 bl15 blb15 wl14 wl15 wlr vdda vss
X0 vdda xc15_14_qb xc15_14_q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 xc15_14_qb xc15_14_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 xc14_14_q xc14_14_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 vdda xc14_14_q xc14_14_qb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 xc15_13_q xc15_13_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 xc15_13_qb xc15_13_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 xc15_15_q xc15_15_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 vdda xc15_15_q xc15_15_qb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 net_a1 net_a2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 net_a2 net_a1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 bl14 wlr net_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 blb14 wlr net_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 vdda net_b2 net_b1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 net_b2 net_b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X14 net_b1 wlr bl14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 blb14 wlr net_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 xc15_14_q xc14_14_q 28a
C1 xc15_14_q xc15_13_q 12a
C2 xc15_14_qb net_a2 18a
C3 xc15_14_qb xc15_15_qb 12a
C4 xc15_14_q vdda 0.2f
C5 xc15_14_qb vdda 0.2f
C6 net_b1 vdda 0.2f
.ends core
