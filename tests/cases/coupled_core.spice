* coupled_core.spice   Capacitors of one cell of a flat extracted core
* Written for the coupling listing's tests. Cell xc5_5 is balanced except
* for 3 aF more from Q to VDDA, 9 aF more from QB to VSS, and its
* neighbours: Q couples 20 aF to the QB of the cell on its left and QB
* 19 aF to the Q of the cell on its right.

.subckt core bl4 blb4 bl5 blb5 bl6 blb6 wl5 vdda vss
C0 xc5_5_q vdda 0.103f
C1 xc5_5_qb vdda 0.100f
C2 xc5_5_q bl5 0.050f
C3 xc5_5_qb blb5 5.0e-17
C4 xc5_5_q xc5_4_qb 0.020f
C5 xc5_5_qb xc5_6_q 19a
C6 xc5_5_q vss 0.800f $ wiring
C7 xc5_5_qb vss 0.809f
C8 xc5_5_q xc5_5_qb 0.040f
C9 xc5_5_q wl5 0.030f
C10 xc5_5_qb wl5 0.030f
C11 xc5_5_q bl4 0.004f
C12 xc5_5_qb blb6 0.004f
.ends core
