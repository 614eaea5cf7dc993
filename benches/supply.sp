* supply: recording power, then the current in power-down
.include board.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel

* RECORD, then OFF with hold raised 10 us before the rest falls
Vc_en_bias c_en_bias 0 PWL(0 {vddd} 0.61m {vddd} 0.610001m 0)
Vc_en_amp c_en_amp 0 PWL(0 {vddd} 0.61m {vddd} 0.610001m 0)
Vc_hold c_hold 0 PWL(0 0 0.6m 0 0.600001m {vddd})
Rc_en_bias c_en_bias en_bias 2k
Rc_en_amp c_en_amp en_amp 2k
Rc_hold c_hold hold 2k
Rc_fast 0 fast 2k
Rc_dis 0 dis 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k

.control
set num_threads=1
tran 1u 3m
meas tran rec_vdd avg i(vpin_vdd) from=0.1m to=0.6m
meas tran rec_vddd avg i(vpin_vddd) from=0.1m to=0.6m
meas tran rec_iref avg i(vpin_iref) from=0.1m to=0.6m
meas tran off_vdd avg i(vpin_vdd) from=2.5m to=3m
meas tran off_vddd avg i(vpin_vddd) from=2.5m to=3m
meas tran off_iref avg i(vpin_iref) from=2.5m to=3m
let supply = v(vsup)[0]
let logic = v(vsupd)[0]
let rec_power_uw = 1e6 * (supply * (rec_vdd + rec_iref) + logic * rec_vddd)
let pd_current_ua = 1e6 * (abs(off_vdd) + abs(off_vddd) + abs(off_iref))
echo "rec_power_uw = $&rec_power_uw"
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
