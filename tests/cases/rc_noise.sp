* rc_noise.sp   Resistor noise on a capacitor, kT/C
*=====================================================================
Vin in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.options temp=27
.control
noise v(out) Vin dec 20 1 1e12
setplot noise1
set wr_singlescale
wrdata rc_noise.data onoise_spectrum inoise_spectrum
quit
.endc
.end
