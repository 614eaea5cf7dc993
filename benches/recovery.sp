* recovery: back to recording after a biphasic pulse
.include board.sp
.include supplies.sp
.include sequencer.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1 AC 1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* wake, RECORD for 0.5 ms, then one pulse request
Vwake wake 0 PWL(0 0 0.1m 0 0.100001m {vddd})
Vstim stim_req 0 PWL(0 0 1.4m 0 1.400001m {vddd} 1.5m {vddd} 1.500001m 0)

* the nodes that the figures read
.save v(vout) v(stim_en) v(elec) v(bath) i(vpin_vref) v(en_bias) v(en_amp) v(init) v(hold) v(fast) v(dis) v(stim_ph) v(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1u 5.1m 0 2u
wrnodev nodes.txt
echo "watch 3e-3" > values.txt
let vddd_level = v(vddd)[length(v(vddd)) - 1]
echo "vddd $&vddd_level" >> values.txt
linearize v(vout) v(stim_en) v(elec) v(bath) i(vpin_vref) v(en_bias) v(en_amp) v(init) v(hold) v(fast) v(dis) v(stim_ph)
wrdata wave.txt v(vout) v(stim_en) v(elec) v(bath) i(vpin_vref) v(en_bias) v(en_amp) v(init) v(hold) v(fast) v(dis) v(stim_ph)
.endc
.end
