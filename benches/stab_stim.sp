* stab_stim: loop gain of the stimulation buffer driving the electrode in STIM_POS
* The follower's loop closes inside its block, so its loop gain comes from the closed-loop response,
* T = H / (1 - H). The preamplifier is left out, because its vx has no DC path in STIM, and CI in
* series with vx's few hundred femtofarads is nothing beside Ce. The phase timer (stim_timer) is left
* out too: at DC with stim_en high its capacitors sit past the threshold and the buffer would be off.
* Beside the enables it only adds gate capacitance at the bias diode, which is outside the loop.
.include board.sp
.include supplies.sp
.include stim_mode.sp

Vsig esrc bath DC 0.1
XLS1 en_bias en_bias_h en_bias_hn VDDD VDD 0 level_shifter
XLS5 dis dis_h dis_hn VDDD VDD 0 level_shifter
XLS6 stim_en stim_en_h stim_en_hn VDDD VDD 0 level_shifter
XLS7 stim_ph stim_ph_h stim_ph_hn VDDD VDD 0 level_shifter
XBIAS IREF VDD 0 en_bias_h en_bias_hn VDD VDD ib_dis ib_stim bias
XDIS VOUT VREF ELEC VDD 0 ib_dis dis_h dis_hn discharge_amp
XSTIM VSTP VSTN ELEC VDD 0 ib_stim stim_en_h stim_en_hn stim_ph_h stim_ph_hn stim_buffer
Rvout VOUT VREF 1meg
XCw_elec ELEC 0 cparasitic c=60f

.control
set num_threads=1
op
let offset = v(elec) - v(vstp)
echo "stim_elec_minus_vstp_v = $&offset"
alter vstp0 acmag = 1
ac dec 40 10 100meg
let closed = v(elec) / v(vstp)
let loop_gain = closed / (1 - closed)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac stim_ugf_hz when loop_db=0 fall=last
meas ac stim_phase find loop_deg at=stim_ugf_hz
let stim_pm_deg = 180 + stim_phase
echo "stim_pm_deg = $&stim_pm_deg"
.endc
.end
