*=====================================================================
* rowdec.sp   Row decoder with erase override
*=====================================================================
* DEC outputs are active low: DECk is low while A[4:1] = k and WLEN is
* high, or while ERASE is high. Row k is selected with A1 as the LSB.
*
* Every PMOS is 0.18 um long to keep the leakage in erase standby low,
* since the pfet_01v8 at 0.15 um leaks about 0.3 nA/um at tt.

.subckt rowdec A1 A2 A3 A4 WLEN ERASE VDD VSS
+ DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7
+ DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15

*---------------------------------------------------------------------
* Address complements
*---------------------------------------------------------------------
* each feeds two predecode gates
XPADR1 a1_n A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNADR1 a1_n A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPADR2 a2_n A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNADR2 a2_n A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPADR3 a3_n A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNADR3 a3_n A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPADR4 a4_n A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNADR4 a4_n A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

*---------------------------------------------------------------------
* Predecode, A1 A2 and A3 A4
*---------------------------------------------------------------------
* Addresses settle while WLCLK is low, so the gates are small. Each
* inverter drives four rows and 35 um of wire, about 20 fF, and the
* CW capacitors are the wire estimates.

* p12_0
XPp12_0A p12_0_n a1_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp12_0B p12_0_n a2_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp12_0A p12_0_n a1_n    p12_0_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp12_0B p12_0_s a2_n    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp12_0  p12_0   p12_0_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp12_0  p12_0   p12_0_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp12_0 p12_0 VSS 5f

* p12_1
XPp12_1A p12_1_n A1      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp12_1B p12_1_n a2_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp12_1A p12_1_n A1      p12_1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp12_1B p12_1_s a2_n    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp12_1  p12_1   p12_1_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp12_1  p12_1   p12_1_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp12_1 p12_1 VSS 5f

* p12_2
XPp12_2A p12_2_n a1_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp12_2B p12_2_n A2      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp12_2A p12_2_n a1_n    p12_2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp12_2B p12_2_s A2      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp12_2  p12_2   p12_2_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp12_2  p12_2   p12_2_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp12_2 p12_2 VSS 5f

* p12_3
XPp12_3A p12_3_n A1      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp12_3B p12_3_n A2      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp12_3A p12_3_n A1      p12_3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp12_3B p12_3_s A2      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp12_3  p12_3   p12_3_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp12_3  p12_3   p12_3_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp12_3 p12_3 VSS 5f

* p34_0
XPp34_0A p34_0_n a3_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp34_0B p34_0_n a4_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp34_0A p34_0_n a3_n    p34_0_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp34_0B p34_0_s a4_n    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp34_0  p34_0   p34_0_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp34_0  p34_0   p34_0_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp34_0 p34_0 VSS 5f

* p34_1
XPp34_1A p34_1_n A3      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp34_1B p34_1_n a4_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp34_1A p34_1_n A3      p34_1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp34_1B p34_1_s a4_n    VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp34_1  p34_1   p34_1_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp34_1  p34_1   p34_1_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp34_1 p34_1 VSS 5f

* p34_2
XPp34_2A p34_2_n a3_n    VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp34_2B p34_2_n A4      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp34_2A p34_2_n a3_n    p34_2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp34_2B p34_2_s A4      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp34_2  p34_2   p34_2_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp34_2  p34_2   p34_2_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp34_2 p34_2 VSS 5f

* p34_3
XPp34_3A p34_3_n A3      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XPp34_3B p34_3_n A4      VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XNp34_3A p34_3_n A3      p34_3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.105 pd=2.26 ps=1.09
XNp34_3B p34_3_s A4      VSS     VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.105 as=0.244 pd=1.09 ps=2.26
XPp34_3  p34_3   p34_3_n VDD     VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.18 nf=1
+ ad=0.290 as=0.290 pd=2.58 ps=2.58
XNp34_3  p34_3   p34_3_n VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
CWp34_3 p34_3 VSS 5f

* wire estimates, 35 um along the decoder
CWWLEN  WLEN  VSS 5f
CWERASE ERASE VSS 5f

*---------------------------------------------------------------------
* Row gates, DEC = not (p12 and p34 and WLEN, or ERASE)
*---------------------------------------------------------------------
* WLEN arrives last, so its NMOS sits at the output. The 1.5 um stack
* pulls the wldrv input (about 8 fF) down in one short stage. The ERASE
* and WLEN PMOS, 2 um each in series, set the wordline fall at the end
* of a cycle and of erase. The predecode PMOS only hold an idle row and
* the ERASE NMOS acts while the array is static, so they are minimum.

* row 0
XPE0 pullup0  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW0 DEC0     WLEN  pullup0  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA0 DEC0     p12_0 pullup0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB0 DEC0     p34_0 pullup0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW0 DEC0     WLEN  stack0_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB0 stack0_1 p34_0 stack0_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA0 stack0_2 p12_0 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE0 DEC0     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 1
XPE1 pullup1  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW1 DEC1     WLEN  pullup1  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA1 DEC1     p12_1 pullup1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB1 DEC1     p34_0 pullup1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW1 DEC1     WLEN  stack1_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB1 stack1_1 p34_0 stack1_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA1 stack1_2 p12_1 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE1 DEC1     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 2
XPE2 pullup2  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW2 DEC2     WLEN  pullup2  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA2 DEC2     p12_2 pullup2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB2 DEC2     p34_0 pullup2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW2 DEC2     WLEN  stack2_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB2 stack2_1 p34_0 stack2_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA2 stack2_2 p12_2 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE2 DEC2     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 3
XPE3 pullup3  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW3 DEC3     WLEN  pullup3  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA3 DEC3     p12_3 pullup3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB3 DEC3     p34_0 pullup3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW3 DEC3     WLEN  stack3_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB3 stack3_1 p34_0 stack3_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA3 stack3_2 p12_3 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE3 DEC3     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 4
XPE4 pullup4  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW4 DEC4     WLEN  pullup4  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA4 DEC4     p12_0 pullup4  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB4 DEC4     p34_1 pullup4  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW4 DEC4     WLEN  stack4_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB4 stack4_1 p34_1 stack4_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA4 stack4_2 p12_0 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE4 DEC4     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 5
XPE5 pullup5  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW5 DEC5     WLEN  pullup5  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA5 DEC5     p12_1 pullup5  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB5 DEC5     p34_1 pullup5  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW5 DEC5     WLEN  stack5_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB5 stack5_1 p34_1 stack5_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA5 stack5_2 p12_1 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE5 DEC5     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 6
XPE6 pullup6  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW6 DEC6     WLEN  pullup6  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA6 DEC6     p12_2 pullup6  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB6 DEC6     p34_1 pullup6  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW6 DEC6     WLEN  stack6_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB6 stack6_1 p34_1 stack6_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA6 stack6_2 p12_2 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE6 DEC6     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 7
XPE7 pullup7  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW7 DEC7     WLEN  pullup7  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA7 DEC7     p12_3 pullup7  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB7 DEC7     p34_1 pullup7  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW7 DEC7     WLEN  stack7_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB7 stack7_1 p34_1 stack7_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA7 stack7_2 p12_3 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE7 DEC7     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 8
XPE8 pullup8  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW8 DEC8     WLEN  pullup8  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA8 DEC8     p12_0 pullup8  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB8 DEC8     p34_2 pullup8  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW8 DEC8     WLEN  stack8_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB8 stack8_1 p34_2 stack8_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA8 stack8_2 p12_0 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE8 DEC8     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 9
XPE9 pullup9  ERASE VDD      VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW9 DEC9     WLEN  pullup9  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA9 DEC9     p12_1 pullup9  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB9 DEC9     p34_2 pullup9  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW9 DEC9     WLEN  stack9_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB9 stack9_1 p34_2 stack9_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA9 stack9_2 p12_1 VSS      VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE9 DEC9     ERASE VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 10
XPE10 pullup10  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW10 DEC10     WLEN  pullup10  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA10 DEC10     p12_2 pullup10  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB10 DEC10     p34_2 pullup10  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW10 DEC10     WLEN  stack10_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB10 stack10_1 p34_2 stack10_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA10 stack10_2 p12_2 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE10 DEC10     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 11
XPE11 pullup11  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW11 DEC11     WLEN  pullup11  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA11 DEC11     p12_3 pullup11  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB11 DEC11     p34_2 pullup11  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW11 DEC11     WLEN  stack11_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB11 stack11_1 p34_2 stack11_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA11 stack11_2 p12_3 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE11 DEC11     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 12
XPE12 pullup12  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW12 DEC12     WLEN  pullup12  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA12 DEC12     p12_0 pullup12  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB12 DEC12     p34_3 pullup12  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW12 DEC12     WLEN  stack12_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB12 stack12_1 p34_3 stack12_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA12 stack12_2 p12_0 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE12 DEC12     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 13
XPE13 pullup13  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW13 DEC13     WLEN  pullup13  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA13 DEC13     p12_1 pullup13  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB13 DEC13     p34_3 pullup13  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW13 DEC13     WLEN  stack13_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB13 stack13_1 p34_3 stack13_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA13 stack13_2 p12_1 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE13 DEC13     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 14
XPE14 pullup14  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW14 DEC14     WLEN  pullup14  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA14 DEC14     p12_2 pullup14  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB14 DEC14     p34_3 pullup14  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW14 DEC14     WLEN  stack14_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB14 stack14_1 p34_3 stack14_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA14 stack14_2 p12_2 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE14 DEC14     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* row 15
XPE15 pullup15  ERASE VDD       VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.250 as=0.580 pd=2.25 ps=4.58
XPW15 DEC15     WLEN  pullup15  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.18 nf=1
+ ad=0.580 as=0.250 pd=4.58 ps=2.25
XPA15 DEC15     p12_3 pullup15  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XPB15 DEC15     p34_3 pullup15  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
+ ad=0.122 as=0.053 pd=1.42 ps=0.67
XNW15 DEC15     WLEN  stack15_1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.435 as=0.188 pd=3.58 ps=1.75
XNB15 stack15_1 p34_3 stack15_2 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.188 pd=1.75 ps=1.75
XNA15 stack15_2 p12_3 VSS       VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1
+ ad=0.188 as=0.435 pd=1.75 ps=3.58
XNE15 DEC15     ERASE VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends rowdec
