* wake: wake-up from a cold channel with vx at a rail, and again after 2 ms of power-down
.include board.sp
.include supplies.sp
.include sequencer.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1 AC 1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* vx at the ground rail
.param vx_start=0
.include cold_vx.sp

* first wake 0.2 ms after reset, held 3 ms, low for 2 ms, second wake watched 3 ms
Vwake wake 0 PWL(0 0 0.2m 0 0.200001m {vddd} 3.2m {vddd} 3.200001m 0 5.2m 0 5.200001m {vddd})
Vstim stim_req 0 0

* the nodes that the figures read
.save v(vout) v(wake) v(elec) v(bath) i(vpin_vref) v(en_bias) v(en_amp) v(init) v(hold) v(fast) v(dis) v(stim_en) v(stim_ph) v(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* The first step decides whether the uic start converges, since d_cosim tightens trtol. A stall at
* the start is retried with 20 ns and then 5 ns (benches/settle.py).
tran 10n 8.25m 0 2u uic
wrnodev nodes.txt
echo "watch 3e-3" > values.txt
let vddd_level = v(vddd)[length(v(vddd)) - 1]
echo "vddd $&vddd_level" >> values.txt
wrdata wave.txt v(vout) v(wake) v(elec) v(bath) i(vpin_vref) v(en_bias) v(en_amp) v(init) v(hold) v(fast) v(dis) v(stim_en) v(stim_ph)
.endc
.end
