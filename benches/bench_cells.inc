*=====================================================================
* bench_cells.inc   Testbench driver and load cells
*=====================================================================
* Stand-ins for the standard cells around the macro, built from kit
* devices at the size of a unit inverter.

.subckt bench_inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends bench_inverter
