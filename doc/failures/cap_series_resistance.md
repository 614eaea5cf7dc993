# Series resistance of cap_cmim at the picoampere node vx

## What was seen

With CI drawn as 50 unit instances and their top plates on vx, a transient of the preamplifier in
RECORD drifted by about 10 V/s at VOUT, which means about 1.5 pA of error current at vx, although ota_fb
can only deliver 0.7 pA there. The same transient with ideal capacitors settled within 0.1 mV of the
operating point. Newton also found no operating point in RECORD: with ideal capacitors it converged, and
with a 55 mohm resistor in series with CF it did not, while 1 ohm or more converged.

## Cause

Each cap_cmim holds a 55 mohm resistor in series with its top plate. On vx, 51 of them put about 900 S
next to ota_fb's output, whose transconductance is a few picosiemens. The roundoff of those
conductances in the matrix is of the order of femtoamperes to picoamperes at 1.5 V, which is the size of
the currents that set vx. This is a limit of double-precision simulation, not of the circuit.

## Fix

The array is turned over, so that the bottom plates face vx and the series resistors sit on ELEC and
VOUT, which are driven nodes. The option reltol is 1e-3 for every run of the channel. The cost is about
150 fF from vx to the substrate, which couples substrate noise into the input at a ratio of about one
to fifty. The layout must shield the bottom plates on vx from the substrate.
