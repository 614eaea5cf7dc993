# Transient testbenches that stalled at their start

## What was seen

Four ways of starting the channel's transients failed at one corner or another, each with ngspice's
'timestep too small'.

- A start from zero with `uic` and the supplies at their values stalled at the first time point on the
  board's IREF clamp diode. With a 10 pF source capacitance and 10 kohm in the diode the stall moved to
  the moment the pin is taken in BIAS.
- A supply ramp from the unpowered operating point clamped ELEC to about 0.3 V, because the stimulation
  buffer's PMOS drain on ELEC is a forward-biased diode while VDD is still low, and a settling run
  sometimes stalled near VDD = 1.45 V.
- The cold wake-up with `uic` and the sequencer stalled at the first time point at tt and at the fast
  corner, but ran with static controls.
- A start from a settled power-down with every node given by .ic lines stalled after 10 ns, because the
  PSP models' inner nodes are not among the nodes that wrnodev writes.

## Cause and fix

The IREF clamp diode switches off abruptly. The platform's reference source is now a current source that
runs smoothly out of compliance 0.3 V above VDD (benches/supplies.sp), with 10 pF and 100 Mohm across it
and 10 kohm to the pin.

The settling runs and the transients that need no particular start (recovery, seq, supply, stim,
startup) begin at an operating point in INIT, the one mode in which every node of the channel is defined
at DC, and go to OFF within a few microseconds. ngspice finds that point by Newton or by gmin stepping,
and at some corners only by its transient operating point, which is still a settled INIT because INIT
has a DC solution. The figures of these testbenches are taken well after it.

d_cosim tightens ngspice's truncation tolerance (trtol = 1), which made the cold start's first step fail.
The wake testbench therefore gives its transient a first step of 10 ns and a largest step of 1 us.
