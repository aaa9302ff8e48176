* schematic_core.spice   A core kept as instances of its leaf cell
* Written for the device finder's tests in the form of spice/core.sp.

.subckt core_bitcell BL BLB WL VDDA VSS
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends core_bitcell

.subckt core_dummycell BL BLB WL VDDA VSS
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends core_dummycell

.subckt core BL0 BLB0 BL14 BLB14 WL0 WL15 WLR VDDA VSS
XC0_0 BL0 BLB0 WL0 VDDA VSS core_bitcell
XC15_14 BL14 BLB14 WL15 VDDA VSS core_bitcell
XRT0 BL0 BLB0 WLR VDDA VSS core_dummycell
.ends core
