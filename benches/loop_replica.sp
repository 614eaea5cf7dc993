* recording path of the channel with its two loops brought out, for the stab testbenches
* The blocks and wiring follow circuits/channel.sp and circuits/preamp.sp. ota_fc's output (fc_out) and
* the discharge amplifier's output (dis_out) are pins, so that a probe can sit between each and its load.
* The drawn core has no such probe point, so the replica is built from the core's schematic blocks, and
* carries the wiring capacitance that the core's extraction gives on vx (283 fF) as wire loads.
.include ../circuits/ota_fc.sp
.include ../circuits/ota_fb.sp
.include ../circuits/cap_array.sp

.subckt loop_replica elec vout vx vref iref vdd vddd vss en_bias en_amp init hold fast dis fc_out dis_out

* level shifters
XLS1 en_bias en_bias_h en_bias_hn vddd vdd vss level_shifter
XLS2 en_amp en_amp_h en_amp_hn vddd vdd vss level_shifter
XLS8 init init_h init_hn vddd vdd vss level_shifter
XLS3 hold hold_h hold_hn vddd vdd vss level_shifter
XLS4 fast fast_h fast_hn vddd vdd vss level_shifter
XLS5 dis dis_h dis_hn vddd vdd vss level_shifter

* bias, with the stimulation buffer's branch taken to VDD
XBIAS iref vdd vss en_bias_h en_bias_hn ib_fc ib_fb ib_dis vdd bias

* preamplifier core
Xfc vref vx fc_out vdd vss ib_fc en_amp_h en_amp_hn ota_fc
Xfb vout vref vx vdd vss ib_fb en_bias_h en_bias_hn hold_h hold_hn fast_h fast_hn ota_fb
Xcap elec vx vout vss cap_array
XMinit_out vout init_h init_mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMinit_in init_mid init_h vx vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMinit_shunt init_mid init_hn vref vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XCw_vx vx vss cparasitic c=190f
XCw_vx_elec vx elec cparasitic c=90f
XCw_vout vout vss cparasitic c=10f
XCw_elec elec vss cparasitic c=60f

* discharge amplifier
XDIS vout vref dis_out vdd vss ib_dis dis_h dis_hn discharge_amp
.ends loop_replica
