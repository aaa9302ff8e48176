rowctrl_tb  Row path and control: decode, wordline timing, erase release
*=====================================================================
* rowctrl_tb.sp   Testbench for ctrl, rowdec and wldrv
*=====================================================================
* Erase until 50 ns, EN rise, then 16 cycles of 20 ns from 100 ns, and
* erase again from 425 ns. Cycle c selects row (7c + 3) mod 16, sets
* A0 = c mod 2, and writes when c mod 3 is 1.

VSUP vdd 0 {vdd}

*---------------------------------------------------------------------
* Stimulus, 200 ps edges through 1 kohm
*---------------------------------------------------------------------
VEN     en_src 0 pwl(0n 0 50n 0 50.2n {vdd} 425n {vdd} 425.2n 0)
VWLCLK  wlclk_src 0 pwl(0n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0 180n 0 180.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0 240n 0 240.2n {vdd} 250n {vdd} 250.2n 0 260n 0 260.2n {vdd} 270n {vdd} 270.2n 0 280n 0 280.2n {vdd} 290n {vdd} 290.2n 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0 320n 0 320.2n {vdd} 330n {vdd} 330.2n 0 340n 0 340.2n {vdd} 350n {vdd} 350.2n 0 360n 0 360.2n {vdd} 370n {vdd} 370.2n 0 380n 0 380.2n {vdd} 390n {vdd} 390.2n 0 400n 0 400.2n {vdd} 410n {vdd} 410.2n 0)
VWE     we_src 0 pwl(0n 0 115n 0 115.2n {vdd} 135n {vdd} 135.2n 0 175n 0 175.2n {vdd} 195n {vdd} 195.2n 0 235n 0 235.2n {vdd} 255n {vdd} 255.2n 0 295n 0 295.2n {vdd} 315n {vdd} 315.2n 0 355n 0 355.2n {vdd} 375n {vdd} 375.2n 0)
VA0     a0_src 0 pwl(0n 0 115n 0 115.2n {vdd} 135n {vdd} 135.2n 0 155n 0 155.2n {vdd} 175n {vdd} 175.2n 0 195n 0 195.2n {vdd} 215n {vdd} 215.2n 0 235n 0 235.2n {vdd} 255n {vdd} 255.2n 0 275n 0 275.2n {vdd} 295n {vdd} 295.2n 0 315n 0 315.2n {vdd} 335n {vdd} 335.2n 0 355n 0 355.2n {vdd} 375n {vdd} 375.2n 0 395n 0 395.2n {vdd})
VA1     a1_src 0 pwl(0n 0 95n 0 95.2n {vdd} 115n {vdd} 115.2n 0 135n 0 135.2n {vdd} 155n {vdd} 155.2n 0 175n 0 175.2n {vdd} 195n {vdd} 195.2n 0 215n 0 215.2n {vdd} 235n {vdd} 235.2n 0 255n 0 255.2n {vdd} 275n {vdd} 275.2n 0 295n 0 295.2n {vdd} 315n {vdd} 315.2n 0 335n 0 335.2n {vdd} 355n {vdd} 355.2n 0 375n 0 375.2n {vdd} 395n {vdd} 395.2n 0)
VA2     a2_src 0 pwl(0n 0 95n 0 95.2n {vdd} 135n {vdd} 135.2n 0 175n 0 175.2n {vdd} 215n {vdd} 215.2n 0 255n 0 255.2n {vdd} 295n {vdd} 295.2n 0 335n 0 335.2n {vdd} 375n {vdd} 375.2n 0)
VA3     a3_src 0 pwl(0n 0 175n 0 175.2n {vdd} 255n {vdd} 255.2n 0 335n 0 335.2n {vdd})
* DONE, the header's ramp-done, follows EN after the ramp, before the first cycle
VDONE   done_src 0 pwl(0n 0 90n 0 90.2n {vdd} 425n {vdd} 425.2n 0)
VA4     a4_src 0 pwl(0n 0 115n 0 115.2n {vdd} 135n {vdd} 135.2n 0 155n 0 155.2n {vdd} 195n {vdd} 195.2n 0 215n 0 215.2n {vdd} 235n {vdd} 235.2n 0 255n 0 255.2n {vdd} 275n {vdd} 275.2n 0 295n 0 295.2n {vdd} 315n {vdd} 315.2n 0 355n 0 355.2n {vdd} 375n {vdd} 375.2n 0 395n 0 395.2n {vdd})

REN     en_src en 1k
RWLCLK  wlclk_src wlclk 1k
RWE     we_src we 1k
RA0     a0_src a0 1k
RA1     a1_src a1 1k
RA2     a2_src a2 1k
RA3     a3_src a3 1k
RA4     a4_src a4 1k
RDONE   done_src done 1k

*---------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------
XCTRL wlclk we a0 en pre_n wlen sae wen sel0 sel0_n sel1 sel1_n erase blclr wls done rpre_n rclr vdd 0 ctrl
XDEC a1 a2 a3 a4 wlen erase vdd 0
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rowdec
XDRV0  dec0 wl0 wls vdd 0 wldrv
XDRV1  dec1 wl1 wls vdd 0 wldrv
XDRV2  dec2 wl2 wls vdd 0 wldrv
XDRV3  dec3 wl3 wls vdd 0 wldrv
XDRV4  dec4 wl4 wls vdd 0 wldrv
XDRV5  dec5 wl5 wls vdd 0 wldrv
XDRV6  dec6 wl6 wls vdd 0 wldrv
XDRV7  dec7 wl7 wls vdd 0 wldrv
XDRV8  dec8 wl8 wls vdd 0 wldrv
XDRV9  dec9 wl9 wls vdd 0 wldrv
XDRV10 dec10 wl10 wls vdd 0 wldrv
XDRV11 dec11 wl11 wls vdd 0 wldrv
XDRV12 dec12 wl12 wls vdd 0 wldrv
XDRV13 dec13 wl13 wls vdd 0 wldrv
XDRV14 dec14 wl14 wls vdd 0 wldrv
XDRV15 dec15 wl15 wls vdd 0 wldrv

*---------------------------------------------------------------------
* Loads
*---------------------------------------------------------------------
* 36 access gates of 0.42/0.15 um and 26.8 fF of drawn wire on each wordline
XLWL0  0 wl0  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL1  0 wl1  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL2  0 wl2  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL3  0 wl3  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL4  0 wl4  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL5  0 wl5  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL6  0 wl6  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL7  0 wl7  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL8  0 wl8  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL9  0 wl9  0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
XLWL15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36 ad=2.19 as=2.31 pd=25.6 ps=27.0
CLWL0  wl0  0 26.8f
CLWL1  wl1  0 26.8f
CLWL2  wl2  0 26.8f
CLWL3  wl3  0 26.8f
CLWL4  wl4  0 26.8f
CLWL5  wl5  0 26.8f
CLWL6  wl6  0 26.8f
CLWL7  wl7  0 26.8f
CLWL8  wl8  0 26.8f
CLWL9  wl9  0 26.8f
CLWL10 wl10 0 26.8f
CLWL11 wl11 0 26.8f
CLWL12 wl12 0 26.8f
CLWL13 wl13 0 26.8f
CLWL14 wl14 0 26.8f
CLWL15 wl15 0 26.8f

* precharge, 16 blocks of 3 PMOS 1 um and 2 NMOS, and 8 DL precharges of 3 PMOS 1 um
XLPREP vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=72 ad=10.4 as=10.6 pd=92.3 ps=93.6
XLPREN 0   pre_n 0   0   sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.95 as=2.01 pd=22.7 ps=23.4

* 8 StrongARM tails of 2 um and their reset PMOS, 2.52 um each
XLSAEN 0   sae 0   0   sky130_fd_pr__nfet_01v8 w=16    l=0.15 nf=8  ad=2.32 as=2.90 pd=18.3 ps=22.9
XLSAEP vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=32 ad=2.92 as=3.01 pd=29.4 ps=30.3

* 8 write drivers, two 2 um NMOS gates each
XLWEN  0   wen 0   0   sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.6 ps=38.9

* 8 transmission-gate pairs, 1 um each side
XLSEL0  0   sel0   0   0   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.47 pd=20.6 ps=21.9
XLSEL1  0   sel1   0   0   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.47 pd=20.6 ps=21.9
XLSEL0N vdd sel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.47 pd=20.6 ps=21.9
XLSEL1N vdd sel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.47 pd=20.6 ps=21.9

* 32 bitline pull-downs of 0.42 um
XLBLCLR 0   blclr  0   0   sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.95 as=2.01 pd=22.7 ps=23.4

*---------------------------------------------------------------------
* Measurements
*---------------------------------------------------------------------
.control
save v(vdd) v(wlclk) v(en) v(pre_n) v(sae) v(wen) v(blclr)
+ v(sel0) v(sel0_n) v(sel1) v(sel1_n)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p 440n

let vh   = v(vdd)[0]
let half = 0.5*vh
let low  = 0.2*vh
let high = 0.8*vh
let v10  = 0.1*vh
let v90  = 0.9*vh
compose rows   values 3 10 1 8 15 6 13 4 11 2 9 0 7 14 5 12
compose writes values 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0
let errors      = 0
let ctrl_errors = 0
let failures    = 0

* erase, every wordline high
let r = 0
while r lt 16
  let level = -1
  meas tran level find v(wl$&r) at=45n > /dev/null
  if level lt high
    let errors = errors + 1
  end
  let r = r + 1
end

* erase release, last wordline fall against the BLCLR fall
let t_en    = -1
let t_blclr = -1
meas tran t_en    when v(en)=$&half rise=1 > /dev/null
meas tran t_blclr when v(blclr)=$&half fall=1 td=50n > /dev/null
let t_last = 0
let r = 0
while r lt 16
  let t_wl = -1
  meas tran t_wl when v(wl$&r)=$&half fall=1 td=50n > /dev/null
  let failures = failures + (t_wl lt 0)
  if t_wl gt t_last
    let t_last = t_wl
  end
  let r = r + 1
end
let t_pre = -1
meas tran t_pre when v(pre_n)=$&half fall=1 td=50n > /dev/null
let failures = failures + (t_en lt 0) + (t_blclr lt 0) + (t_pre lt 0)
let erase_fall_ns = (t_last - t_en)*1e9
let blclr_ns      = (t_blclr - t_en)*1e9
let gap_ns        = (t_blclr - t_last)*1e9
let blclr_lead_ns = (t_pre - t_blclr)*1e9

* cycles
let wl_ns           = 0
let wl_fall_ns      = 0
let wl_tf_ns        = 0
let sae_ns          = 0
let sae_after_wl_ns = 99
let pre_lead_ns     = 99
let pre_settle_ns   = 99
let pre_lag_ns      = 99
let c = 0
while c lt 16
  let sel    = rows[c]
  let write  = writes[c]
  let a0     = c - 2*floor(c/2)
  let start  = 95n + 20n*c
  let stop   = start + 20n
  let middle = start + 13n
  let quiet  = start + 19n

  * decode, selected row high and every other row low
  let r = 0
  while r lt 16
    if r eq sel
      let level = -1
      meas tran level find v(wl$&r) at=$&middle > /dev/null
      let errors = errors + (level lt high)
    else
      let level = 99
      meas tran level max v(wl$&r) from=$&start to=$&stop > /dev/null
      let errors = errors + (level gt low)
    end
    let r = r + 1
  end

  * wordline and precharge edges
  let t_clk_rise = -1
  let t_clk_fall = -1
  let t_wl_rise  = -1
  let t_wl_high  = -1
  let t_wl_fall  = -1
  let t_wl_90    = -1
  let t_wl_10    = -1
  let t_pre_rise = -1
  let t_pre_fall = -1
  let t_pre_high = -1
  meas tran t_clk_rise when v(wlclk)=$&half rise=1 td=$&start > /dev/null
  meas tran t_clk_fall when v(wlclk)=$&half fall=1 td=$&start > /dev/null
  meas tran t_wl_rise  when v(wl$&sel)=$&half rise=1 td=$&start > /dev/null
  meas tran t_wl_high  when v(wl$&sel)=$&v90 rise=1 td=$&start > /dev/null
  meas tran t_wl_fall  when v(wl$&sel)=$&half fall=1 td=$&start > /dev/null
  meas tran t_wl_90    when v(wl$&sel)=$&v90 fall=1 td=$&start > /dev/null
  meas tran t_wl_10    when v(wl$&sel)=$&v10 fall=1 td=$&start > /dev/null
  meas tran t_pre_rise when v(pre_n)=$&half rise=1 td=$&start > /dev/null
  meas tran t_pre_fall when v(pre_n)=$&half fall=1 td=$&start > /dev/null
  meas tran t_pre_high when v(pre_n)=$&v90 rise=1 td=$&start > /dev/null
  let failures = failures + (t_clk_rise lt 0) + (t_clk_fall lt 0) + (t_wl_rise lt 0)
  let failures = failures + (t_wl_high lt 0) + (t_wl_fall lt 0) + (t_wl_90 lt 0)
  let failures = failures + (t_wl_10 lt 0) + (t_pre_rise lt 0) + (t_pre_fall lt 0)
  let failures = failures + (t_pre_high lt 0)
  let d = (t_wl_rise - t_clk_rise)*1e9
  if d gt wl_ns
    let wl_ns = d
  end
  let d = (t_wl_fall - t_clk_fall)*1e9
  if d gt wl_fall_ns
    let wl_fall_ns = d
  end
  let d = (t_wl_10 - t_wl_90)*1e9
  if d gt wl_tf_ns
    let wl_tf_ns = d
  end
  let d = (t_wl_rise - t_pre_rise)*1e9
  if d lt pre_lead_ns
    let pre_lead_ns = d
  end
  let d = (t_wl_rise - t_pre_high)*1e9
  if d lt pre_settle_ns
    let pre_settle_ns = d
  end
  let d = (t_pre_fall - t_wl_fall)*1e9
  if d lt pre_lag_ns
    let pre_lag_ns = d
  end

  * precharge off in the high phase, on in the low phase
  let level = -1
  meas tran level find v(pre_n) at=$&middle > /dev/null
  let ctrl_errors = ctrl_errors + (level lt high)
  let level = 99
  meas tran level find v(pre_n) at=$&quiet > /dev/null
  let ctrl_errors = ctrl_errors + (level gt low)

  * SAE in reads only, WEN in writes only
  if write eq 1
    let level = 99
    meas tran level max v(sae) from=$&start to=$&stop > /dev/null
    let ctrl_errors = ctrl_errors + (level gt low)
    let level = -1
    meas tran level find v(wen) at=$&middle > /dev/null
    let ctrl_errors = ctrl_errors + (level lt high)
  else
    let level = 99
    meas tran level max v(wen) from=$&start to=$&stop > /dev/null
    let ctrl_errors = ctrl_errors + (level gt low)
    let level = -1
    meas tran level find v(sae) at=$&middle > /dev/null
    let ctrl_errors = ctrl_errors + (level lt high)
    let t_sae = -1
    meas tran t_sae when v(sae)=$&half rise=1 td=$&start > /dev/null
    let failures = failures + (t_sae lt 0)
    let d = (t_sae - t_clk_rise)*1e9
    if d gt sae_ns
      let sae_ns = d
    end
    let d = (t_sae - t_wl_high)*1e9
    if d lt sae_after_wl_ns
      let sae_after_wl_ns = d
    end
  end
  let level = 99
  meas tran level find v(sae) at=$&quiet > /dev/null
  let ctrl_errors = ctrl_errors + (level gt low)

  * column select, SEL1 follows A0
  let level = -1
  meas tran level find v(sel1) at=$&middle > /dev/null
  let ctrl_errors = ctrl_errors + (abs(level/vh - a0) gt 0.2)
  let level = -1
  meas tran level find v(sel0_n) at=$&middle > /dev/null
  let ctrl_errors = ctrl_errors + (abs(level/vh - a0) gt 0.2)
  let level = -1
  meas tran level find v(sel0) at=$&middle > /dev/null
  let ctrl_errors = ctrl_errors + (abs(level/vh + a0 - 1) gt 0.2)
  let level = -1
  meas tran level find v(sel1_n) at=$&middle > /dev/null
  let ctrl_errors = ctrl_errors + (abs(level/vh + a0 - 1) gt 0.2)

  let c = c + 1
end

* erase entry, every wordline high, bitlines cleared, precharge off
let r = 0
while r lt 16
  let level = -1
  meas tran level find v(wl$&r) at=437n > /dev/null
  let errors = errors + (level lt high)
  let r = r + 1
end
let level = -1
meas tran level find v(blclr) at=437n > /dev/null
let ctrl_errors = ctrl_errors + (level lt high)
let level = -1
meas tran level find v(pre_n) at=437n > /dev/null
let ctrl_errors = ctrl_errors + (level lt high)

echo "wl_ns = $&wl_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_tf_ns = $&wl_tf_ns"
echo "sae_ns = $&sae_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "pre_settle_ns = $&pre_settle_ns"
echo "pre_lag_ns = $&pre_lag_ns"
echo "erase_fall_ns = $&erase_fall_ns"
echo "blclr_ns = $&blclr_ns"
echo "gap_ns = $&gap_ns"
echo "blclr_lead_ns = $&blclr_lead_ns"
echo "errors = $&errors"
echo "ctrl_errors = $&ctrl_errors"
echo "failures = $&failures"
.endc

.end
