* seq: a 100 uV, 1 kHz tone recorded through wake-up, a pulse and recovery
.include board.sp
.include supplies.sp
.include sequencer.sp
.include ../circuits/channel.sp

Bsig esrc bath V = 0.1 + 100u * sin(2 * pi * 1k * time)
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* wake, then a pulse request once the first window has been recorded
Vwake wake 0 PWL(0 0 0.1m 0 0.100001m {vddd})
Vstim stim_req 0 PWL(0 0 3.1m 0 3.100001m {vddd} 3.2m {vddd} 3.200001m 0)

* the nodes that the figures read
.save v(vout) v(elec) v(bath) v(wake) v(stim_en) v(stim_ph) v(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1u 7.8m 0 2u
let vddd_level = v(vddd)[length(v(vddd)) - 1]
echo "vddd $&vddd_level" > values.txt
echo "wake_delay 1e-3" >> values.txt
echo "recovery_delay 2e-3" >> values.txt
echo "window 2e-3" >> values.txt
linearize v(vout) v(elec) v(bath) v(wake) v(stim_en) v(stim_ph)
wrdata wave.txt v(vout) v(elec) v(bath) v(wake) v(stim_en) v(stim_ph)
.endc
.end
