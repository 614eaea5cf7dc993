* supply: recording power after a wake-up, then the current in power-down
.include board.sp
.include supplies.sp
.include sequencer.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* wake at 0.1 ms, RECORD from about 0.85 ms, power-down requested at 1.4 ms
Vwake wake 0 PWL(0 0 0.1m 0 0.100001m {vddd} 1.4m {vddd} 1.400001m 0)
Vstim stim_req 0 0

.control
set num_threads=1
tran 1u 3.5m
meas tran rec_vdd avg i(vpin_vdd) from=1.0m to=1.4m
meas tran rec_vddd avg i(vpin_vddd) from=1.0m to=1.4m
meas tran rec_iref avg i(vpin_iref) from=1.0m to=1.4m
meas tran rec_elec avg i(vpin_elec) from=1.0m to=1.4m
meas tran rec_en_amp min v(en_amp) from=1.0m to=1.4m
meas tran off_vdd avg i(vpin_vdd) from=3.0m to=3.5m
meas tran off_vddd avg i(vpin_vddd) from=3.0m to=3.5m
meas tran off_iref avg i(vpin_iref) from=3.0m to=3.5m
meas tran off_elec avg i(vpin_elec) from=3.0m to=3.5m
meas tran off_en_bias max v(en_bias) from=3.0m to=3.5m
let supply = v(vsup)[length(v(vsup)) - 1]
let logic = v(vsupd)[length(v(vsupd)) - 1]
let rec_power_uw = 1e6 * (supply * (rec_vdd + rec_iref) + logic * rec_vddd)
let pd_current_ua = 1e6 * (abs(off_vdd) + abs(off_vddd) + abs(off_iref))
let elec_record_pa = 1e12 * abs(rec_elec)
let elec_off_pa = 1e12 * abs(off_elec)
* no figure unless the windows lie in RECORD and in OFF
if rec_en_amp gt 0.9 * logic and off_en_bias lt 0.1 * logic
echo "rec_power_uw = $&rec_power_uw"
echo "pd_current_ua = $&pd_current_ua"
echo "elec_record_pa = $&elec_record_pa"
echo "elec_off_pa = $&elec_off_pa"
else
echo "the averaging windows are not in RECORD and OFF"
end
.endc
.end
