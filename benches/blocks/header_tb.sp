header_tb  Array header ramp, settling, bias cut and standby
*=====================================================================
* header_tb.sp   Testbench for hdr_bias, hdr_logic and header
*=====================================================================

.param tenr = 5n
.param tenf = 2.5u
.param islew = 1

* hdr_bias has its own source so that its branch current reads directly
VSUP  vdd  0 {vdd}
VBIAS vddb 0 {vdd}
VBL   vbl  0 {vdd}

*---------------------------------------------------------------------
* Stimulus, 200 ps edges through 1 kohm
*---------------------------------------------------------------------
VEN en_src 0 pwl(0 0 {tenr} 0 {tenr+0.2n} {vdd} {tenf} {vdd} {tenf+0.2n} 0)
REN en_src en 1k

* write current, 30 uA for 1 ns from the settled rail
IWR vdda 0 pwl(0 0 2.2u 0 2.2002u 30u 2.201u 30u 2.2012u 0)

*---------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------
XBIAS vddb 0 ben nb hdr_bias islew={islew}
XHLOG en x y vdd 0 eni enb rel pre done ben hdr_logic
XHDR  vdd 0 nb vdda eni enb rel pre done ben x y header

*---------------------------------------------------------------------
* Array load
*---------------------------------------------------------------------
* 1.2 pF stands for the rest of the array and ring, next to four real
* cells with their bitlines precharged and wordlines low
XLOAD vdda 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XC0 vbl vbl 0 vdda 0 bitcell
XC1 vbl vbl 0 vdda 0 bitcell
XC2 vbl vbl 0 vdda 0 bitcell
XC3 vbl vbl 0 vdda 0 bitcell

* A nominal cell has no mismatch and would sit metastable through the
* ramp, drawing crowbar current and then flipping late with a current
* pulse on VDDA. A small extra load on one storage node decides it early.
CSK0 xc0.q  0 2f
CSK1 xc1.q  0 2f
CSK2 xc2.qb 0 2f
CSK3 xc3.qb 0 2f

.control
* Gear integration, because the trapezoidal rule rings on the supply
* currents of this deck. The device probes need the schematic netlist.
option method=gear
save v(vdd) v(vdda) v(en) v(ben) v(xhdr.g) i(vsup) i(vbias) @m.xhdr.xstv.msky130_fd_pr__nfet_01v8[id] @m.xhdr.xdrp.msky130_fd_pr__pfet_01v8[id] @m.xhdr.xdrf.msky130_fd_pr__pfet_01v8[id]
tran 50p 3.5u 0 0.2n

* thresholds from the corner supply
let vsup  = v(vdd)[0]
let v10   = 0.1*vsup
let v90   = 0.9*vsup
let v99   = 0.99*vsup
let vhalf = 0.5*vsup

* ramp and settling
meas tran t_en   when v(en)=$&vhalf rise=1
meas tran t_10   when v(vdda)=$&v10 rise=1
meas tran t_90   when v(vdda)=$&v90 rise=1
meas tran t_99   when v(vdda)=$&v99 rise=1
meas tran t_done when v(ben)=$&vhalf fall=1
let ramp_ns   = (t_90 - t_10)*1e9
let tready_ns = (t_99 - t_en)*1e9
let done_ns   = (t_done - t_en)*1e9
let done_after_ready_ns = (t_done - t_99)*1e9

* header gate where BEN falls, the ramp-done detector's trip as it acts
meas tran g_done find v(xhdr.g) at=$&t_done
let g_done_mv = g_done*1e3

* dip below the running peak and lowest rail, EN rise to EN fall
let vdda  = v(vdda)
let tt    = time
let npts  = length(tt)
let peak  = vdda[0]
let dip   = 0
let vmin  = vsup
let k     = 0
repeat $&npts
  if tt[k] >= t_en
    if tt[k] <= 2.19e-6
      if vdda[k] > peak
        let peak = vdda[k]
      end
      if peak - vdda[k] > dip
        let dip = peak - vdda[k]
      end
      if vdda[k] < vmin
        let vmin = vdda[k]
      end
    end
  end
  let k = k + 1
end
let dip_mv      = dip*1e3
let vdda_min_mv = vmin*1e3

* supply currents
let isup = -i(vsup) - i(vbias)
let t_mid = (t_10 + t_90)/2
meas tran iref  find i(vbias) at=$&t_mid
meas tran istv  find @m.xhdr.xstv.msky130_fd_pr__nfet_01v8[id] at=$&t_mid
meas tran idet  find @m.xhdr.xdrp.msky130_fd_pr__pfet_01v8[id] at=$&t_mid
meas tran idref find @m.xhdr.xdrf.msky130_fd_pr__pfet_01v8[id] at=$&t_mid
meas tran ioff  avg isup     from=1.8u to=2.1u
meas tran istb  avg isup     from=3.2u to=3.5u
let t_end = t_en + 2u
meas tran qtot  integ isup   from=$&t_en to=$&t_end
let iref_ua    = -iref*1e6
let istarve_ua = istv*1e6
* the ramp-done replica and its reference draw from VDD until DONE
let idone_ua   = (abs(idet) + abs(idref))*1e6
let i_bias_ua  = iref_ua + istarve_ua + idone_ua
let i_done_na  = ioff*1e9
let standby_na = istb*1e9
let energy_pj  = qtot*vsup*1e12

* droop under a write current
meas tran vpre  avg v(vdda) from=2.15u to=2.2u
meas tran vlow  min v(vdda) from=2.2u to=2.25u
let droop_mv = (vpre - vlow)*1e3

echo "ramp_ns = $&ramp_ns"
echo "dip_mv = $&dip_mv"
echo "vdda_min_mv = $&vdda_min_mv"
echo "tready_ns = $&tready_ns"
echo "done_ns = $&done_ns"
echo "done_after_ready_ns = $&done_after_ready_ns"
echo "g_done_mv = $&g_done_mv"
echo "iref_ua = $&iref_ua"
echo "istarve_ua = $&istarve_ua"
echo "idone_ua = $&idone_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_done_na = $&i_done_na"
echo "energy_pj = $&energy_pj"
echo "droop_mv = $&droop_mv"
echo "standby_na = $&standby_na"
.endc

.end
