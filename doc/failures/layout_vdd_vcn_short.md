# vdd riser crossed vcn on Metal3

## What was seen

LVS put the rppd end, the cascode gates and the leg's drain on vdd, and left the mirror's well as a
net of its own.

## Cause

The vdd riser from the Metal3 spine down to the mirror's tie ran on Metal3 at x = 56, where the vcn
route from the leg to the resistor and the cascode gates also runs on Metal3. The riser also landed
left of the tie, so the mirror's well was not on vdd.

## Fix

The riser moved to x = 59, over the tie and clear of the vcn route.
