column path write and read testbench
*=====================================================================
* column_tb.sp   Column path write and read testbench
*=====================================================================

.param tw = 1.0
.param ts = 3.0

*---------------------------------------------------------------------
* supplies
*---------------------------------------------------------------------
VDD  vdd 0 {vdd}
VSS  vss 0 0

* timing parameters read back by the measurements, in ns
VTW   tw_n 0 {tw}
VTS   ts_n 0 {ts}

*---------------------------------------------------------------------
* control inputs
*---------------------------------------------------------------------
* Cycles start at t0 = 20, 40 ... 160 ns: write 1 to column 0, write 0
* to column 1, read both, write the complements, read both again. D and
* the selects change 5 ns before t0, inside the precharge phase.
VPRE  pre_s  0 pulse(0 {vdd} 20.2n 0.2n 0.2n 10.0n 20n)
VWL   wl_s   0 pulse(0 {vdd} {(20+tw-0.1)*1n} 0.2n 0.2n {(9.8-tw)*1n} 20n)
VSAE  sae_s  0 pwl(0 0
+ {(60+ts-0.1)*1n} 0 {(60+ts+0.1)*1n} {vdd}  69.9n {vdd}  70.1n 0
+ {(80+ts-0.1)*1n} 0 {(80+ts+0.1)*1n} {vdd}  89.9n {vdd}  90.1n 0
+ {(140+ts-0.1)*1n} 0 {(140+ts+0.1)*1n} {vdd} 149.9n {vdd} 150.1n 0
+ {(160+ts-0.1)*1n} 0 {(160+ts+0.1)*1n} {vdd} 169.9n {vdd} 170.1n 0)
VWEN  wen_s  0 pwl(0 0
+  20.4n 0  20.6n {vdd}  29.9n {vdd}  30.1n 0
+  40.4n 0  40.6n {vdd}  49.9n {vdd}  50.1n 0
+ 100.4n 0 100.6n {vdd} 109.9n {vdd} 110.1n 0
+ 120.4n 0 120.6n {vdd} 129.9n {vdd} 130.1n 0)
VD    d_s    0 pwl(0 0 14.9n 0 15.1n {vdd} 34.9n {vdd} 35.1n 0 114.9n 0 115.1n {vdd})
VSEL0 sel0_s  0 pulse({vdd} 0 34.9n 0.2n 0.2n 19.8n 40n)
VSL0N sel0n_s 0 pulse(0 {vdd} 34.9n 0.2n 0.2n 19.8n 40n)
VSEL1 sel1_s  0 pulse(0 {vdd} 34.9n 0.2n 0.2n 19.8n 40n)
VSL1N sel1n_s 0 pulse({vdd} 0 34.9n 0.2n 0.2n 19.8n 40n)

RPRE  pre_s   pre_n  1k
RWL   wl_s    wl15   1k
RSAE  sae_s   sae    1k
RWEN  wen_s   wen    1k
RD    d_s     d      1k
RSEL0 sel0_s  sel0   1k
RSL0N sel0n_s sel0_n 1k
RSEL1 sel1_s  sel1   1k
RSL1N sel1n_s sel1_n 1k
RERA  vss     erase  1k

*---------------------------------------------------------------------
* two columns, 16 rows and two ring cells each
*---------------------------------------------------------------------
xc0r0  bl0 blb0 vss  vdd vss bitcell
xc0r1  bl0 blb0 vss  vdd vss bitcell
xc0r2  bl0 blb0 vss  vdd vss bitcell
xc0r3  bl0 blb0 vss  vdd vss bitcell
xc0r4  bl0 blb0 vss  vdd vss bitcell
xc0r5  bl0 blb0 vss  vdd vss bitcell
xc0r6  bl0 blb0 vss  vdd vss bitcell
xc0r7  bl0 blb0 vss  vdd vss bitcell
xc0r8  bl0 blb0 vss  vdd vss bitcell
xc0r9  bl0 blb0 vss  vdd vss bitcell
xc0r10 bl0 blb0 vss  vdd vss bitcell
xc0r11 bl0 blb0 vss  vdd vss bitcell
xc0r12 bl0 blb0 vss  vdd vss bitcell
xc0r13 bl0 blb0 vss  vdd vss bitcell
xc0r14 bl0 blb0 vss  vdd vss bitcell
xc0r15 bl0 blb0 wl15 vdd vss bitcell
xc0d0  bl0 blb0 vss  vdd vss bitcell
xc0d1  bl0 blb0 vss  vdd vss bitcell

xc1r0  bl1 blb1 vss  vdd vss bitcell
xc1r1  bl1 blb1 vss  vdd vss bitcell
xc1r2  bl1 blb1 vss  vdd vss bitcell
xc1r3  bl1 blb1 vss  vdd vss bitcell
xc1r4  bl1 blb1 vss  vdd vss bitcell
xc1r5  bl1 blb1 vss  vdd vss bitcell
xc1r6  bl1 blb1 vss  vdd vss bitcell
xc1r7  bl1 blb1 vss  vdd vss bitcell
xc1r8  bl1 blb1 vss  vdd vss bitcell
xc1r9  bl1 blb1 vss  vdd vss bitcell
xc1r10 bl1 blb1 vss  vdd vss bitcell
xc1r11 bl1 blb1 vss  vdd vss bitcell
xc1r12 bl1 blb1 vss  vdd vss bitcell
xc1r13 bl1 blb1 vss  vdd vss bitcell
xc1r14 bl1 blb1 vss  vdd vss bitcell
xc1r15 bl1 blb1 wl15 vdd vss bitcell
xc1d0  bl1 blb1 vss  vdd vss bitcell
xc1d1  bl1 blb1 vss  vdd vss bitcell
* bitline wire, 45 um of metal at 0.2 fF/um (wire estimate)
CBL0  bl0  vss 9f
CBLB0 blb0 vss 9f
CBL1  bl1  vss 9f
CBLB1 blb1 vss 9f

*---------------------------------------------------------------------
* column path
*---------------------------------------------------------------------
xpre0 bl0 blb0 pre_n erase vdd vss precharge
xpre1 bl1 blb1 pre_n erase vdd vss precharge
xmux  bl0 blb0 bl1 blb1 sel0 sel0_n sel1 sel1_n pre_n dl dlb vdd vss colmux
xsa   dl dlb sae q vdd vss sense_amp
xwd   d wen dl dlb vdd vss write_drv

* output pin and sequencer flop input
CQ    q vss 10f

*---------------------------------------------------------------------
* write margin cell
*---------------------------------------------------------------------
* A separate cell holds Q = 1 with WL and BLB at VDD while its BL falls
* slowly from VDD to VSS. write_margin_mv is the BL level at which Q
* crosses QB, the highest level at which the write still succeeds.
VBLM  blm 0 pwl(0 {vdd} 20n {vdd} 170n 0)
xwm   blm vdd vdd vdd vss bitcell

*---------------------------------------------------------------------
* initial data
*---------------------------------------------------------------------
* Row 15 starts opposite to its first write, so every write flips the
* cell. Other rows alternate, even rows holding Q = 1.
.ic v(xc0r15.q)=0 v(xc1r15.qb)=0 v(xsa.qi)=0 v(xwm.qb)=0
.ic v(xc0r0.qb)=0 v(xc0r1.q)=0 v(xc0r2.qb)=0 v(xc0r3.q)=0 v(xc0r4.qb)=0 v(xc0r5.q)=0
+ v(xc0r6.qb)=0 v(xc0r7.q)=0 v(xc0r8.qb)=0 v(xc0r9.q)=0 v(xc0r10.qb)=0 v(xc0r11.q)=0
+ v(xc0r12.qb)=0 v(xc0r13.q)=0 v(xc0r14.qb)=0 v(xc0d0.q)=0 v(xc0d1.qb)=0
.ic v(xc1r0.qb)=0 v(xc1r1.q)=0 v(xc1r2.qb)=0 v(xc1r3.q)=0 v(xc1r4.qb)=0 v(xc1r5.q)=0
+ v(xc1r6.qb)=0 v(xc1r7.q)=0 v(xc1r8.qb)=0 v(xc1r9.q)=0 v(xc1r10.qb)=0 v(xc1r11.q)=0
+ v(xc1r12.qb)=0 v(xc1r13.q)=0 v(xc1r14.qb)=0 v(xc1d0.q)=0 v(xc1d1.qb)=0

*---------------------------------------------------------------------
* run and measure
*---------------------------------------------------------------------
.control
save v(vdd) v(tw_n) v(ts_n) v(dl) v(dlb) v(q) v(blm) v(xwm.q) v(xwm.qb)
+ v(xc0r15.q) v(xc0r15.qb) v(xc1r15.q) v(xc1r15.qb)
tran 20p 180n

let vd = v(vdd)[0]
let vh = vd / 2
let tw = v(tw_n)[0] * 1e-9
let ts = v(ts_n)[0] * 1e-9

* data lines just before each read wordline rise (a write has pulled one
* low by then). dl_pre_mv is the largest distance of DL or DLB from VDD,
* either way, since the PRE_N rise lifts the floating lines above VDD.
let dl_dev = 0
foreach t0 60e-9 80e-9 140e-9 160e-9
  let tm = $t0 + tw - 0.15e-9
  let va = -10
  let vb = -10
  meas tran va find v(dl) at=$&tm
  meas tran vb find v(dlb) at=$&tm
  if va lt -1 or vb lt -1
    let dl_dev = 10
  end
  if abs(vd - va) gt dl_dev
    let dl_dev = abs(vd - va)
  end
  if abs(vd - vb) gt dl_dev
    let dl_dev = abs(vd - vb)
  end
end
let dl_pre_mv = dl_dev * 1000

* reads: expected data, split at SAE and access time
* Access is taken on the reads that change Q (the first, second and
* fourth); the third read repeats the data of the second.
let errors = 0
let split_min = 10
let access = 0
foreach t0 60e-9 80e-9 140e-9 160e-9
  let tm = $t0 + ts
  let tq = $t0 + 19e-9
  let va = -10
  let vb = -10
  let qv = -10
  meas tran va find v(dl) at=$&tm
  meas tran vb find v(dlb) at=$&tm
  let dv = va - vb
  if va lt -1 or vb lt -1
    let dv = 0
  end
  meas tran qv find v(q) at=$&tq
  if qv lt -1
    let errors = errors + 1
  else
    let expect = ($t0 eq 60e-9) or ($t0 eq 160e-9)
    if (qv gt vh) ne expect
      let errors = errors + 1
    end
  end
  if abs(dv) lt split_min
    let split_min = abs(dv)
  end
  let tx = -1
  meas tran tx when v(q)=$&vh cross=1 td=$t0
  if tx gt $t0 and tx lt tq
    if tx - $t0 gt access
      let access = tx - $t0
    end
  end
end
let split_mv = split_min * 1000
let access_ns = access * 1e9

* written cells at the end of each write pulse, Q - QB in the written
* sense (write_qdiff_mv, negative when a write has failed)
let wq_min = vd
foreach t0 20e-9 40e-9 100e-9 120e-9
  let tm = $t0 + 9.8e-9
  let qa = -10
  let qb = -10
  let qc = -10
  let qd = -10
  meas tran qa find v(xc0r15.q) at=$&tm
  meas tran qb find v(xc0r15.qb) at=$&tm
  meas tran qc find v(xc1r15.q) at=$&tm
  meas tran qd find v(xc1r15.qb) at=$&tm
  let w0 = qa - qb
  let w1 = qc - qd
  if qa lt -1 or qb lt -1 or qc lt -1 or qd lt -1
    let w0 = -10
    let w1 = -10
  end
  if $t0 eq 20e-9
    let wd = w0
  end
  if $t0 eq 40e-9
    let wd = -w1
  end
  if $t0 eq 100e-9
    let wd = -w0
  end
  if $t0 eq 120e-9
    let wd = w1
  end
  if wd lt wq_min
    let wq_min = wd
  end
end
let write_qdiff_mv = wq_min * 1000

* write time, WL rise to the written cell's Q crossing QB, largest
let wt = 0
foreach t0 20e-9 100e-9
  let tx = -1
  meas tran tx when v(xc0r15.q)=v(xc0r15.qb) cross=1 td=$t0
  if tx - $t0 - tw gt wt
    let wt = tx - $t0 - tw
  end
end
foreach t0 40e-9 120e-9
  let tx = -1
  meas tran tx when v(xc1r15.q)=v(xc1r15.qb) cross=1 td=$t0
  if tx - $t0 - tw gt wt
    let wt = tx - $t0 - tw
  end
end
let write_ns = wt * 1e9

let vtrip = -1
meas tran vtrip find v(blm) when v(xwm.q)=v(xwm.qb) cross=1
let write_margin_mv = vtrip * 1000

echo "errors = $&errors"
echo "dl_pre_mv = $&dl_pre_mv"
echo "split_mv = $&split_mv"
echo "access_ns = $&access_ns"
echo "write_margin_mv = $&write_margin_mv"
echo "write_qdiff_mv = $&write_qdiff_mv"
echo "write_ns = $&write_ns"
.endc

.end
