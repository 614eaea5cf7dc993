* level_shifter: VDDD logic to VDD levels, cross-coupled latch with no static current
.subckt level_shifter in out out_n vddd vdd vss

* input inverter on the logic supply
XMPI in_n in vddd vddd sg13_hv_pmos w=2u l=0.4u    ; hv PMOS at only 1.08 V of drive, so wide
XMNI in_n in vss vss sg13_hv_nmos w=1u l=0.45u

* latch
XMN1 q_n in vss vss sg13_hv_nmos w=4u l=0.45u      ; must overpower XMP1 at 1.08 V gate drive, slow and cold
XMN2 q in_n vss vss sg13_hv_nmos w=4u l=0.45u
XMP1 q_n q vdd vdd sg13_hv_pmos w=0.3u l=2u        ; weak, long loads keep the ratio
XMP2 q q_n vdd vdd sg13_hv_pmos w=0.3u l=2u

* output buffers
XMPA out_n q vdd vdd sg13_hv_pmos w=1u l=0.4u
XMNA out_n q vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPB out q_n vdd vdd sg13_hv_pmos w=1u l=0.4u
XMNB out q_n vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire loads
XCq q vss cparasitic c=2f
XCqn q_n vss cparasitic c=2f
.ends level_shifter
