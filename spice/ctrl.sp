*=====================================================================
* ctrl.sp   Macro control, input buffers and self-timing
*=====================================================================
* PRE_N rises with WLCLK, and WLEN waits for PRE_N itself, so a wordline
* can never open on a bitline that is still precharging. PRE_N falls a
* delay after WLCLK falls, once the wordline is low.
*
* A PMOS that is off with a low drain while EN is low is 0.18 um long,
* because at 0.15 um the pfet_01v8 leaks about 0.3 nA/um at tt against
* a 2 nA macro standby. PMOS that conduct in that state stay at 0.15 um.

.subckt ctrl WLCLK WE A0 EN PRE_N WLEN SAE WEN SEL0 SEL0_N SEL1 SEL1_N
+ ERASE BLCLR WLS DONE RPRE_N RCLR VDD VSS

*---------------------------------------------------------------------
* Input buffers
*---------------------------------------------------------------------
* First stages are small to load the standard cells lightly. The
* second stages drive three gates and a delay line, about 20 fF.
XPCK1 wlclk_n WLCLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNCK1 wlclk_n WLCLK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCK2 wlclk_b wlclk_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNCK2 wlclk_b wlclk_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

XPWE1 we_n WE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNWE1 we_n WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPWE2 we_b we_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNWE2 we_b we_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

XPEN1 en_n EN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEN1 en_n EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPEN2 en_b en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNEN2 en_b en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

XPA01 a0_n A0   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNA01 a0_n A0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XPA02 a0_b a0_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNA02 a0_b a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

*---------------------------------------------------------------------
* WLCLK delay line
*---------------------------------------------------------------------
* Long-channel inverters give about 0.2 ns on a falling and 0.7 ns on a
* rising output at tt, and track the logic over corners. Tap 2 holds
* PRE_N high for about 1 ns after the WLCLK fall. Tap 5 times SAE, and
* stage 4 is trimmed to 0.8 um to put SAE near 2.5 ns at tt.
XPCD1 clk_delay1 wlclk_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCD1 clk_delay1 wlclk_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCD2 clk_delay2 clk_delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCD2 clk_delay2 clk_delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCD3 clk_delay3 clk_delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCD3 clk_delay3 clk_delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCD4 clk_delay4 clk_delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCD4 clk_delay4 clk_delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCD5 clk_delay5 clk_delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNCD5 clk_delay5 clk_delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap squarers, minimum size
XPHLD hold_n     clk_delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNHLD hold_n     clk_delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSNS sense_time clk_delay5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNSNS sense_time clk_delay5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* PRE_N = WLCLK or delayed WLCLK or BLCLR
*---------------------------------------------------------------------
* hold_n rises last at the WLCLK fall, so it sits next to the output.
* The 1.5 um stack drives only the 5 fF input of the next stage.
XPPR1 precharge_nand wlclk_n   VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPPR2 precharge_nand hold_n    VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPPR3 precharge_nand blclr_off VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNPR1 precharge_nand hold_n    pre_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNPR2 pre_stack1     wlclk_n   pre_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNPR3 pre_stack2     blclr_off VSS        VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58

* two-stage driver, fanout about 4 and 7 into 130 fF of gates and wire
XPPR4 precharge_mid precharge_nand VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNPR4 precharge_mid precharge_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPPR5 PRE_N         precharge_mid  VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=4
+ ad=1.160 as=1.740 pd=9.16 ps=13.74

* The first precharge after the EN rise runs through the long pull-down
* alone, so the 32 bitlines rise over a few ns while the clamp still
* holds VDDA. Pulled up in 1 ns, they kicked VDDA by 11 to 15 mV through
* about 40 fF of bitline to VDDA wiring in the drawn core. DONE adds the
* wide stack, twice the width of the single device it replaces, once
* the supply is up.
XNPR5 PRE_N         precharge_mid  pre_fast  VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 nf=4
+ ad=1.160 as=1.160 pd=10.32 ps=10.32
XNPR6 pre_fast      DONE           VSS       VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 nf=4
+ ad=1.160 as=1.740 pd=10.32 ps=13.74
XNPRS PRE_N         precharge_mid  VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* WLEN = WLCLK and EN and PRE_N
*---------------------------------------------------------------------
* PRE_N rises last, so it sits next to the output. The stack is 2 um
* because this edge is on the wordline path.
XPWL1 wlen_n      wlclk_b VDD         VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPWL2 wlen_n      en_b    VDD         VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XPWL3 wlen_n      PRE_N   VDD         VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XNWL1 wlen_n      PRE_N   wlen_stack1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XNWL2 wlen_stack1 wlclk_b wlen_stack2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.250 as=0.250 pd=2.25 ps=2.25
XNWL3 wlen_stack2 en_b    VSS         VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58

* driver into 16 row gates of rowdec, about 100 fF
XPWL4 WLEN wlen_n VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 nf=2
+ ad=0.870 as=1.740 pd=6.58 ps=13.16
XNWL4 WLEN wlen_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 nf=2
+ ad=0.435 as=0.870 pd=3.58 ps=7.16

*---------------------------------------------------------------------
* SAE = WLCLK and not WE and delayed WLCLK
*---------------------------------------------------------------------
* sense_time rises last, so it sits next to the output
XPSA1 sae_n      wlclk_b    VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPSA2 sae_n      we_n       VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPSA3 sae_n      sense_time VDD        VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNSA1 sae_n      sense_time sae_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNSA2 sae_stack1 we_n       sae_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNSA3 sae_stack2 wlclk_b    VSS        VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58

* driver into 8 StrongARM clocks, about 55 fF
XPSA4 SAE sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.18 nf=2
+ ad=0.435 as=0.870 pd=3.58 ps=7.16
XNSA4 SAE sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

*---------------------------------------------------------------------
* WEN = WLCLK and WE
*---------------------------------------------------------------------
* near minimum, into the 5 fF driver input
XPWN1 wen_n     wlclk_b VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPWN2 wen_n     we_b    VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNWN1 wen_n     wlclk_b wen_stack VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1
+ ad=0.290 as=0.125 pd=2.58 ps=1.25
XNWN2 wen_stack we_b    VSS       VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1
+ ad=0.125 as=0.290 pd=1.25 ps=2.58

* driver into 8 write drivers, about 55 fF
XPWN3 WEN wen_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.18 nf=2
+ ad=0.435 as=0.870 pd=3.58 ps=7.16
XNWN3 WEN wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

*---------------------------------------------------------------------
* Column select
*---------------------------------------------------------------------
* each driver feeds 8 transmission-gate pairs, about 40 fF
XPS0  SEL0   a0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNS0  SEL0   a0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPS1N SEL1_N a0_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNS1N SEL1_N a0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPS1  SEL1   a0_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNS1  SEL1   a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XPS0N SEL0_N a0_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNS0N SEL0_N a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

*---------------------------------------------------------------------
* ERASE
*---------------------------------------------------------------------
* driver into 16 row gates of rowdec, about 70 fF
XPER ERASE en_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.18 nf=2
+ ad=0.435 as=0.870 pd=3.58 ps=7.16
XNER ERASE en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58

*---------------------------------------------------------------------
* BLCLR = not EN or not delayed EN
*---------------------------------------------------------------------
* BLCLR rises with the EN fall and falls about 5 ns after the EN rise,
* after the slow erase release of the wordlines, because precharge must
* not reach a cell through a wordline that is still high.
XPED1 en_delay1 en_b      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED1 en_delay1 en_b      VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED2 en_delay2 en_delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED2 en_delay2 en_delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED3 en_delay3 en_delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED3 en_delay3 en_delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED4 en_delay4 en_delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED4 en_delay4 en_delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED5 en_delay5 en_delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED5 en_delay5 en_delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* four more stages, 1.4 um long, for the wide WLS device. With the drawn
* wordlines (26.8 fF and 103 fF to VDDA in all) the fall through XWLW
* takes about 4.5 ns at sf_hot; at 1.0 um the wide device came on while
* they were still 0.2 V up and kicked VDDA 5.7 mV below VSS.
XPED6 en_delay6 en_delay5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED6 en_delay6 en_delay5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED7 en_delay7 en_delay6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED7 en_delay7 en_delay6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED8 en_delay8 en_delay7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED8 en_delay8 en_delay7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED9 en_delay9 en_delay8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED9 en_delay9 en_delay8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* squarer, minimum size
XPEDL en_later en_delay9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEDL en_later en_delay9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* two more stages, so that BLCLR falls after the wide WLS device is on
XPED10 en_delay10 en_delay9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED10 en_delay10 en_delay9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPED11 en_delay11 en_delay10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNED11 en_delay11 en_delay10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPEDB en_last en_delay11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEDB en_last en_delay11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate and inverter near minimum, BLCLR has no tight edge
XPBC1 blclr_nand  en_b       VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBC2 blclr_nand  en_last    VDD         VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBC1 blclr_nand  en_last    blclr_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNBC2 blclr_stack en_b       VSS         VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPBC3 blclr_n     blclr_nand VDD         VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNBC3 blclr_n     blclr_nand VSS         VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* driver into 32 bitline pull-downs, about 30 fF
XPBC4 BLCLR blclr_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 nf=1
+ ad=0.580 as=0.580 pd=4.58 ps=4.58
XNBC4 BLCLR blclr_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58

* PRE_N waits for BLCLR itself to fall, so precharge never fights the
* pull-downs at the EN rise. N is wider than P to switch near 0.6 V.
XPBC5 blclr_off BLCLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XNBC5 blclr_off BLCLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

*---------------------------------------------------------------------
* Ring column bitlines
*---------------------------------------------------------------------
* The ring columns share the row wordlines. Their bitlines stay at VSS
* until DONE, so those cells power up as they were erased and add no
* late decisions to the ramp, then they are precharged with the data
* columns, so an access leaves them floating and draws no current from
* VDDA through a ring cell. RPRE_N = not (DONE and not PRE_N), and
* RCLR = not (DONE and not BLCLR). Each drives two precharge cells.
XPRP1 RPRE_N precharge_mid VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPRP2 RPRE_N DONE          VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNRP1 RPRE_N precharge_mid rpre_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNRP2 rpre_stack DONE      VSS        VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26

XPRC1 RCLR   blclr_off     VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPRC2 RCLR   DONE          VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNRC1 RCLR   blclr_off     rclr_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNRC2 rclr_stack DONE      VSS        VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26

*---------------------------------------------------------------------
* Wordline source WLS
*---------------------------------------------------------------------
* At the erase release all 16 wordlines fall together. Through the
* minimum device alone they take 2 to 5 ns, so the charge that the
* access gates inject into the floating storage nodes reaches VDDA
* slowly enough for the clamp to hold it. A fast fall kicked VDDA
* 20 mV below VSS at tt. The wide device takes over with en_later,
* once the wordlines are low, and carries
* the single wordline of a cycle.
XWLW WLS VDD     VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XWLF WLS en_later VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2
+ ad=0.870 as=1.740 pd=7.16 ps=14.32

*---------------------------------------------------------------------
* Wire estimates
*---------------------------------------------------------------------
* 0.15 fF/um, across the column periphery and out to rowdec
CWPRE   PRE_N  VSS 18f
CWSAE   SAE    VSS 11f
CWWEN   WEN    VSS 11f
CWSEL0  SEL0   VSS 11f
CWSEL0N SEL0_N VSS 11f
CWSEL1  SEL1   VSS 11f
CWSEL1N SEL1_N VSS 11f
CWBLCLR BLCLR  VSS 11f
CWERASE ERASE  VSS 5f
CWWLS   WLS    VSS 5f
CWWLEN  WLEN   VSS 5f
CWDONE  DONE   VSS 5f
CWRPRE  RPRE_N VSS 5f
CWRCLR  RCLR   VSS 5f

.ends ctrl
