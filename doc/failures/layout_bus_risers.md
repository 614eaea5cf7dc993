# Drops into the ota_fb bus from both sides met

## What was seen

With all drops into the Metal3 bus of ota_fb on Metal2, DRC reported M2.b and V2.b where a drop from
a block above and a drop from the small devices below reached tracks past each other at nearly the
same x. After the drops from below moved to Metal4, one of them (vss of xlag at x = 104.07) ran
under the Metal4 drop of vref at x = 104.2, and LVS reported vref and vss shorted.

## Cause

A drop spans every track between its device and its own track, so two drops from opposite sides
overlap whenever their tracks are in the wrong order, and DRC cannot see an overlap on one layer
as anything but a wider wire.

## Fix

Drops from above the bus are Metal2 and risers from below are Metal4. The script stops if a riser
comes within 0.8 um of the four Metal4 drops (vx, vref, vout, vdd) that cross the bus from ota_fc.
