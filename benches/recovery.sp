* recovery: back to recording after a biphasic pulse
.include board.sp
.include sequencer.sp
.include ../circuits/channel.sp

* electrode offset, and a calibration tone in RECORD after the watch
Bsig esrc bath V = 0.1 + 100u * sin(2 * pi * 1k * time) * (time >= 5m)
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel

* wake, RECORD for 0.5 ms, then one pulse request
Vwake wake 0 PWL(0 0 0.1m 0 0.100001m {vddd})
Vstim stim_req 0 PWL(0 0 1.2m 0 1.200001m {vddd} 1.3m {vddd} 1.300001m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1u 7m
echo "watch 3e-3" > values.txt
echo "gain_start 5e-3" >> values.txt
echo "gain_stop 7e-3" >> values.txt
.endc
.include record_point.sp
.control
linearize v(vout) v(stim_en)
wrdata wave.txt v(vout) v(stim_en)
.endc
.end
