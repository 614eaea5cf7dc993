# Stimulation buffer: current spikes at the phase and enable edges

## What was seen

In the first cut of the stimulation buffer (stimulation buffer alone, tt, 100 ohm load), pulling the
first stage's output low at disable gave a -230 uA spike into the electrode, and the 1 V step of the
level mux at each phase change added about 6 uA above the 80 uA limit.

## Cause

Both edges couple into out through the Miller capacitor and through the input pair's gate
capacitance, faster than the loop can correct.

## Fix

The first stage's output is left floating when the buffer is off, and 0.5 pF on the mux output slows the
level step to tens of nanoseconds. The peak then sits about 1 uA above the plateau. The floating node is
one of the weakly defined nodes of the design note "No operating point for the whole channel in RECORD".

## The disable edge

In the channel's stim testbench, once its shunt was moved behind the pin's ammeter, the current at ELEC
with 100 ohm across the electrode reached 126 uA at tt, 114 uA at the slow corner and 124 uA at the fast
corner, for about 0.3 ns when stim_en fell. The output NMOS, whose gate was pulled down in a nanosecond,
gave its channel charge back into ELEC. Weakening only the pull-down of its gate made the spike larger
(171 uA at the fast corner), because the tail's charge then reached the mirror through the second stage.
Two weak inverters now derive slow copies of en and en_n for every device that releases the output
stage, so the whole stage lets go over a few hundred nanoseconds. The largest current is then 83.8 uA
at tt, 81.4 uA at the slow corner and 85.2 uA at the fast corner (signoff sim of stim, schematic), and at
most 90.2 uA over 10 mismatch samples at the fast corner.
