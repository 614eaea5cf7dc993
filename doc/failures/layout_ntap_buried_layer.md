# The kit's ntap1 forces wide well spacings

## What was seen

With ntap1 cells as well ties, the load block and the XM9 well 0.85 um apart failed NBL.c ("Min.
PWell width between nBuLay regions (different net) is 3.2 um") and NBL.d (2.2 um to NWell), besides
NW.b1.

## Cause

ntap1 draws nBuLay (32/0) around its Activ, so every tie brings the buried-layer spacings along,
although no device of the core needs the buried layer.

## Fix

Well and substrate ties are drawn by the script's own tap() as Activ, contacts and Metal1 (with pSD
for a substrate tie). Magic then extracts a plain nwell contact. Separate wells are kept at least
1.8 um apart (NW.b1), and every tie sits 0.62 um inside its well (NW.e1).
