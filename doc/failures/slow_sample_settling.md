# Mismatch samples without an operating point at the slow corner

## What was seen

In CI's run of the channel's configuration, two of the slow corner's mismatch samples gave no figure.
For gain (ac, slow sample 27 of 30), the settling run's first operating point in INIT, started from the
node sets of the run held in INIT, needed gmin stepping, which the settling run then refused. For
stim_limit (slow sample 6 of 10), the stim testbench was still a plain deck that found its INIT point
alone. Newton, both gmin steppings and source stepping failed, and ngspice's transient operating point
diverged to NaN on VDD and stopped on a time step too small.

The no_settle fault's second entry, aimed at the recovery row, gave an error instead of a figure for the
same reason. Without SETTLE the channel ends the recovery testbench 34 mV from its RECORD point at VOUT
(tt), too far for Newton, and the RECORD point then needed gmin stepping.

## Cause

At ss and 0 C, the INIT point of some samples has nodes that only femtoamperes define (the off
stimulation buffer, ota_fb's mirrors), and Newton needs more than the configured 1000 iterations from an
approximate start. Where ngspice's fallbacks also fail, the testbench has nothing to start from.

## Fix

- The stim testbench now runs through benches/settle.py like the others. Its controls moved into
  benches/stim_controls.sp, so that a run held in INIT (with the fallbacks allowed) gives the node sets
  from which each of its three transients starts. In CI's first run with this change, slow sample 10
  still needed gmin stepping from those node sets, which the testbench then refused. Its figure is a
  current at ELEC that the picoamperes at vx cannot move, so gmin stepping is now allowed in the stim
  testbench alone, and a run that fails still fails.
- A run held in INIT whose fallbacks fail is repeated with gmin raised to 0.1 nS. It only seeds the runs
  that follow, which use the configured gmin.
- The settling run takes steps of up to 5 us, and where it stops or needs a fallback, a second attempt
  takes 1 us steps with the fallbacks allowed. Its end is only the start for the testbench's own
  operating point, which must still come by plain Newton and lie within 50 mV of VREF.
- A transient that ends too far from its RECORD point for Newton takes that point from a settling run
  through the wake-up into RECORD instead. The point does not depend on how the channel got there.
- The recovery and wake measures report the whole 3 ms watch when VOUT is still outside the band at its
  end, a lower bound that fails the row, rather than no figure.

## Result

With these changes (signoff sim, extracted core), slow sample 27 gives 34.04 dB and every one of the slow
corner's first 27 samples gives 34.04 to 34.11 dB, one of them (sample 12) through the settling run's
second attempt. The stim testbench gives 79.3 to 85.7 uA over slow samples 1 to 6, and 84.0 and 85.6 uA
at tt and fast. The recovery testbench with the no_settle patch takes its RECORD point through the
wake-up at tt and reports the whole watch, 3 ms.
