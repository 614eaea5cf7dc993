* wake: wake-up from reset and again after 2 ms of power-down
.include board.sp
.include sequencer.sp
.include ../circuits/channel.sp

* electrode offset, and a calibration tone in RECORD after the last watch
Bsig esrc bath V = 0.1 + 100u * sin(2 * pi * 1k * time) * (time >= 8.2m)
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel

* first wake 0.2 ms after reset, held 3 ms, low for 2 ms, second wake watched 3 ms
Vwake wake 0 PWL(0 0 0.2m 0 0.200001m {vddd} 3.2m {vddd} 3.200001m 0 5.2m 0 5.200001m {vddd})
Vstim stim_req 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1u 10.2m
echo "watch 3e-3" > values.txt
echo "gain_start 8.2e-3" >> values.txt
echo "gain_stop 10.2e-3" >> values.txt
.endc
.include record_point.sp
.control
linearize v(vout) v(wake)
wrdata wave.txt v(vout) v(wake)
.endc
.end
