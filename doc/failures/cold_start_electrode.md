# Cold start moves the electrode away from its rest voltage

## What was seen

In the wake testbench at tt (signoff sim, schematic), the first wake-up after reset found vx about 0.17 V away from its RECORD
value. RESTORE then drove ELEC from 1.600 V to 1.379 V so that VOUT came back to VREF. In RECORD, Ce
relaxes back through the electrode's 1 Gohm (3 s) at about 73 mV/s, and ota_fb, which can deliver only
0.7 pA into vx, cannot follow 7.6 pF times that rate. VOUT drifts by about 10 mV/ms.

## Cause

The wake sequence corrects the charge on vx by moving the electrode, as planned, and the electrode then
drifts back. Any displacement of the electrode from its rest voltage by RESTORE or DISCHARGE therefore
shows at VOUT as a slow ramp of 50 times the electrode's relaxation rate, filtered by the high-pass
corner. This is the mechanism of the long power-down case of the second review, and it also holds for a
cold start.

## Fix

Open. vx must be restored to VREF before dis is asserted, so that RESTORE only returns the electrode by
the difference of the two offsets. A reset path from VOUT to vx in BIAS, or a stronger fast mode of
ota_fb, is the candidate.
