# vx coupling to the switching lines of ota_fb

## What was seen

The first extraction of the drawn core recorded well (34.08 dB, 3.96 to 4.70 uVrms) but lost the
fast-to-normal handover. At tt VOUT stepped by -6.6 mV when fast fell, against +0.2 mV on the
schematic, so recovery took 1.3 to 1.7 ms and did not settle at all at the fast corner within its
3 ms watch. The wake-up took 1.42 ms at tt. These came from `signoff sim` runs of the wake and
recovery testbenches with the extracted core.

## Cause

vx left ota_fb on a Metal3 track of the bus between its two rows, beside the tracks of fast_n, hold,
the mirror top and split, and its lines ran over the gates of the splitter. Every one of those swings
by volts or by n UT ln(190) at the handover edges, and 0.15 fC on vx is 1 mV at VOUT (CF is about 150 fF). The extracted
coupling from those lines added more charge than xlag was sized to return.

## Fix

vx gets no bus track. The two output devices (the sink chain's top and xsplit_out) are placed so
that their vx lines sit at the right end of their rows, clear of the gates, and they join the drop
from the capacitor array on Metal4 above the blocks, over a Metal3 sheet tied to vss. The layout
script asserts both placements. With the coupling gone, the remaining handover charge was balanced by
raising xlag from 630 um2 to 980 um2 of gate in the schematic, which the layout draws from it.

## Result

`signoff sim` with the extracted core: recovery 0.5235 ms at tt and at the fast corner, wake 0.549 ms
at the fast corner, function_tt 0.106 dB. DRC and LVS of the core pass in `signoff run` of the
preamplifier's configuration.
