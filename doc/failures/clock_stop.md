# Electrode held at a stimulation level while the clock is stopped

## What was seen

The sequencer holds stim_en and stim_ph in registers, so a clock that stops in STIM_POS or STIM_NEG left
the stimulation buffer driving ELEC at VSTP or VSTN for as long as the clock stayed stopped. Nothing in
the analog path limited a phase. An implant must never allow this.

## Cause

The length of a phase came from the sequencer's counter alone. The buffer took its enable straight from
the level shifter of stim_en.

## Fix

A clockless timer (circuits/stim_timer.sp) now sits between the level shifters and the buffer's enables.
While stim_en is high, a 1:100 copy of the buffer's own bias diode (about 10 nA) charges a 3 pF capacitor
from the start of each phase, one capacitor for each phase. Once either passes a NOR threshold near 2 V,
a weak latch pulls both to VDD and the buffer's enable is forced low, so the buffer lets go and stays
released until stim_en falls. While stim_en is low both capacitors are held at VSS and the copy is off,
so every pulse starts from zero.

A normal 250 us phase brings the capacitor to about 1 V, so it never reaches the threshold. Runs of the
timer with the bias block, level shifters and buffer alone (scratch decks, schematic, not part of CI) gave
these times from the phase edge to the release:

| Case | Process, VDD, temperature | Positive phase (us) | Negative phase (us) |
|---|---|---|---|
| tt | tt, 3.3 V, 27 C | 498 | |
| slow | ss, 3.0 V, 0 C | 453 | |
| fast | ff, 3.6 V, 70 C | 544 | |
| ff, low supply, cold | ff, 3.0 V, 0 C | 391 | 364 (first cut, 5 nA and 1.5 pF) |
| ss, high supply, cold | ss, 3.6 V, 0 C | 565 | |

The negative phase releases a little earlier, because the positive phase's capacitor, left near 1 V,
weakens one PMOS of the NOR's pull-up and lowers the threshold for the other input.

The clock_stop testbench runs the channel with its sequencer from a wake request into STIM_POS, with
10 kohm across the electrode so that a driven ELEC shows as 50 uA at the pin. The clock's edge at 805 us
that starts STIM_POS is its last one (the longest case, since the timer starts there), and stim_drive_us
is the time from that edge until the current at ELEC falls below 1 uA for good.

| Corner | stim_drive_us (us) | Run folder |
|---|---|---|
| tt | 507 | build/run/clock_stop_tt |
| slow | 462 | build/run/clock_stop_slow |
| fast | 552 | build/run/clock_stop_fast |

These are `signoff sim clock_stop` runs on the schematic blocks with the extracted core, nominal sample.
With the timer in place the other stimulation figures were rerun at tt on the same circuits: the stim
testbench gave 82.2 uA peak (84.0 before) with levels of +0.49999 V and -0.49999 V, the stab testbench
106.8 deg for stim_pm (unchanged), and the recovery testbench 0.5915 ms. The stim testbench at the fast
corner gave 83.4 uA (85.6 before). The mismatch samples of stim_limit and the stim testbench at the slow
corner were not rerun.

## Problems met on the way

The first cut of the timer drove the buffer's en from an inverter with a 0.45 um pull-down. Its faster
falling edge raised the disable spike into 100 ohm from 84.0 to 88.2 uA at tt (stim testbench, signoff sim,
schematic). A 2 um long pull-down brings it back to 82.3 uA on the 100 ohm run alone.

With a stack of twelve 0.3/10 um devices for 5 nA, the stim testbench stopped with 'timestep too small'
about 1.5 us after the enable edge in the electrode and 1 kohm runs, and which run failed changed with the
order of the netlist. The stack of six with a 3 pF capacitor ran through. The stop, alter and resume
commands of ngspice could not stop the sine clock in the clock_stop testbench either, since the resumed
run stalled at once, so that testbench replaces the sine with 81 pulses that have the same rising edges.

## Also in this change

The slow enable inverters XSI1N and XSI2N of the buffer were 20 um long, outside the PSP cards' range.
Each is now two 10 um devices in series. On the 100 ohm run of the stim testbench at tt with the buffer
driven straight from the level shifter, the enable peak moved from 81.0 to 80.3 uA and the disable peak
from 84.0 to 83.7 uA.

With the timer in the channel, the supply testbench at tt and 70 C stopped with "singular matrix": the
first operating point, in OFF, needed gmin stepping, and settle.py fails every run whose point is not
found by plain Newton. While en is low, the timing stack's nodes and ti sat between devices that were all
off, so their node sets from the run held in INIT were only snapshots, and Newton did not find its way
from them (a copy of the run with the timer replaced by wires, or with those node sets left out, needed
no fallback). A PMOS now holds the stack at vdd and an NMOS holds ti at vss while en is low. A first try
held ti at vdd instead, which let one of the phase switches conduct into the cleared capacitor: 67 uA in
power-down and 254 uW in RECORD at tt. With the two devices the supply testbench at tt gave 31.44 uW and
0.39 nA in power-down at 70 C, and clock_stop 507 us (`signoff sim ... supply stim clock_stop --corner tt`,
main checkout, build/run/timer_fix).
