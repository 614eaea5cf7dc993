# Ties that reached their net only through the well

## What was seen

LVS matched the netlists but reported "the device at (59.6, -16) reaches the rest of its net only
through the well or substrate", and the same for the mirror's switch tie at (143.5, -40.5) and later
for the two tail stacks of ota_fb at (4.8, -85.3) and (11.3, -85.3).

## Cause

Magic merges every tie in a well into one net, so a tie that no metal joins to its net still looks
connected. The input pair's upper tie (its upper row of sources) was joined to the lower tie only
through the tail well. The switch tie and the tails' ties had no metal to vdd at all, because the
vdd risers landed beside them.

## Fix

A Metal1 strap joins the pair's two ties at the left end, the vdd riser of the switches lands on
their tie, and each tail stack's lower tie drops to the vdd track of the bus.
