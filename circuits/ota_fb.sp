* ota_fb: subthreshold feedback OTA that sets the preamplifier's high-pass corner

.subckt ota_fb inp inn out vdd vss ibias en en_n hold hold_n fast fast_n

* bias diode and tails
xbias_diode ibias ibias vdd vdd sg13_hv_pmos w=10u l=1u ng=1      $ 100 nA at 10 nA per square
xbias_off ibias en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1        $ minimum switch
xtail_slow tail ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1        $ 1/100 of the bias diode, 1 nA
xtail_fast tail ibias fast_src vdd sg13_hv_pmos w=64u l=1u ng=8   $ 6.4 times the bias diode, 640 nA
xfast_switch fast_src fast_n vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1   $ small drop at 640 nA

* input hold
xhold_inp_n inp hold_n gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ minimum switch
xhold_inp_p inp hold gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1     $ minimum switch
xhold_ref_n inn hold gate vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ minimum switch
xhold_ref_p inn hold_n gate vdd sg13_hv_pmos w=0.5u l=0.4u ng=1   $ minimum switch

* degenerated input pair
* Each input device and its degeneration diode sit in their own wells, tied to their sources, which
* halves gm per tail current and doubles the linear range.
xdegen_p src_p src_p tail tail sg13_hv_pmos w=40u l=1u ng=4       $ weak inversion up to 320 nA
xinput_p diode_p gate src_p src_p sg13_hv_pmos w=40u l=1u ng=4    $ weak inversion up to 320 nA
xdegen_n src_n src_n tail tail sg13_hv_pmos w=40u l=1u ng=4       $ weak inversion up to 320 nA
xinput_n diode_n inn src_n src_n sg13_hv_pmos w=40u l=1u ng=4     $ weak inversion up to 320 nA

* nanoampere mirrors
xdiode_p diode_p diode_p vss vss sg13_hv_nmos w=64u l=2u ng=8     $ weak inversion up to 320 nA
xdiode_n diode_n diode_n vss vss sg13_hv_nmos w=64u l=2u ng=8     $ weak inversion up to 320 nA
xmirror_n source_diode diode_n vss vss sg13_hv_nmos w=64u l=2u ng=8   $ matches diode_n
xsource_diode source_diode source_diode vdd vdd sg13_hv_pmos w=64u l=2u ng=8   $ weak inversion up to 320 nA
xdiode_p_off diode_p en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ minimum switch
xdiode_n_off diode_n en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ minimum switch
xsource_off source_diode en vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1  $ minimum switch

* picoampere outputs
* Each output is two W/L = 1/10 devices in series, 1/640 of its diode, so every gate is driven at
* nanoamperes. The series switch at the rail end stacks the off devices, which keeps leakage into out
* in the femtoampere range at 70 C.
xsink_switch sink_src en vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ no drop at picoamperes
xsink_low sink_mid diode_p sink_src vss sg13_hv_nmos w=1u l=10u ng=1   $ ratio 1/640, 20 um2 for matching
xsink_high out diode_p sink_mid vss sg13_hv_nmos w=1u l=10u ng=1       $ ratio 1/640, 20 um2 for matching
xsource_switch source_src en_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1   $ no drop at picoamperes
xsource_low source_mid source_diode source_src vdd sg13_hv_pmos w=1u l=10u ng=1   $ ratio 1/640
xsource_high out source_diode source_mid vdd sg13_hv_pmos w=1u l=10u ng=1         $ ratio 1/640

* wire loads
xwire_gate gate vss cparasitic c=2f
xwire_sink diode_p vss cparasitic c=5f
xwire_source source_diode vss cparasitic c=5f

.ends ota_fb
