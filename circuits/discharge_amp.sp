* discharge_amp: symmetric OTA that returns the electrode to its held voltage

.subckt discharge_amp inp inn out vdd vss ibias en en_n

* bias from ibias, released when en is low
XMbias pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMsw ibias en_n pb vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMpu pb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMtail tail pb vdd vdd sg13_hv_pmos w=20u l=4u ng=10

* input pair
XM1 n1 inp tail tail sg13_hv_pmos w=72u l=0.9u ng=4
XM2 n2 inn tail tail sg13_hv_pmos w=72u l=0.9u ng=4

* mirrors to the output
XM3 n1 n1 vss vss sg13_hv_nmos w=4u l=8u ng=1
XM5 out n1 vss vss sg13_hv_nmos w=4u l=8u ng=1
XM4 n2 n2 vss vss sg13_hv_nmos w=4u l=8u ng=1
XM6 n3 n2 vss vss sg13_hv_nmos w=4u l=8u ng=1
XM7 n3 n3 vdd vdd sg13_hv_pmos w=4u l=8u ng=1
XM8 out n3 vdd vdd sg13_hv_pmos w=4u l=8u ng=1

* off state
XMoff1 n1 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMoff2 n2 en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMoff3 n3 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends discharge_amp
