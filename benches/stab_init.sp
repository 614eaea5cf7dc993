* stab_init: loop gain of ota_fc as a follower through the INIT switch, Tian probe at ota_fc's output
.include board.sp
.include supplies.sp
.include init_mode.sp
.include loop_replica.sp

Vsig esrc bath DC 0.1
XREP ELEC VOUT vx VREF IREF VDD VDDD 0 en_bias en_amp init hold fast dis loop_a ELEC loop_replica
Vinj loop_b loop_a 0 AC 0
Iinj 0 loop_b AC 0
Vwire loop_b VOUT 0

.control
set num_threads=1
op
let offset = v(vout) - v(vref)
echo "init_vout_minus_vref_v = $&offset"
.endc
.include tian.sp
.control
let init_pm_deg = loop_pm
let init_ugf_hz = loop_ugf
echo "init_pm_deg = $&init_pm_deg"
echo "init_ugf_hz = $&init_ugf_hz"
.endc
.end
