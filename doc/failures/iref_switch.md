# Supply rejection lost in the bias block's IREF switch at the slow corner

## What was seen

At the slow corner (ss, 3.0 V, 0 C) the psrr testbench gave 43.6 dB against 50 dB, while tt gave 91.7 dB
(signoff sim, schematic). Tracing the 1 kHz supply response through the nodes showed ota_fc's bias diode
gate vbp following VDD by only 0.87, the bias block's cascode gate ref_c moving by 0.43 V/V and the IREF
pin by 23 V/V.

## Cause

The reference stack puts two gate voltages, about 2.0 V at ss and 0 C, on the source of the NMOS pin
switch, whose gate is at VDD = 3.0 V. With its body effect the switch was only just on and worked as a
cascode, so ref_c followed VDD and so did every mirrored current.

## Fix

A PMOS (2u/6u, gate on en_n) now sits in parallel with the NMOS switch and carries the current when the
NMOS runs out of gate drive. With the extracted core the slow corner then gave 72.7 dB (signoff sim psrr,
slow).

Its first version had its well on VDD. In OFF the pin floats up to the platform's clamp above VDD, so
that well was a forward-biased diode, and the power-down current at the IREF pin rose to 25 to 70 nA at
70 C (supply testbench, fast corner and the ss, 70 C crossing). The well now sits on the pin itself, and
the whole power-down current at the fast corner and 70 C fell to 1.6 nA (signoff sim supply, fast).
