* ac: midband gain, flatness and high-pass corner in RECORD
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
ac dec 50 1 1meg
meas ac gain_db find vdb(vout) at=1k
meas ac band_min_db min vdb(vout) from=100 to=5k
let flat_db = gain_db - band_min_db
echo "flat_db = $&flat_db"
let corner_db = gain_db - 3
meas ac fhp_hz when vdb(vout)=corner_db rise=1
meas ac flp_hz when vdb(vout)=corner_db fall=last

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt vdb(vout) cph(vout)
.endc
.end
