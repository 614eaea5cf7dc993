# Discharge amplifier: full current at 0.1 V against phase margin

## What was seen

With an ideal transconductor in the discharge loop (stand-in of the preamplifier with a 150 kHz
low-pass), the phase margin fell from 84 deg at 10 uS to 49 deg at 40 uS and 27 deg at 140 uS.

## Cause

Between the electrode zero (5.3 kHz) and the pole of Rs with CI (about 2 MHz) the loop gain is flat at
Gm times 50 times Rs, so the crossover cannot fall inside that band and lands above the preamplifier's
low-pass corner. Full current 0.1 V from VREF needs about 100 uS, which leaves about 30 deg.

## Fix

The pair gives about 22 uS, so the 10 uA tail is fully steered about 0.6 V from VREF. VOUT is at its rail
until ELEC is within about 10 mV of its target, so the return time is set by the tail either way. An
earlier mirror of 1.2u/18u delivered only 6.5 to 9.4 uA while slewing, because its high drain voltage
lifted the tail until the second input device conducted. The mirrors are now 2.6u/18u.
