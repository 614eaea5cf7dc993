* ota_fb: subthreshold feedback OTA that sets the preamplifier's high-pass corner

.subckt ota_fb inp inn out vdd vss ibias en en_n hold hold_n fast fast_n

* bias diode and tails
xbias_diode ibias ibias vdd vdd sg13_hv_pmos w=10u l=1u ng=1        $ takes the 88 nA of ib_fb
xbias_off ibias en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1          $ minimum switch
xtail_slow tail ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1          $ 1/100 of the diode, 0.9 nA
xtail_fast tail ibias fast_src vdd sg13_hv_pmos w=64u l=1u ng=8     $ 6.4 times the diode, 640 times the slow tail
xfast_switch fast_src fast_n vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1 $ small drop at 560 nA

* input hold
xhold_inp_n inp hold_n gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ minimum switches, least charge on gate
xhold_inp_p inp hold gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xhold_ref_n inn hold gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xhold_ref_p inn hold_n gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1

* degenerated input pair
xdegen_p src_p src_p tail tail sg13_hv_pmos w=40u l=1u ng=4         $ weak inversion up to 280 nA a side
xinput_p diode_p gate src_p src_p sg13_hv_pmos w=40u l=1u ng=4      $ same as its degeneration, gm halved
xdegen_n src_n src_n tail tail sg13_hv_pmos w=40u l=1u ng=4
xinput_n diode_n inn src_n src_n sg13_hv_pmos w=40u l=1u ng=4

* nanoampere diodes, 32 units of 0.5u/4u
xdiode_p diode_p diode_p vss vss sg13_hv_nmos w=16u l=4u ng=32      $ reference for both output ratios
xdiode_n diode_n diode_n vss vss sg13_hv_nmos w=16u l=4u ng=32
xdiode_p_off diode_p en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdiode_n_off diode_n en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* source side, 1/64 then 1/10
xmirror_n_low mirror_mid diode_n vss vss sg13_hv_nmos w=0.5u l=4u ng=1        $ two units in series, 1/64
xmirror_n_high source_diode diode_n mirror_mid vss sg13_hv_nmos w=0.5u l=4u ng=1
xsource_diode source_diode source_diode vdd vdd sg13_hv_pmos w=3u l=2u ng=10 $ 10 units of 0.3u/2u
xsource_off source_diode en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsource_switch source_src en_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xsource_out out source_diode source_src vdd sg13_hv_pmos w=0.3u l=2u ng=1   $ one unit, 1/10

* sink side, 20 units in series
xsink_switch sink_0 en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsink_1 sink_1 diode_p sink_0 vss sg13_hv_nmos w=0.5u l=4u ng=1     $ 20 diode units in series, 1/640
xsink_2 sink_2 diode_p sink_1 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_3 sink_3 diode_p sink_2 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_4 sink_4 diode_p sink_3 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_5 sink_5 diode_p sink_4 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_6 sink_6 diode_p sink_5 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_7 sink_7 diode_p sink_6 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_8 sink_8 diode_p sink_7 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_9 sink_9 diode_p sink_8 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_10 sink_10 diode_p sink_9 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_11 sink_11 diode_p sink_10 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_12 sink_12 diode_p sink_11 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_13 sink_13 diode_p sink_12 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_14 sink_14 diode_p sink_13 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_15 sink_15 diode_p sink_14 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_16 sink_16 diode_p sink_15 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_17 sink_17 diode_p sink_16 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_18 sink_18 diode_p sink_17 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_19 sink_19 diode_p sink_18 vss sg13_hv_nmos w=0.5u l=4u ng=1
xsink_20 out diode_p sink_19 vss sg13_hv_nmos w=0.5u l=4u ng=1

* Charge balance at the fast-to-normal handover. When fast falls, every diode node of the output
* mirrors slews by about n UT ln(640), and the charge its capacitance gives back reaches vx through
* its own ratio. The sink side gives back about 1 fC more than the source side, which is 7 mV at
* VOUT. This cap on source_diode, which reaches vx at 1/10, returns the same charge on the source
* side.
xlag source_diode vdd cap_cmim w=4.5u l=4.5u                        $ 31 fF, set by the tt handover step

* wire loads
xwire_gate gate vss cparasitic c=2f
xwire_sink diode_p vss cparasitic c=5f
xwire_source diode_n vss cparasitic c=5f

.ends ota_fb
