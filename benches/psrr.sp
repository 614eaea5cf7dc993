* psrr: input-referred supply rejection at 1 kHz in RECORD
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
ac lin 3 900 1.1k
meas ac signal_gain find vm(vout) at=1k
alter vsig acmag = 0
alter vsup acmag = 1
ac lin 3 900 1.1k
meas ac supply_gain find vm(vout) at=1k
let psrr_db = 20 * log10(ac1.signal_gain / supply_gain)
echo "psrr_db = $&psrr_db"

* rejection against frequency for the datasheet, supply first while its acmag is still set
ac dec 20 10 100k
let supply_curve = vm(vout)
alter vsig acmag = 1
alter vsup acmag = 0
ac dec 20 10 100k
let psrr_curve = db(vm(vout) / ac3.supply_curve)
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_curve
.endc
.end
