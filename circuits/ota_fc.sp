* ota_fc: folded-cascode OTA with PMOS input pair for the recording preamplifier

.subckt ota_fc inp inn out vdd vss ibias en en_n

* enable
XMpu_bp vbp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1        $ minimum pull-ups and pull-down when off
XMpu_pg pg en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMpd_bn vbn en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Placed on the drain side of the reference diode, so its drop does not enter the mirror ratio.
XMsw ibias en_n vbp vdd sg13_hv_pmos w=2u l=0.4u ng=1

* reference diode, 2 units of 0.5 uA
XMref vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=2          $ 2 units of 2u/4u, 0.5 uA each

* tail, 10 units
XMtail tail vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=10       $ 10 units, 5 uA

* input pair, wells on the tail node
XM1 fold_l inp tail tail sg13_hv_pmos w=300u l=1u ng=30     $ weak inversion for gm per current, large area for flicker noise
XM2 fold_r inn tail tail sg13_hv_pmos w=300u l=1u ng=30

* NMOS bias leg, 1 unit
XMleg vcn vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1          $ 1 unit, 0.5 uA
XRlev vcn vbn vss rppd w=0.5u l=385u b=0                   $ about 0.1 V at 0.5 uA, headroom of the sink stacks
XMbn1 bn1 vbn vss vss sg13_hv_nmos w=0.857u l=10u ng=1      $ one sink unit (6u/7), stacked like the sinks
XMbn2 bn2 vbn bn1 vss sg13_hv_nmos w=0.857u l=10u ng=1
XMbn3 bn3 vbn bn2 vss sg13_hv_nmos w=0.857u l=10u ng=1
XMbn4 vbn vbn bn3 vss sg13_hv_nmos w=0.857u l=10u ng=1

* current sinks, 7 units each
XM3a s3a vbn vss vss sg13_hv_nmos w=6u l=10u ng=7          $ 7 units, 3.5 uA, four long devices for output resistance
XM3b s3b vbn s3a vss sg13_hv_nmos w=6u l=10u ng=7
XM3c s3c vbn s3b vss sg13_hv_nmos w=6u l=10u ng=7
XM3d fold_l vbn s3c vss sg13_hv_nmos w=6u l=10u ng=7
XM4a s4a vbn vss vss sg13_hv_nmos w=6u l=10u ng=7
XM4b s4b vbn s4a vss sg13_hv_nmos w=6u l=10u ng=7
XM4c s4c vbn s4b vss sg13_hv_nmos w=6u l=10u ng=7
XM4d fold_r vbn s4c vss sg13_hv_nmos w=6u l=10u ng=7

* NMOS cascodes
XM5 pg vcn fold_l vss sg13_hv_nmos w=20u l=1u ng=2         $ wide cascodes, low Vdsat
XM6 out vcn fold_r vss sg13_hv_nmos w=20u l=1u ng=2

* PMOS load, self-biased cascode mirror
XM7a p7a pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1           $ long load, with the wide XM9 a self-cascode
XM7b p7b pg p7a vdd sg13_hv_pmos w=4u l=10u ng=1
XM8a p8a pg vdd vdd sg13_hv_pmos w=4u l=10u ng=1
XM8b p8b pg p8a vdd sg13_hv_pmos w=4u l=10u ng=1
XM9 pg pg p7b p7b sg13_hv_pmos w=20u l=1u ng=2
XM10 out pg p8b p8b sg13_hv_pmos w=20u l=1u ng=2

.ends ota_fc
