* stab_discharge: loop gain of the discharge loop in DISCHARGE on the drawn core, Tian probe at ELEC
.include board.sp
.include supplies.sp
.include discharge_mode.sp

Vsig esrc bath DC 0.1

* level shifters and bias as in the channel
XLS1 en_bias en_bias_h en_bias_hn VDDD VDD 0 level_shifter
XLS2 en_amp en_amp_h en_amp_hn VDDD VDD 0 level_shifter
XLS8 init init_h init_hn VDDD VDD 0 level_shifter
XLS3 hold hold_h hold_hn VDDD VDD 0 level_shifter
XLS4 fast fast_h fast_hn VDDD VDD 0 level_shifter
XLS5 dis dis_h dis_hn VDDD VDD 0 level_shifter
XLS6 stim_en stim_en_h stim_en_hn VDDD VDD 0 level_shifter
XLS7 stim_ph stim_ph_h stim_ph_hn VDDD VDD 0 level_shifter
XBIAS IREF VDD 0 en_bias_h en_bias_hn ib_fc ib_fb ib_dis ib_stim bias

* The core is the drawn one wherever the configuration gives a layout. The loop is broken at ELEC,
* the core's own pin, between the discharge amplifier's output (loop_a) and the electrode (loop_b).
XPRE ELEC VOUT VREF VDD 0 ib_fc ib_fb en_amp_h en_amp_hn en_bias_h en_bias_hn init_h init_hn hold_h hold_hn
+ fast_h fast_hn vx preamp_probe
XDIS VOUT VREF loop_a VDD 0 ib_dis dis_h dis_hn discharge_amp
XTIM stim_en_h stim_en_hn stim_ph_h stim_ph_hn ib_stim stim_on stim_on_n VDD 0 stim_timer
XSTIM VSTP VSTN ELEC VDD 0 ib_stim stim_on stim_on_n stim_ph_h stim_ph_hn stim_buffer

* control wiring, as in the channel
XCW1 en_bias_h 0 cparasitic c=10f
XCW2 en_amp_h 0 cparasitic c=10f
XCW8 init_h 0 cparasitic c=10f
XCW9 init_hn 0 cparasitic c=10f
XCW3 hold_h 0 cparasitic c=10f
XCW4 fast_h 0 cparasitic c=10f
XCW5 dis_h 0 cparasitic c=10f
XCW6 stim_en_h 0 cparasitic c=10f
XCW7 ELEC 0 cparasitic c=50f

Vinj loop_b loop_a 0 AC 0
Iinj 0 loop_b AC 0
Vwire loop_b ELEC 0

* The loop has no DC path, so 10 Gohm from VOUT and from ELEC to vx sets its operating point, and
* leaves its gain alone above 10 Hz. With 1 Tohm, vx's leakage at 70 C put VOUT 49 mV off VREF.
Rdc_out VOUT vx 1e10
Rdc_elec ELEC vx 1e10

.control
set num_threads=1
op
let offset = v(vout) - v(vref)
echo "discharge_vout_minus_vref_v = $&offset"
.endc
.include tian.sp
.control
let discharge_pm_deg = loop_pm
let discharge_ugf_hz = loop_ugf
echo "discharge_pm_deg = $&discharge_pm_deg"
echo "discharge_ugf_hz = $&discharge_ugf_hz"
.endc
.end
