* stab_discharge: loop gain of the discharge loop in DISCHARGE, Tian probe at the discharge amplifier's output
.include board.sp
.include supplies.sp
.include discharge_mode.sp
.include loop_replica.sp

Vsig esrc bath DC 0.1
XREP ELEC VOUT vx VREF IREF VDD VDDD 0 en_bias en_amp init hold fast dis VOUT loop_a loop_replica
Vinj loop_b loop_a 0 AC 0
Iinj 0 loop_b AC 0
Vwire loop_b ELEC 0

* The loop has no DC path, so 10 Gohm from VOUT and from ELEC to vx sets its operating point, and
* leaves its gain alone above 10 Hz. With 1 Tohm, vx's leakage at 70 C put VOUT 49 mV off VREF.
Rdc_out VOUT vx 1e10
Rdc_elec ELEC vx 1e10

.control
set num_threads=1
op
let offset = v(vout) - v(vref)
echo "discharge_vout_minus_vref_v = $&offset"
.endc
.include tian.sp
.control
let discharge_pm_deg = loop_pm
let discharge_ugf_hz = loop_ugf
echo "discharge_pm_deg = $&discharge_pm_deg"
echo "discharge_ugf_hz = $&discharge_ugf_hz"
.endc
.end
