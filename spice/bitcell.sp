*=====================================================================
* bitcell.sp   Point-symmetric 6T PUF cell
*=====================================================================
* Q is the stored bit and faces BL. Both halves are drawn alike, so the
* start-up value follows device mismatch alone. Diffusion is 0.29 um long
* past each contact, and the storage nodes share one contact with the
* access device.

.subckt bitcell BL BLB WL VDDA VSS

* pull-up pair, minimum area for the largest mismatch and a weak write load
XPUL Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUR QB Q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down pair, 1.5 x the access width for a read-stable cell ratio
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.186 as=0.186 pd=1.86 ps=1.86
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1
+ ad=0.186 as=0.186 pd=1.86 ps=1.86

* access pair, minimum width to keep the read disturb low
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.061 as=0.061 pd=0.71 ps=0.71
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.061 as=0.061 pd=0.71 ps=0.71

* storage node wiring, equal on both sides
CQ  Q  VSS 0.25f
CQB QB VSS 0.25f

.ends bitcell
