* stab: loop gains of the preamplifier, the discharge loop and the stimulation buffer
.include board.sp
.include ../circuits/channel.sp
.include loop_controls.sp

* Stimulation buffer: the follower's loop closes inside its block, so its loop gain comes from the
* closed-loop response, T = H / (1 - H), with the whole channel in STIM_POS.
Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel
Vc_en_bias c_en_bias 0 {vddd}
Vc_hold c_hold 0 {vddd}
Vc_stim_en c_stim_en 0 {vddd}
Vc_stim_ph c_stim_ph 0 {vddd}
Rc_en_bias c_en_bias en_bias 2k
Rc_hold c_hold hold 2k
Rc_stim_en c_stim_en stim_en 2k
Rc_stim_ph c_stim_ph stim_ph 2k
Rc_en_amp 0 en_amp 2k
Rc_fast 0 fast 2k
Rc_dis 0 dis 2k

* Preamplifier in RECORD, broken at ota_fc's output
XL1 l1_h l1_hn l1_amp l1_amp_n l1_hold l1_hold_n l1_fast l1_fast_n l1_dis l1_dis_n VDD VDDD 0 loop_controls
Il1_ref 0 l1_iref {iref}
XB1 l1_iref VDD 0 l1_h l1_hn l1_ib_fc l1_ib_fb VDD VDD bias
XFC1 VREF l1_vx l1_a VDD 0 l1_ib_fc l1_amp l1_amp_n ota_fc
Vinj1 l1_b l1_a 0 AC 0
Iinj1 0 l1_b AC 0
XFB1 l1_b VREF l1_vx VDD 0 l1_ib_fb l1_h l1_hn l1_hold l1_hold_n l1_fast l1_fast_n ota_fb
XCAP1 l1_elec l1_vx l1_b 0 cap_array
XW1 l1_vx 0 cparasitic c=10f
XW2 l1_b 0 cparasitic c=10f
XW3 l1_elec 0 cparasitic c=10f
Cl1_load l1_b 0 2p
XEL1 l1_elec l1_src electrode
Vl1_src l1_src bath DC 0.1

* Discharge loop in DISCHARGE, broken at the discharge amplifier's output. The loop has no DC path,
* so 1 Tohm from VOUT and from ELEC to vx sets its operating point and leaves it alone above 10 Hz.
XL2 l2_h l2_hn l2_amp l2_amp_n l2_hold l2_hold_n l2_fast l2_fast_n l2_dis l2_dis_n VDD VDDD 0 loop_controls
+ hold_on=1 dis_on=1
Il2_ref 0 l2_iref {iref}
XB2 l2_iref VDD 0 l2_h l2_hn l2_ib_fc l2_ib_fb l2_ib_dis VDD bias
XFC2 VREF l2_vx l2_vout VDD 0 l2_ib_fc l2_amp l2_amp_n ota_fc
XFB2 l2_vout VREF l2_vx VDD 0 l2_ib_fb l2_h l2_hn l2_hold l2_hold_n l2_fast l2_fast_n ota_fb
XCAP2 l2_elec l2_vx l2_vout 0 cap_array
XW4 l2_vx 0 cparasitic c=10f
XW5 l2_vout 0 cparasitic c=10f
XW6 l2_elec 0 cparasitic c=60f
Cl2_load l2_vout 0 2p
XDIS2 l2_vout VREF l2_a VDD 0 l2_ib_dis l2_dis l2_dis_n discharge_amp
Vinj2 l2_elec l2_a 0 AC 0
Iinj2 0 l2_elec AC 0
XEL2 l2_elec l2_src electrode
Vl2_src l2_src bath DC 0.1
Rl2_dc_out l2_vout l2_vx 1e12
Rl2_dc_elec l2_elec l2_vx 1e12

.control
set num_threads=1
op
let preamp_offset = v(l1_b) - v(vref)
let discharge_offset = v(l2_vout) - v(vref)
let stim_offset = v(elec) - v(vstp)
echo "preamp_vout_minus_vref_v = $&preamp_offset"
echo "discharge_vout_minus_vref_v = $&discharge_offset"
echo "stim_elec_minus_vstp_v = $&stim_offset"

* voltage injection, and the buffer's closed loop from its level
alter vinj1 acmag = 1
alter vinj2 acmag = 1
alter vstp0 acmag = 1
ac dec 40 10 100meg
let tv1 = -v(l1_a) / v(l1_b)
let tv2 = -v(l2_a) / v(l2_elec)
let closed = v(elec) / v(vstp)
let t3 = closed / (1 - closed)
let t3_db = db(t3)
let t3_deg = 180 / pi * cph(t3)
meas ac stim_ugf when t3_db=0 fall=last
meas ac stim_phase find t3_deg at=stim_ugf
let stim_pm_deg = 180 + stim_phase
echo "stim_ugf_hz = $&stim_ugf"
echo "stim_pm_deg = $&stim_pm_deg"
let voltage_run = ac1.tv1

* current injection
alter vinj1 acmag = 0
alter vinj2 acmag = 0
alter vstp0 acmag = 0
alter iinj1 acmag = 1
alter iinj2 acmag = 1
ac dec 40 10 100meg
let ti1 = i(vinj1) / (1 - i(vinj1))
let ti2 = i(vinj2) / (1 - i(vinj2))
let t1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let t1_db = db(t1)
let t2_db = db(t2)
let t1_deg = 180 / pi * cph(t1)
let t2_deg = 180 / pi * cph(t2)
meas ac preamp_ugf when t1_db=0 fall=last
meas ac preamp_phase find t1_deg at=preamp_ugf
meas ac discharge_ugf when t2_db=0 fall=last
meas ac discharge_phase find t2_deg at=discharge_ugf
let preamp_pm_deg = 180 + preamp_phase
let discharge_pm_deg = 180 + discharge_phase
echo "preamp_ugf_hz = $&preamp_ugf"
echo "preamp_pm_deg = $&preamp_pm_deg"
echo "discharge_ugf_hz = $&discharge_ugf"
echo "discharge_pm_deg = $&discharge_pm_deg"
.endc
.end
