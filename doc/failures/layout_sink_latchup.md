# ota_fc's current sinks beyond the latch-up reach of their substrate tie

## What was seen

A KLayout check of the drawn core against the kit's latch-up rule LU.b, taken for each part of a
diffusion, found 17 places: 'Max. space from each part of N+Activ outside NWell to a substrate tie is
20.0 um', at (41.56, -33.573), (41.56, -32.118), (41.169, -30.663) and 14 more. They are the 15 working
rows and the two dummy rows of ota_fc's current sinks. The kit's deck as signoff runs it passed,
because it flags a diffusion only when no part of it is within 20 um of a tie.

## Cause

Each row of the sinks is four 10 um fingers in series, 42 um of N+ diffusion, and the array's only
substrate tie ran down its left side. Up to 23 um of each row lay more than 20 um from it.

## Fix

Two more ties run the length of the array, one below and one above it, each joined on Metal1 to the
dummy gates' line on vss and kept 0.76 um outside the thick oxide. The array is 25 um tall, so every
part of every row is within 20 um of a tie. A KLayout script run outside CI, and not kept in the
project, grew the substrate ties of the layout that `make layout` draws by 20 um in 0.5 um steps, as
the kit's deck does, and found no part of an N+ diffusion outside NWell left uncovered. `signoff run
signoff/preamp.toml` on the tree of commit 6df846f passed DRC and LVS, and its area figure stayed
36366 um2.
