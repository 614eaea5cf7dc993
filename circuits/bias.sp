* bias: cascoded NMOS mirrors from IREF, released while en_bias is low
.subckt bias iref vdd vss en en_n ib_fc ib_fb ib_dis ib_stim

* reference stack
XMSW iref en ref_c vss sg13_hv_nmos w=4u l=0.45u       ; pin switch, millivolts at 1 uA
* With the stack's two gate voltages at ref_c (2.0 V at ss and 0 C) the NMOS alone is barely on at
* VDD = 3.0 V, and ref_c then follows VDD, which cost 45 dB of supply rejection. The PMOS half carries
* the current there. Its well sits on the pin, because in OFF the pin floats up to the platform's clamp
* above VDD, where a well on VDD would be a forward-biased diode. Long, for picoamperes in OFF.
XMSWP iref en_n ref_c iref sg13_hv_pmos w=2u l=6u
XMCI ref_c ref_c ref_m vss sg13_hv_nmos w=4u l=10u     ; cascode diode
XMI ref_m ref_m vss vss sg13_hv_nmos w=4u l=10u        ; unit, 40 um2 and Vov near 0.2 V for about 1% matching

* outputs, 1 uA each
XMCA ib_fc ref_c fc_m vss sg13_hv_nmos w=4u l=10u
XMA fc_m ref_m vss vss sg13_hv_nmos w=4u l=10u
XMCB ib_dis ref_c dis_m vss sg13_hv_nmos w=4u l=10u
XMB dis_m ref_m vss vss sg13_hv_nmos w=4u l=10u
XMCC ib_stim ref_c stim_m vss sg13_hv_nmos w=4u l=10u
XMC stim_m ref_m vss vss sg13_hv_nmos w=4u l=10u

* 100 nA for the feedback OTA: a tenth of the unit's W/L, made long rather than narrow to keep the ratio.
* Each 25 um device is a stack of five, since the PSP cards end at L = 10 um.
XMCD1 ib_fb ref_c fb_c1 vss sg13_hv_nmos w=1u l=5u
XMCD2 fb_c1 ref_c fb_c2 vss sg13_hv_nmos w=1u l=5u
XMCD3 fb_c2 ref_c fb_c3 vss sg13_hv_nmos w=1u l=5u
XMCD4 fb_c3 ref_c fb_c4 vss sg13_hv_nmos w=1u l=5u
XMCD5 fb_c4 ref_c fb_m vss sg13_hv_nmos w=1u l=5u
XMD1 fb_m ref_m fb_1 vss sg13_hv_nmos w=1u l=5u
XMD2 fb_1 ref_m fb_2 vss sg13_hv_nmos w=1u l=5u
XMD3 fb_2 ref_m fb_3 vss sg13_hv_nmos w=1u l=5u
XMD4 fb_3 ref_m fb_4 vss sg13_hv_nmos w=1u l=5u
XMD5 fb_4 ref_m vss vss sg13_hv_nmos w=1u l=5u

* release: gates to vss so that no output conducts
XMOFFC ref_c en_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XMOFFM ref_m en_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* wire loads
XCc ref_c vss cparasitic c=5f
XCm ref_m vss cparasitic c=5f
.ends bias
