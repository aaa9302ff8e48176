*=====================================================================
* cell_loads.inc   Nominal cell with its row, column and supply loads
*=====================================================================
* Used by the ones testbench. The nominal cell
* xdut sits on row 15 with 15 more cells on its wordline, 15 more on its
* bitlines and two ring cells. The row-load cells share one bitline pair,
* which changes no load that the nominal cell sees. The rest of the array's VDDA load is a
* MIM capacitor. EN rises at 2 ns through the real control, decoder and
* wordline driver, so the erase release and the header start in the
* product's order. The erased state is the operating point at time 0.
* Needs .param islew before it.

* supply and pins
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1.9n 0 2.1n {vdd})
Ren en_drive en 1k
Rwlclk 0 wlclk 1k
Rwe 0 we 1k
Ra0 0 a0 1k
Ra1 vdd a1 1k
Ra2 vdd a2 1k
Ra3 vdd a3 1k
Ra4 vdd a4 1k

* control and wordlines
XCTRL wlclk we a0 en pre_n wlen sae wen sel0 sel0_n sel1 sel1_n erase blclr wls done rpre_n rclr vdd 0 ctrl
XDEC a1 a2 a3 a4 wlen erase vdd 0 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9
+ dec10 dec11 dec12 dec13 dec14 dec15 rowdec
XWL15 dec15 wl wls vdd 0 wldrv
XWL0 dec0 wl_other wls vdd 0 wldrv
XWLR en wlr wls vdd 0 wldrv
* wordline wires as drawn, split between VSS and VDDA (spice/array.sp)
CWL wl 0 20.3f
CWLV wl vdda 6.5f
CWLO wl_other 0 20.3f
CWLOV wl_other vdda 6.5f
CWLR wlr 0 46.7f
CWLRV wlr vdda 13.4f

* array supply
XBIAS vdd 0 ben nb hdr_bias islew={islew}
XHLOG en x y vdd 0 eni enb rel pre done ben hdr_logic
XHDR vdd 0 nb vdda eni enb rel pre done ben x y header
XCREST vdda 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* nominal cell
xdut bl blb wl vdda 0 bitcell

* row loads, their bitlines joined on one precharged pair
XROW1 blr blbr wl vdda 0 bitcell
XROW2 blr blbr wl vdda 0 bitcell
XROW3 blr blbr wl vdda 0 bitcell
XROW4 blr blbr wl vdda 0 bitcell
XROW5 blr blbr wl vdda 0 bitcell
XROW6 blr blbr wl vdda 0 bitcell
XROW7 blr blbr wl vdda 0 bitcell
XROW8 blr blbr wl vdda 0 bitcell
XROW9 blr blbr wl vdda 0 bitcell
XROW10 blr blbr wl vdda 0 bitcell
XROW11 blr blbr wl vdda 0 bitcell
XROW12 blr blbr wl vdda 0 bitcell
XROW13 blr blbr wl vdda 0 bitcell
XROW14 blr blbr wl vdda 0 bitcell
XROW15 blr blbr wl vdda 0 bitcell
XPRER blr blbr pre_n blclr vdd 0 precharge
CBLR blr 0 7.58f
CBLRV blr vdda 2.72f
CBLBR blbr 0 7.58f
CBLBRV blbr vdda 2.72f

* column loads, the other rows on one driven wordline
XCOL1 bl blb wl_other vdda 0 bitcell
XCOL2 bl blb wl_other vdda 0 bitcell
XCOL3 bl blb wl_other vdda 0 bitcell
XCOL4 bl blb wl_other vdda 0 bitcell
XCOL5 bl blb wl_other vdda 0 bitcell
XCOL6 bl blb wl_other vdda 0 bitcell
XCOL7 bl blb wl_other vdda 0 bitcell
XCOL8 bl blb wl_other vdda 0 bitcell
XCOL9 bl blb wl_other vdda 0 bitcell
XCOL10 bl blb wl_other vdda 0 bitcell
XCOL11 bl blb wl_other vdda 0 bitcell
XCOL12 bl blb wl_other vdda 0 bitcell
XCOL13 bl blb wl_other vdda 0 bitcell
XCOL14 bl blb wl_other vdda 0 bitcell
XCOL15 bl blb wl_other vdda 0 bitcell
XRING1 bl blb wlr vdda 0 dummycell
XRING2 bl blb wlr vdda 0 dummycell
CBL bl 0 7.58f
CBLV bl vdda 2.72f
CBLB blb 0 7.58f
CBLBV blb vdda 2.72f

* column periphery
XPRE bl blb pre_n blclr vdd 0 precharge
XPRE_ODD bl_odd blb_odd pre_n blclr vdd 0 precharge
XMUX bl blb bl_odd blb_odd sel0 sel0_n sel1 sel1_n pre_n dl dlb vdd 0 colmux
XSA dl dlb sae q_out vdd 0 sense_amp
XWD 0 wen dl dlb vdd 0 write_drv
