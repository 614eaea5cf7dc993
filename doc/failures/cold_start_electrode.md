# Cold start moves the electrode away from its rest voltage

## What was seen

In the wake testbench at tt (signoff sim, schematic, first cut), the first wake-up after reset found vx
about 0.17 V away from its RECORD value. RESTORE then drove ELEC from 1.600 V to 1.379 V so that VOUT came
back to VREF. In RECORD, Ce relaxed back through the electrode's 1 Gohm at about 73 mV/s, and ota_fb,
which could deliver only 0.7 pA into vx, could not follow 7.6 pF times that rate. VOUT drifted by about
10 mV/ms.

## Cause

The wake sequence corrected the charge on vx by moving the electrode, and the electrode then drifted
back. Any displacement of the electrode by RESTORE or DISCHARGE shows at VOUT as a slow ramp of 50 times
the electrode's relaxation rate.

## Fix

Every wake-up now starts with INIT (150 us). A PMOS switch across CF, closed by the new control init,
makes ota_fc a unity-gain follower and brings vx to VREF from wherever it is, with the electrode
undriven. Moving vx by 1 V then moves ELEC by only CI / (CI + Ce), about 2.5 mV. The switch's well sits
on VREF, so that its junctions on vx see almost no bias in RECORD and in OFF, and its minimum size keeps
its channel charge small. RESTORE only has to return the difference of the two amplifiers' offsets.

The wake testbench starts its first wake-up with vx at the ground rail and the electrode at rest, and
prints ELEC's shift from the start of BIAS to the end of SETTLE (elec_shift_mv). The follower's loop is
shown stable by init_pm_deg in the stab log.
