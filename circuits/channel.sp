* channel: one electrode's recording and stimulation channel
.subckt channel elec vout vref vstp vstn iref vdd vddd vss
+ en_bias en_amp init hold fast dis stim_en stim_ph

* level shifters
XLS1 en_bias en_bias_h en_bias_hn vddd vdd vss level_shifter
XLS2 en_amp en_amp_h en_amp_hn vddd vdd vss level_shifter
XLS8 init init_h init_hn vddd vdd vss level_shifter
XLS3 hold hold_h hold_hn vddd vdd vss level_shifter
XLS4 fast fast_h fast_hn vddd vdd vss level_shifter
XLS5 dis dis_h dis_hn vddd vdd vss level_shifter
XLS6 stim_en stim_en_h stim_en_hn vddd vdd vss level_shifter
XLS7 stim_ph stim_ph_h stim_ph_hn vddd vdd vss level_shifter

* bias
XBIAS iref vdd vss en_bias_h en_bias_hn ib_fc ib_fb ib_dis ib_stim bias

* recording
XPRE elec vout vref vdd vss ib_fc ib_fb en_amp_h en_amp_hn en_bias_h en_bias_hn init_h init_hn hold_h hold_hn fast_h fast_hn
+ preamp

* artifact elimination and stimulation
XDIS vout vref elec vdd vss ib_dis dis_h dis_hn discharge_amp
XTIM stim_en_h stim_en_hn stim_ph_h stim_ph_hn ib_stim stim_on stim_on_n vdd vss stim_timer
XSTIM vstp vstn elec vdd vss ib_stim stim_on stim_on_n stim_ph_h stim_ph_hn stim_buffer

* control wiring across the macro
XCW1 en_bias_h vss cparasitic c=10f
XCW2 en_amp_h vss cparasitic c=10f
XCW8 init_h vss cparasitic c=10f
XCW9 init_hn vss cparasitic c=10f
XCW3 hold_h vss cparasitic c=10f
XCW4 fast_h vss cparasitic c=10f
XCW5 dis_h vss cparasitic c=10f
XCW6 stim_en_h vss cparasitic c=10f
XCW7 elec vss cparasitic c=50f
.ends channel
