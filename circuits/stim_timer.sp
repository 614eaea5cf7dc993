* stim_timer: clockless phase timer that releases the stimulation buffer if a phase outlasts it
.subckt stim_timer en en_n ph ph_n ib on on_n vdd vss

* bias copy
* ib sits at the buffer's bias diode while the buffer is enabled, so the stack below is a 1:100
* mirror of that diode. The gate is held at vdd while en is low, because the bias then pulls ib to vss.
XGP gb en_n ib vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XGU gb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
* While en is low the stack's nodes would float between off devices, and at 70 C Newton then found no
* operating point in OFF from the node sets of a run in INIT. These hold the stack at vdd and ti at vss,
* where no current can flow.
XTU s5 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XTD ti en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* timing current, about 10 nA
* Six 0.3/10 um devices in series make W/L = 1/200 against the diode's 1/2. A stack of twelve for 5 nA
* left eleven nodes at femtoamperes, and the stim testbench then stalled at the enable edge.
XS1 s1 gb vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XS2 s2 gb s1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XS3 s3 gb s2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XS4 s4 gb s3 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XS5 s5 gb s4 vdd sg13_hv_pmos w=0.3u l=10u ng=1
XS6 ti gb s5 vdd sg13_hv_pmos w=0.3u l=10u ng=1

* one capacitor for each phase
* Each phase restarts the timer on its own capacitor, so the time allowed runs from the last phase
* edge. Both are cleared only while en is low.
XSP tp ph_n ti vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XSN tn ph ti vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XCP tp vss cap_cmim w=45u l=45u                  ; 3 pF, threshold after about 500 us at tt
XCN tn vss cap_cmim w=45u l=45u
XRP tp en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XRN tn en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* threshold, run falls once either capacitor passes it
* A strong PMOS stack against long NMOS puts the threshold near 2 V, well above the 1 V reached in a
* 250 us phase.
XD1 r1 tp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XD2 run tn r1 vdd sg13_hv_pmos w=2u l=0.4u ng=1
XD3 run tp vss vss sg13_hv_nmos w=0.5u l=2u ng=1
XD4 run tn vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* Latch: once run falls, both capacitors are pulled to vdd, so that the buffer stays released
* however long en stays high. The reset devices overpower these when en falls.
XLP tp run vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1      ; weak, the reset NMOS wins
XLN tn run vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1

* gated enable
XA1 on_n en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XA2 on_n run vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XA3 on_n en a1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XA4 a1 run vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* The buffer's disable spike at ELEC follows the fall time of its en. With a 0.45 um pull-down here the
* spike into 100 ohm grew from 84 to 88 uA at tt, so this device is long and the edge no faster than the
* level shifter's.
XB1 on on_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XB2 on on_n vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* wire loads
XWG gb vss cparasitic c=5f
XWT ti vss cparasitic c=2f
XWR run vss cparasitic c=2f
XWO on vss cparasitic c=2f
XWN on_n vss cparasitic c=2f
.ends stim_timer
