* noise: input-referred noise from 100 Hz to 5 kHz in RECORD, at the electrode's source
.include board.sp
.include supplies.sp
.include record_mode.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1 AC 1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

.control
set num_threads=1
op
let offset = v(vout) - v(vref)
echo "vout_minus_vref_v = $&offset"
noise v(vout) vsig dec 50 100 5k
setplot noise2
let vn_uvrms = 1e6 * inoise_total
echo "vn_uvrms = $&vn_uvrms"

* input-referred density for the datasheet, over a wider span than the row
noise v(vout) vsig dec 20 10 100k
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt inoise_spectrum
.endc
.end
