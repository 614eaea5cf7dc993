* psrr: input-referred supply rejection at 1 kHz in RECORD
.include board.sp
.include record_mode.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1 AC 1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel

.control
set num_threads=1
ac lin 1 1k 1k
let signal_gain = vm(vout)[0]
alter vsig acmag = 0
alter vsup acmag = 1
ac lin 1 1k 1k
let supply_gain = vm(vout)[0]
let psrr_db = 20 * log10(signal_gain / supply_gain)
echo "psrr_db = $&psrr_db"
.endc
.end
