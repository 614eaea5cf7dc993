# Load well ties shorted the whole PMOS load to vdd

## What was seen

LVS of the first ota_fc found every device of the XM7/XM8 stacks with all four terminals on one net,
and pg, p7a and p7b missing from the layout.

## Cause

The box that joined each well tie to its dummy line took its lower edge from the bottom tie and its
upper edge from the top tie, so for the top tie it covered the whole block in Metal1.

## Fix

The two ties are joined by one box each, below the bottom dummy line and above the top one.
