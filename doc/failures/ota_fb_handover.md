# Offset and charge at the fast-to-normal handover of ota_fb

ota_fb sets the high-pass corner with a normal tail of about 0.9 nA, and SETTLE runs it with a fast tail
190 times larger. When fast falls, VOUT must stay where the fast loop left it, so the OTA's offset may not
change between the two tails and the switch may not leave charge on vx. The budget at the end of SETTLE
is 1.5 mV at VOUT for the offset change and 1.0 mV (0.15 fC on vx, with CF of about 150 fF) for the charge.

## What was seen

At the fast corner (ff, 3.6 V, 70 C, passives bcs) the earlier ota_fb settled in RECORD 13.7 mV away from
the value that its fast state had left at the end of SETTLE. This was the whole channel as schematics,
woken from zero with the wake-up deck of that time (power-up ramp, then BIAS, INIT, RESTORE and SETTLE),
against the RECORD operating point found from its node voltages. ota_fb on its own (vx held at VREF by a
source) showed the same thing: 14.5 mV between the two offsets, and only 4.0 pS of normal-mode gm.

## Cause

Two leakage paths at 70 C on the fast corner were as large as the 0.5 to 0.7 pA normal-mode currents.

| Device | Leakage | Effect |
|---|---|---|
| xsource_out, PMOS output on vx, gate near VDD | 92 fA gate-induced drain leakage and 17 fA junction leakage into vx | 109 fA against 4 pS is about 27 mV of input offset, only partly cancelled by the sink side |
| xsource_off, minimum off switch on the 7 pA PMOS diode | picoamperes from VDD | source_diode sat 30 mV below VDD, so the source side lost most of its gain |

With the normal gm at 4 to 6 pS, every femtoampere on vx moved the offset by about 0.2 mV. We cut the
leakage first, then checked gm over temperature, and only then raised gm.

## Fix

vx now sees only two NMOS junctions. The source side ends in a current splitter: the PMOS mirror feeds
node split, and two NMOS diodes take the current from split, 39 units into inn (VREF) and one unit into
vx. ota_fc holds vx within millivolts of VREF, so both diodes see the same gate and drain voltages and
keep their ratio from nanoamperes to picoamperes. At the fast corner the junction current on vx is now
4.5 fA (2.6 fA from xsplit_out, 1.9 fA from xsink_10), both out of vx. The rest of the changes are these.

| Change | Reason |
|---|---|
| output currents of 2.8 pA, 1/160 of the diodes | normal gm of 30 to 37 pS, fHP near 35 Hz |
| NMOS cascode on the source-side mirror, gate on inn | with its drain near VDD, xmirror_2 leaked 3.8 pA (3% of its branch) |
| PMOS mirror 1:1 with a replica cascode | keeps the drain voltages of xsource_diode and xsource_out equal in both states |
| no off switch on the PMOS diode | its leakage was what starved source_diode |
| fast tail dumped to vss while hold is high | RESTORE gets only the normal-mode offset current |
| NMOS gate (xlag) on diode_p, 980 um2 (630 um2 before the core was drawn) | returns the splitter's handover charge through the sink side |

gm needs no PTAT tail. The normal tail is a long device in weak inversion mirrored from a diode in
moderate inversion, and its current rises with temperature about as fast as UT does. The side current
grew from 0.33 nA at 0 C to 0.44 nA at 70 C on ff transistors, and fHP came out at 33.8 Hz (ff, 3.0 V,
0 C) and 34.7 Hz (fast corner). A plain 1/T law would have put the cold corner 26% higher.

The charge balance was set with ota_fb alone, vx held at VREF, input at the fast-state offset, and the
charge integrated over 500 us after each edge (reltol 1e-4, chgtol 1e-19).

| Corner | fast falls | hold rises | hold falls |
|---|---|---|---|
| tt | -0.046 fC | -0.034 fC | +0.026 fC |
| slow | +0.052 fC | +0.060 fC | -0.069 fC |
| fast | -0.040 fC | -0.026 fC | +0.021 fC |

## Results

Every figure below comes from the whole channel as schematics. The settling run starts in INIT from its
operating point and runs through RESTORE and SETTLE into RECORD at 670 us (benches/wakeup.sp). The RECORD
operating point comes from its node voltages by plain Newton, and gives fHP (.ac) and the input noise from
100 Hz to 5 kHz (.noise). The step is VOUT at 670 us minus VOUT at that operating point.

| Run | Step | fHP | Noise | Fast-state tau | RESTORE current into vx |
|---|---|---|---|---|---|
| tt | +0.17 mV | 34.7 Hz | 4.25 uVrms | 21.8 us | 0.044 pA |
| slow | +0.25 mV | 35.1 Hz | 3.97 uVrms | 23.3 us | 0.038 pA |
| fast | +0.13 mV | 34.7 Hz | 4.72 uVrms | 20.9 us | 0.063 pA |
| ss, 3.0 V, 70 C, wcs | +0.21 mV | 34.0 Hz | 4.62 uVrms | 28.6 us | 0.055 pA |
| ff, 3.0 V, 0 C, bcs | +0.10 mV | 33.8 Hz | 4.01 uVrms | 17.6 us | 0.040 pA |
| ff, 3.6 V, 70 C, wcs | +0.14 mV | 28.3 Hz | 4.32 uVrms | 26.4 us | 0.068 pA |
| ss, 3.0 V, 0 C, bcs | +0.25 mV | 42.9 Hz | 4.37 uVrms | 18.5 us | 0.035 pA |

The fast-state tau is the decay of VOUT after a 0.1 mV step on the electrode source, with the controls
held in SETTLE from the node voltages at 669 us. Under mismatch the step stayed small.

| Samples | RECORD offset (VOUT - VREF) | Step | RESTORE current into vx |
|---|---|---|---|
| tt, seeds 1 to 8 | -15.4 to +12.6 mV | -0.75 to +0.69 mV | -0.47 to +0.91 pA |
| fast, seeds 1 to 3 | -5.8 to +13.3 mV | -0.51 to +0.51 mV | -0.48 to +0.24 pA |

The largest RESTORE current, 0.91 pA, moves ELEC by 37 uV in 300 us. Without the steering the fast tail
would have driven vx with its fast-state gm of about 6.3 nS times the same offset, some tens of picoamperes.

The project's own testbenches agree at tt: fhp_hz = 34.6, vn_uvrms = 4.29, wake_ms = 0.546 (also 0.546
at the fast corner). In power-down at 70 C on the fast corner the VDD pin draws 1.97 nA, against 1.83 nA
with the earlier ota_fb (supply testbench), and the recording power is unchanged at 34.0 uW.

## What did not work

- A PMOS output with a cascode, biased from a second diode under the bias diode. GIDL went away, but
  the PMOS junctions along the output path (out, match and cascode devices) still put 48 fA into vx at
  70 C on ff, which left 1.8 mV between the two offsets. Series PMOS units on the output made it 100 fA.
- A normal tail of ten 1u/1u units in series. Its inner nodes stalled the wake-up transient at the fast
  corner (timestep too small). A single 1.8u/10u device replaced it.
- A splitter whose output device was twice as long as the reference units. DIBL then differed between the
  two, and the offset moved by 2.1 to 2.8 mV at every corner. Both now use the same 0.8u/3.2u unit.
- A 22u by 22u cap_cmim as the balance. It left +0.10 fC at tt and slow but +0.26 fC at the fast corner,
  because the MIM follows the passive corner and the gates it balances do not.
- The PMOS mirror without the replica cascode. The offset change grew to 0.39, 0.40 and 0.58 mV at tt,
  slow and fast.

## Open points

- The handover charge is balanced at the corners but not under mismatch, because each side's charge
  scales with its own mirror ratio. In the 330 us after fast falls VOUT moved by up to -2.4 mV (tt, seed 8)
  and +2.0 mV (fast, seed 1), still inside the 5 mV band.
- The first operating point of the settling run (INIT) sometimes falls back to ngspice's transient
  operating point, in 2 of 18 corner and sample runs with the earlier ota_fb and in 3 of 18 with this
  one. After such a
  fallback every node keeps about 1 pS to ground for the whole transient. At tt this put 1.5 pA through
  the INIT switch's vx terminal, and VOUT ramped by 21 mV/ms in RECORD. Our runs at tt, slow and tt seed
  3 therefore took node sets for that first point from a run that had converged.
- The RECORD operating point from the end of the wake testbench needed gmin stepping at the slow corner.
  The nodes of the stimulation buffer and the discharge amplifier ended 0.3 to 0.9 V away from their DC
  values, and with those node sets taken from the converged point, Newton converged plainly. The outcome
  flips with small changes elsewhere (removing a 2 fF wire load from ota_fb was enough). Our own RECORD
  point at ss with bcs passives behaved the same way.
