* stim_buffer: current-limited follower that drives the electrode during a pulse
.subckt stim_buffer vstp vstn out vdd vss ibias en en_n ph ph_n

* level select
XTPN vstp ph in vss sg13_hv_nmos w=1u l=2u ng=1
XTPP vstp ph_n in vdd sg13_hv_pmos w=1u l=2u ng=1
XTNN vstn ph_n in vss sg13_hv_nmos w=1u l=2u ng=1
XTNP vstn ph in vdd sg13_hv_pmos w=1u l=2u ng=1

* The level step at a phase edge is slowed to tens of nanoseconds, because its coupling
* through the input pair into out otherwise adds a current spike in limit.
XCIN in vss cap_cmim w=18u l=18u                  ; 0.5 pF

* bias diode, switched off the pin when disabled
XMSW ibias en_n pb vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMB pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1           ; unit, long for matching
XMT1 tail1 pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2       ; 2 uA
XMT2 tail2 pb vdd vdd sg13_hv_pmos w=19.6u l=4u ng=10   ; 9.8 uA, trimmed for output-mirror CLM, sets the 80 uA limit

* first stage, output x
XM1 d1 out tail1 tail1 sg13_hv_pmos w=20u l=1u ng=2      ; wide for headroom at 2.0 V in and 3.0 V supply
XM2 x in tail1 tail1 sg13_hv_pmos w=20u l=1u ng=2
XM3 d1 d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
XM4 x d1 vss vss sg13_hv_nmos w=2u l=4u ng=1

* second stage, symmetric and steered by x against d1
XM5 n2 x tail2 tail2 sg13_hv_pmos w=4u l=2u ng=1
XM6 n1 d1 tail2 tail2 sg13_hv_pmos w=4u l=2u ng=1
XM7 n1 n1 vss vss sg13_hv_nmos w=4u l=2u ng=1
XM8 n2 n2 vss vss sg13_hv_nmos w=8u l=4u ng=1
XM9 n3 n2 vss vss sg13_hv_nmos w=8u l=4u ng=1     ; long, drain near 2.2 V against 0.9 V
XM10 n3 n3 vdd vdd sg13_hv_pmos w=6u l=2u ng=1

* output mirrors, 8 times the steered tail
XMN out n1 vss vss sg13_hv_nmos w=32u l=2u ng=8
XMP pdrain n3 vdd vdd sg13_hv_pmos w=48u l=2u ng=8

* Drain switch: an off hv PMOS leaks about 9 pA per um into a drain at 0 V (fast, 70 C), so only
* this narrow device, and never the wide output PMOS, touches out.
XMPD out en_n_slow pdrain vdd sg13_hv_pmos w=2.5u l=0.4u ng=1

* compensation
XCC out x cap_cmim w=30u l=30u                    ; 1.35 pF, crossover near 2 MHz

* slow local enables
* The output NMOS gives back tens of femtocoulombs of channel charge into ELEC when its gate is
* pulled down in a nanosecond, which showed as 125 uA into 100 ohm at disable. These weak inverters
* stretch the edges that release the output stage to a few hundred nanoseconds.
XSI1P en_n_slow en vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XSI1N en_n_slow en si1 vss sg13_hv_nmos w=0.5u l=10u ng=1
XSI1M si1 en vss vss sg13_hv_nmos w=0.5u l=10u ng=1
XSI2P en_slow en_n_slow vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XSI2N en_slow en_n_slow si2 vss sg13_hv_nmos w=0.5u l=10u ng=1
XSI2M si2 en_n_slow vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* off state
* x is left floating, because pulling it down at disable kicks out through Cc by far more than the limit.
XMOFFB pb en_slow vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMOFF3 n3 en_slow vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMOFF1 n1 en_n_slow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOFF2 n2 en_n_slow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOFFD d1 en_n_slow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
XWIN in vss cparasitic c=5f
XWX x vss cparasitic c=5f
.ends stim_buffer
