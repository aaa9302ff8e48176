*=====================================================================
* dummycell.sp   Edge ring cell, erased with the array
*=====================================================================
* Drawn and wired as the bitcell, so the edge cells of the array see
* interior surroundings on every side. The ring is erased with the
* array while EN is low: ring rows through WLR, ring columns through
* the row wordlines onto bitlines tied to VSS. A ring that kept a
* stored 1 would run the next ramp ahead of the first.

.subckt dummycell BL BLB WL VDDA VSS

* pull-up pair, as the bitcell
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down pair, as the bitcell
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.186 as=0.186 pd=1.86 ps=1.86
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.186 as=0.186 pd=1.86 ps=1.86

* access pair, as the bitcell
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.061 as=0.061 pd=0.71 ps=0.71
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.061 as=0.061 pd=0.71 ps=0.71

CQ  Q  VSS 0.25f
CQB QB VSS 0.25f

.ends dummycell
