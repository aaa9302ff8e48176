sense amplifier offset testbench
*=====================================================================
* column_offset_tb.sp   Sense amplifier input offset by bisection
*=====================================================================

.param dv = 0
.param vcm_drop = 0.05

*---------------------------------------------------------------------
* supplies and inputs
*---------------------------------------------------------------------
VDD  vdd 0 {vdd}
VSS  vss 0 0

* DL and DLB sit just below VDD, split by dv, behind the data-line load
VDL   dl_s  0 {vdd - vcm_drop + dv/2}
VDLB  dlb_s 0 {vdd - vcm_drop - dv/2}
RDL   dl_s  dl  1k
RDLB  dlb_s dlb 1k
CDL   dl  vss 25f
CDLB  dlb vss 25f

VSAE  sae_s 0 pulse(0 {vdd} 0.9n 0.2n 0.2n 2n 10n)
RSAE  sae_s sae 1k

*---------------------------------------------------------------------
* device under test
*---------------------------------------------------------------------
xsa   dl dlb sae q vdd vss sense_amp
CQ    q vss 10f

*---------------------------------------------------------------------
* bisection on dv
*---------------------------------------------------------------------
* OUTA low at 2.5 ns means the latch took DL as the higher input. The
* offset is the dv at which the decision changes, positive when DL must
* be higher than DLB.
.control
save v(vdd) v(xsa.outa)
let lo = -0.06
let hi = 0.06
let decided = 0
let n = 0
while n lt 14
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p 2.5n
  let vd = v(vdd)[0]
  let oa = v(xsa.outa)[length(v(xsa.outa)) - 1]
  if oa lt vd / 4
    let hi = mid
    let decided = decided + 1
  else
    if oa gt 3 * vd / 4
      let lo = mid
      let decided = decided + 1
    end
  end
  destroy all
  let n = n + 1
end
let offset_mv = 1000 * (lo + hi) / 2
let undecided = 14 - decided
echo "offset_mv = $&offset_mv"
echo "undecided = $&undecided"
.endc

.end
