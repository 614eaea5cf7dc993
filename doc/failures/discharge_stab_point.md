# Discharge loop's operating point at 70 C

## What was seen

The stab testbench reads the discharge loop's phase margin at the loop's DC point, which it prints as
VOUT - VREF. At the fast corner that point was 49.1 mV from VREF, within 1 mV of the 50 mV bound that
benches/settle.py puts on any operating point, and the margin read there was 73.6 deg against 63.4 and
62.1 deg at tt and slow.

## Cause

The loop has no DC path through CI, so two resistors from VOUT and from ELEC to vx set its point. With
ota_fb open in hold, only these resistors and the junction leakage hold vx. At 1 Tohm, the leakage into vx
at 70 C moved the point by tens of millivolts, and the margin was read on a different part of ota_fc's
characteristic than at the other corners.

## Fix

Both resistors are now 10 Gohm, which still leaves the loop's gain alone above 10 Hz, far below its
unity-gain frequency of about 600 kHz. The point is then -0.14, +0.18 and -0.39 mV from VREF at tt, slow and
fast, and the margins are 63.4, 62.1 and 65.8 deg (signoff sim, stab testbench, extracted core).
