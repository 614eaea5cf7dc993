* preamp: recording preamplifier core, ota_fc with ota_fb and the capacitor array

.include ota_fc.sp
.include ota_fb.sp
.include cap_array.sp

.subckt preamp elec vout vref vdd vss ib_fc ib_fb en_amp en_amp_n en_fb en_fb_n init_n hold hold_n fast fast_n

Xfc vref vx vout vdd vss ib_fc en_amp en_amp_n ota_fc
Xfb vout vref vx vdd vss ib_fb en_fb en_fb_n hold hold_n fast fast_n ota_fb
Xcap elec vx vout vss cap_array

* INIT switch across CF
* Its well sits on VREF, which is where vx and VOUT rest, so that its junctions on vx see almost no
* bias in RECORD and in OFF. Minimum size, because its channel charge lands on vx at release.
XMinit vout init_n vx vref sg13_hv_pmos w=0.3u l=0.4u ng=1

.ends preamp
