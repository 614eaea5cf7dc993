# Charge at the fast-to-normal handover of ota_fb

## What was seen

In the preamplifier on its own at tt (ideal bias currents, supply ramp, fast held for 2 ms and then
released), VOUT stepped by +6.8 mV when fast fell and then relaxed towards the normal-mode value with
the 16 ms high-pass time constant. The band at VOUT is 5 mV wide, so the step alone would make every
wake-up and recovery miss.

## Cause

When fast falls, the tail current drops 640 times and every diode node of the output mirrors slews by
about n UT ln(640), roughly 0.22 V. The charge that each node's capacitance gives back reaches vx
through that node's own ratio to the output. The sink side reaches vx in one step (1/640) and the
source side in two (1/64, then 1/10 from source_diode), so the two sides do not return the same charge.
The sink side gave about 1 fC more, which is 6.8 mV on CF.

A symmetric version, with a full-current PMOS diode on the source side and equal dummy loads on both
NMOS diodes, was tried. It moved the charge to +0.5 fC, but its mirror ratios changed with the
inversion level, so ota_fb's offset moved by 16 mV between fast and normal instead of 1.2 mV. It was
dropped.

## Fix

A cap_cmim of 4.5 um by 4.5 um (about 31 fF) on source_diode returns the missing charge on the source
side. The cap was sized with an earlier array (CI as one instance, top plates on vx), where the step
after the handover became +0.2 mV at tt, -2.2 mV at the slow corner and -9.5 mV at the fast corner
(preamplifier alone, ideal bias currents, supply-ramp transient, outside CI). With the array as it now
stands, bottom plates on vx, the same run gives +1.3 mV at tt; slow and fast were not rerun. At the
fast corner the residual is not the
handover charge: at 70 C the normal-mode offset differs from the fast-mode offset by about 10 mV,
because junction leakage is then comparable with the 0.7 pA output currents of the normal mode. That
part is still open.
