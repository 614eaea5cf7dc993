* discharge_amp: symmetric OTA from VOUT against VREF into the electrode, current-limited by its tail

.subckt discharge_amp inp inn out vdd vss ibias en en_n

* bias diode, pin released while en is low
XMbias pb pb vdd vdd sg13_hv_pmos w=10u l=4u ng=1      ; 1 uA, low Vov for tail headroom at 3.0 V
XMsw ibias en_n pb vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMpu pb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* tail, 10 units
XMtail tail pb vdd vdd sg13_hv_pmos w=100u l=4u ng=10

* input pair, wells on the tail
XM1 n1 inp tail tail sg13_hv_pmos w=16u l=8u ng=2       ; strong inversion, gm near 22 uS for the loop margin
XM2 n2 inn tail tail sg13_hv_pmos w=16u l=8u ng=2

* NMOS mirrors
* Each is two of 9 um in series, 18 um in all, long for offset with a Vgs low enough that the pair still
* steers 10 uA with VOUT low. The PSP cards end at L = 10 um.
XM3A n1 n1 m3 vss sg13_hv_nmos w=2.6u l=9u ng=1
XM3B m3 n1 vss vss sg13_hv_nmos w=2.6u l=9u ng=1
XM5A out n1 m5 vss sg13_hv_nmos w=2.6u l=9u ng=1
XM5B m5 n1 vss vss sg13_hv_nmos w=2.6u l=9u ng=1
XM4A n2 n2 m4 vss sg13_hv_nmos w=2.6u l=9u ng=1
XM4B m4 n2 vss vss sg13_hv_nmos w=2.6u l=9u ng=1
XM6A n3 n2 m6 vss sg13_hv_nmos w=2.6u l=9u ng=1
XM6B m6 n2 vss vss sg13_hv_nmos w=2.6u l=9u ng=1

* PMOS mirror
XM7 n3 n3 vdd vdd sg13_hv_pmos w=3u l=8u ng=1
XM8 out n3 vdd vdd sg13_hv_pmos w=3u l=8u ng=1

* off state
XMoff1 n1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMoff2 n2 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMoff3 n3 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* wire loads
XCw_tail tail vss cparasitic c=5f
XCw_n1 n1 vss cparasitic c=5f
XCw_n2 n2 vss cparasitic c=5f
XCw_n3 n3 vss cparasitic c=5f
XCw_out out vss cparasitic c=10f

.ends discharge_amp
