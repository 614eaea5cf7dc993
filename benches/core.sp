* core: midband gain of the preamplifier core alone at 1 kHz, fed by the bias block, into 2 pF
.include board.sp
.include supplies.sp
.include record_mode.sp
.include ../circuits/bias.sp
.include ../circuits/level_shifter.sp

Vsig esrc bath DC 0.1 AC 1

* controls through their level shifters, and the bias block with its other branches taken to VDD
XLS1 en_bias en_bias_h en_bias_hn VDDD VDD 0 level_shifter
XLS2 en_amp en_amp_h en_amp_hn VDDD VDD 0 level_shifter
XLS8 init init_h init_hn VDDD VDD 0 level_shifter
XLS3 hold hold_h hold_hn VDDD VDD 0 level_shifter
XLS4 fast fast_h fast_hn VDDD VDD 0 level_shifter
XBIAS IREF VDD 0 en_bias_h en_bias_hn ib_fc ib_fb VDD VDD bias

XPRE ELEC VOUT VREF VDD 0 ib_fc ib_fb en_amp_h en_amp_hn en_bias_h en_bias_hn init_h init_hn hold_h hold_hn
+ fast_h fast_hn preamp

.control
set num_threads=1
op
let offset = v(vout) - v(vref)
echo "vout_minus_vref_v = $&offset"
ac lin 1 1k 1k
let gain_db = db(v(vout))
echo "gain_db = $&gain_db"
.endc
.end
