* preamp: recording preamplifier core, ota_fc with ota_fb and the capacitor array

.include ota_fc.sp
.include ota_fb.sp
.include cap_array.sp

.subckt preamp elec vout vref vdd vss ib_fc ib_fb en_amp en_amp_n en_fb en_fb_n init init_n hold hold_n fast fast_n

Xfc vref vx vout vdd vss ib_fc en_amp en_amp_n ota_fc
Xfb vout vref vx vdd vss ib_fb en_fb en_fb_n hold hold_n fast fast_n ota_fb
Xcap elec vx vout vss cap_array

* INIT switch across CF
* A T-switch of NMOS devices with their bulk on vss, so that no junction on VOUT or vx can forward-bias
* whatever the two nodes do in DISCHARGE, STIM or a cold start. Outside INIT the shunt holds init_mid
* at VREF, where vx rests, so the open series device on vx sees almost no drain-source voltage.
XMinit_out vout init init_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMinit_in init_mid init vx vss sg13_hv_nmos w=0.6u l=0.45u ng=1     $ its channel charge lands on vx at release
XMinit_shunt init_mid init_n vref vss sg13_hv_nmos w=0.3u l=0.45u ng=1

.ends preamp
