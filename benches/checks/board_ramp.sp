board_ramp  VDD ramped over 1 ms with EN low
* board_ramp.sp   Array supply while the board supply ramps, EN low
*=====================================================================
.include spice/array.sp
.include spice/scrampkey.sp
.include benches/bench_cells.inc
.options klu method=gear

* board supply and testbench cells ramp together over 1 ms
Vdd vdd 0 pwl(0 0 1m {vdd})

* every input held low through the source resistance
Ren 0 en 1k
Rwlclk 0 wlclk 1k
Rwe 0 we 1k
Ra0 0 a0 1k
Ra1 0 a1 1k
Ra2 0 a2 1k
Ra3 0 a3 1k
Ra4 0 a4 1k
Rd0 0 d0 1k
Rd1 0 d1 1k
Rd2 0 d2 1k
Rd3 0 d3 1k
Rd4 0 d4 1k
Rd5 0 d5 1k
Rd6 0 d6 1k
Rd7 0 d7 1k

xdut vdd 0 en wlclk a0 a1 a2 a3 a4 we d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 scrampkey

* output loads
XQLOAD0 q0 qload0 vdd 0 bench_inverter
XQLOAD1 q1 qload1 vdd 0 bench_inverter
XQLOAD2 q2 qload2 vdd 0 bench_inverter
XQLOAD3 q3 qload3 vdd 0 bench_inverter
XQLOAD4 q4 qload4 vdd 0 bench_inverter
XQLOAD5 q5 qload5 vdd 0 bench_inverter
XQLOAD6 q6 qload6 vdd 0 bench_inverter
XQLOAD7 q7 qload7 vdd 0 bench_inverter

.control
save v(vdd) v(xdut.vdda)
tran 10n 1.1m 0 1u
meas tran vdda_max max v(xdut.vdda)
let vdda_max_mv = vdda_max * 1000
echo "vdda_max_mv = $&vdda_max_mv"
.endc
.end
