* ota_fb: subthreshold feedback OTA that sets the preamplifier's high-pass corner

.subckt ota_fb inp inn out vdd vss ibias en en_n hold hold_n fast fast_n

* bias diode
xbias_diode ibias ibias vdd vdd sg13_hv_pmos w=10u l=1u ng=10     $ takes the 88 nA of ib_fb, 10 units of 1u/1u
xbias_off ibias en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1        $ minimum switch

* tails
* The long normal tail runs in weak inversion from a diode in moderate inversion, so its current rises
* with temperature about as fast as UT. This keeps gm flat from 0 to 70 C without a PTAT reference.
xtail_slow tail ibias vdd vdd sg13_hv_pmos w=1.8u l=10u ng=1       $ about 0.9 nA, sets the normal gm
xtail_fast fast_drain ibias fast_src vdd sg13_hv_pmos w=20u l=1u ng=20 $ twice the diode, 176 nA, 190 times the normal tail
xfast_switch fast_src fast_n vdd vdd sg13_hv_pmos w=2u l=2u ng=1    $ long, so its leakage stays out of the normal tail at 70 C

* fast tail steering
* While hold is high the fast tail is dumped to vss, so that the input pair keeps only the normal tail
* and vx gets picoamperes in RESTORE. The fast tail stays biased, which keeps the release quick.
xsteer_pair tail hold fast_drain vdd sg13_hv_pmos w=2u l=0.4u ng=1  $ small drop at 176 nA
xsteer_dump fast_drain hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ small drop at 176 nA

* input hold
xhold_inp_n inp hold_n gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ minimum switches, least charge on gate
xhold_inp_p inp hold gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1      $ same
xhold_ref_n inn hold gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1     $ same
xhold_ref_p inn hold_n gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1    $ same

* degenerated input pair
xdegen_p src_p src_p tail tail sg13_hv_pmos w=40u l=1u ng=4         $ weak inversion up to 90 nA a side
xinput_p diode_p gate src_p src_p sg13_hv_pmos w=40u l=1u ng=4      $ same as its degeneration, gm halved
xdegen_n src_n src_n tail tail sg13_hv_pmos w=40u l=1u ng=4         $ matches xdegen_p
xinput_n diode_n inn src_n src_n sg13_hv_pmos w=40u l=1u ng=4      $ matches xinput_p

* nanoampere diodes, 16 units of 0.5u/2u
xdiode_p diode_p diode_p vss vss sg13_hv_nmos w=8u l=2u ng=16       $ still weak inversion with the fast tail
xdiode_n diode_n diode_n vss vss sg13_hv_nmos w=8u l=2u ng=16       $ matches xdiode_p
xdiode_p_off diode_p en_n vss vss sg13_hv_nmos w=0.3u l=2u ng=1     $ long, so its leakage stays a fraction of a percent
xdiode_n_off diode_n en_n vss vss sg13_hv_nmos w=0.3u l=2u ng=1     $ matches xdiode_p_off

* sink side, 10 units in series, 1/160
xsink_switch sink_0 en sink_hold vss sg13_hv_nmos w=1u l=0.45u ng=1  $ millivolts at 0.5 nA
* The sink side is opened while hold is high, as the splitter is clamped, so that ota_fb puts no
* current into vx at all in hold.
xsink_hold sink_hold hold_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ same as xsink_switch
xsink_1 sink_1 diode_p sink_0 vss sg13_hv_nmos w=0.5u l=2u ng=1     $ diode unit, 10 in series for 1/160
xsink_2 sink_2 diode_p sink_1 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_3 sink_3 diode_p sink_2 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_4 sink_4 diode_p sink_3 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_5 sink_5 diode_p sink_4 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_6 sink_6 diode_p sink_5 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_7 sink_7 diode_p sink_6 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_8 sink_8 diode_p sink_7 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_9 sink_9 diode_p sink_8 vss sg13_hv_nmos w=0.5u l=2u ng=1
xsink_10 out diode_p sink_9 vss sg13_hv_nmos w=0.5u l=2u ng=1       $ only an n+ drain on vx

* source side, 1/4 from diode_n
xmirror_1 mirror_1 diode_n vss vss sg13_hv_nmos w=4u l=2u ng=8      $ 8 units, two in series against DIBL
xmirror_2 mirror_top diode_n mirror_1 vss sg13_hv_nmos w=4u l=2u ng=8 $ same
* The cascode keeps the mirror's drain near 1 V. With the drain near vdd, the gate-induced drain
* leakage of xmirror_2 reached 3.8 pA at the fast corner, 3% of this branch.
xmirror_cascode source_replica inn mirror_top vss sg13_hv_nmos w=1u l=2u ng=1 $ small, carries 22 nA at most

* PMOS mirror, 1:1 with matched drain voltages
* In the normal state at 70 C on the fast corner source_diode sits only 0.2 V below vdd, and its drain
* voltage moves by another 0.2 V with the fast tail. xsource_replica and xsource_match hold the drain
* of xsource_out at the voltage of source_diode, so both see the same drain voltage in both states.
xsource_diode source_diode source_diode vdd vdd sg13_hv_pmos w=4.8u l=3u ng=8        $ 8 units of 0.6u/3u, weak inversion with the fast tail
xsource_replica source_replica source_replica source_diode vdd sg13_hv_pmos w=4.8u l=3u ng=8 $ same current density as xsource_match
xsource_switch source_src en_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1                   $ millivolts at 22 nA
xsource_out source_mid source_diode source_src vdd sg13_hv_pmos w=4.8u l=3u ng=8       $ 1:1 with xsource_diode
xsource_match split source_replica source_mid vdd sg13_hv_pmos w=4.8u l=3u ng=8         $ same as xsource_replica

* splitter, 1/40 of the PMOS current into vx
* Both devices are diodes from split, to inn and to vx, which ota_fc holds within millivolts of each
* other. They see the same gate and drain voltages in both states, so their ratio holds from
* nanoamperes to picoamperes, and only an NMOS source junction sits on vx.
xsplit_ref split split inn vss sg13_hv_nmos w=31.2u l=3.2u ng=39    $ 39 units of 0.8u/3.2u
xsplit_out split split out vss sg13_hv_nmos w=0.8u l=3.2u ng=1      $ one unit, 4.4 mV sigma

* split to vss while hold is high
* A negative stimulation phase pulls vx about 0.58 V below VREF, and xsplit_out then passes the
* whole splitter current and split's own charge into vx, about 0.1 pC a pulse. That moved the held
* electrode voltage by -13.5 mV at tt. With split at vss both diodes stay off whatever vx does.
xsplit_clamp split hold vss vss sg13_hv_nmos w=0.5u l=1u ng=1     $ long, for little leakage off split in RECORD

* Charge balance at the fast-to-normal handover. When the tails drop, split and the diode nodes slew
* by about n UT ln(190), and each gives its charge to vx through its own ratio. Without this device
* the source side gave 0.9 fC more than the sink side at tt (6 mV at VOUT). This gate area on
* diode_p returns that charge through the sink side, and as a MOS capacitance it tracks the
* splitter's gates over the corners, where a cap_cmim did not.
xlag vss diode_p vss vss sg13_hv_nmos w=98u l=10u ng=10             $ 980 um2 of gate, set by the handover charge of the drawn core at tt

* return current cancel
* xsplit_ref returns 39/40 of the source side into inn, which is the VREF pin: 21.5 nA in the fast
* state, a fraction of a nanoampere in RECORD and nothing in hold, so kilohms behind the pin would move
* VOUT at every mode change. This copy of the source side's NMOS mirror draws the same current out of
* inn, so the pin carries only their mismatch. A follower that held the splitter's return node instead
* added its own offset to the splitter's ratio, and VOUT's RECORD point spread to 50 mV over mismatch.
* The devices are 2 um wide, as only those fit in the layout's row of small devices. Against the mirror's
* 0.5 um fingers that left about 1 nA of the 21.5 nA in SETTLE at tt (CI's wake run of 099eed6).
xcancel_1a cancel_mid diode_n vss vss sg13_hv_nmos w=2u l=2u ng=1         $ with 1b, the W/L of xmirror_1
xcancel_1b cancel_mid diode_n vss vss sg13_hv_nmos w=2u l=2u ng=1
xcancel_2a cancel_top diode_n cancel_mid vss sg13_hv_nmos w=2u l=2u ng=1  $ with 2b, the W/L of xmirror_2
xcancel_2b cancel_top diode_n cancel_mid vss sg13_hv_nmos w=2u l=2u ng=1
xcancel_cascode inn inn cancel_top vss sg13_hv_nmos w=1u l=2u ng=1       $ same drain voltage as xmirror_2

.ends ota_fb
