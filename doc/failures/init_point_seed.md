# INIT points that plain Newton missed from the end of the run held in INIT

## What was seen

After ota_fc's sinks gained their substrate ties above and below, CI's run of the channel's
configuration on the extracted core gave no figure for the recovery testbench at slow and the supply
testbench at slow and 0 C: each testbench's first operating point, in INIT, needed dynamic gmin
stepping from the node sets of its run held in INIT, and the testbench refuses it. The extraction had
changed only in capacitances to vss, by under 1% on each net.

## Cause

The run held in INIT lasts 100 us and starts, at the slow corner, from ngspice's transient operating
point, since Newton and every fallback fail there. After 100 us the nodes that only femtoamperes define
are still far from the INIT point: the stimulation timer's four inner nodes at 2.21 V against 3.0 V,
the stimulation buffer's si1 at 0 V against 1.37 V, the discharge amplifier's m6 at 0 V against 0.98 V.
Whether Newton reaches the point from there turns on details as small as those capacitances.

## Fix

benches/settle.py now takes an operating point of the same circuit held in INIT, starting from the node
sets of the held run's end, with ngspice's fallbacks allowed, and writes its nodes with wrnodev. ngspice
ends every fallback with a Newton solve at the configured gmin, so those nodes are the INIT point
itself, and the testbench's plain Newton starts on its solution. Where that operating point fails, the
held run's end is the start, as before. With the change (`signoff sim signoff/channel.toml recovery
supply --corner slow --samples 0` on the tree of commit c29699a, extracted core), the operating point
came by plain Newton from the held run's end, and both testbenches' own points by plain Newton: recovery
0.594 ms, supply 28.2 uW, with the power-down current 4.0e-6 uA at 0 C and 1.24e-4 uA at 70 C.
