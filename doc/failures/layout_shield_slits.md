# Shield plane under the capacitor array too wide for the slit rule

## What was seen

The first array, with one Metal1 plane on vss under all 91 units, failed DRC with Slt.c.M1
("Max. Metal1 width without requiring a slit = 30.00").

## Cause

A solid plane of 161 um by 89 um is far wider than 30 um.

## Fix

The plane is drawn as strips two units wide (23 um), joined by 1 um bars at the top and bottom of
the frame. The 1 um slits lie under the 0.8 um gaps between bottom plates, so every plate still
faces Metal1 over its whole area.
