# Held electrode voltage moved by each pulse

## What was seen

After a pulse the discharge loop returned ELEC 13.5 mV below the voltage that it had before the pulse
(tt, schematic, recovery testbench with ELEC written out). VOUT still recovered in 0.52 ms, because
SETTLE lets ota_fb re-centre vx on the new electrode voltage, so no row showed it. The electrode
relaxes only through its own 1 Gohm, about 3 s, so a train of pulses would have walked the electrode
away from the bath by the same step each time.

## Cause

The negative phase pulls ELEC 0.6 V below its held voltage while ota_fc is off, and vx follows through
CI to about 0.92 V, 0.58 V under VREF. xsplit_out in ota_fb is a diode from split to vx. With its source
that far down it took the whole splitter current (a few hundred pA) and discharged split itself into
vx, about 0.1 pC in the 250 us of the phase, which shows up as 13.5 mV on 7.5 pF of CI once the loop
has closed again.

## Fix

While hold is high a small NMOS ties split to VSS (xsplit_clamp), so both splitter diodes are off
whatever vx does. hold is high through every pulse, DISCHARGE and RESTORE, and each hold release is
followed by SETTLE, whose fast loop absorbs the charge that split gives when it comes back up. In
RECORD the clamp is off and its leakage takes the same fraction from both diodes, so it adds no offset.

The clamp alone left ota_fb's sink side running in hold, so ota_fb then pulled its full output current
(a few pA) out of vx whenever hold was high. In a pulse that is only a few fC, but it pushed the discharge
loop's DC point in the stab testbench, which closes vx through 1 Tohm, to VOUT 1.32 V below VREF, and the
phase margin could not be read. A second switch in series with the sink chain (xsink_hold, gate hold_n)
now opens the sink side in hold as well, so ota_fb puts no current into vx at all while hold is high.

## Result

With the clamp the held voltage moved by +0.9 mV instead of -13.5 mV, and recovery took 0.58 ms
instead of 0.52 ms (tt, schematic, `signoff sim` of the recovery testbench with ELEC and vx written
out). The recovery testbench now prints this shift as elec_held_shift_mv.
