* clock_stop: the clock stops in STIM_POS, and the phase timer must release ELEC
.include board.sp
.include supplies.sp
.include sequencer.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* The electrode alone takes no current once its 3 nF has charged, so a driven ELEC would not show at
* the pin. 10 kohm across it draws 50 uA while the buffer holds VSTP. It sits behind the ammeter, as in
* the stim testbench.
Rshunt elec_e bath 10k

* wake at 20 us, RECORD from 765 us, the request at 770 us, STIM_POS from the rising edge at 805 us
Vwake wake 0 PWL(0 0 20u 0 20.001u {vddd})
Vstim stim_req 0 PWL(0 0 770u 0 770.001u {vddd})
.csparam clock_high={vddd}

* the nodes that the figure reads
.save v(clk) v(stim_en) i(vpin_elec) v(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* The sine clock is replaced by 81 pulses with the same rising edges, 5 us and every 10 us after, so the
* edge at 805 us that starts STIM_POS is the last one, the timer's longest case. We tried stopping the
* sine with stop, alter and resume, but the resumed run stalls at once ('timestep too small').
* The run watches 1.05 ms after that edge, past the 1 ms that the row allows.
alter @vclk[pulse] = [ 0 $&clock_high 4.5u 1u 1u 4u 10u 81 ]
tran 1u 1.86m

echo "watch 1.05e-3" > values.txt
let vddd_level = v(vddd)[length(v(vddd)) - 1]
echo "vddd $&vddd_level" >> values.txt
linearize v(clk) v(stim_en) i(vpin_elec)
wrdata wave.txt v(clk) v(stim_en) i(vpin_elec)
.endc
.end
