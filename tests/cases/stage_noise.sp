* stage_noise.sp   Gain of -20 with a 1 MHz pole after a 1 Mohm source
*=====================================================================
Vin in 0 dc 0 ac 1
R1 in a 1Meg
E1 b 0 a 0 -20
R2 b out 1k
C2 out 0 159.1549p
.options temp=27
.control
noise v(out) Vin dec 20 1 1e10
setplot noise1
set wr_singlescale
wrdata stage_noise.data onoise_spectrum inoise_spectrum
quit
.endc
.end
