# Wake-up of a sample whose ota_fb is far off balance

## What was seen

The wake testbench over its 8 mismatch samples at tt (`signoff sim signoff/channel.toml wake recovery --corner tt
--samples 8`, main checkout, build/run/cancel_wr, extracted core) met the wake-up at 0.607 to 0.629 ms on
seven samples, and took 1.70 ms on sample 4, against the 1 ms of wake_mismatch. Recovery on the same
sample took 1.72 ms, inside its 2 ms. In CI's run at 98bb719, with the earlier return follower in ota_fb,
sample 1 never settled within the 3 ms watch.

## Cause

Each failing sample is the one whose RECORD point lies farthest from VREF: -48.5 mV for sample 4 here,
-49 mV for sample 1 in CI's run, against a spread of 15.5 mV sigma over the 30 gain samples at each
corner. VOUT reaches its RECORD point within a millivolt by the end of SETTLE, and when fast falls it
steps away again by about 0.12 times that offset: -5.7 mV at 300 us for sample 4, +2.9 mV for the sample
at +16 mV, +0.5 mV on the nominal sample. The band is about 5 mV, and the normal state's 4.5 ms time
constant brings VOUT back only slowly.

When the tails drop by 190 times, ota_fb's inner nodes slew by about n UT ln(190) and their charge
reaches vx through the splitter and the sink chain. xlag balances the two paths on the nominal sample,
but the same current-ratio mismatch that puts the RECORD point off VREF also unbalances the handover
charge. Most of that mismatch is xsplit_out's single 0.8u/3.2u unit, whose threshold sigma of about
4.4 mV is roughly 12% of its current, which alone accounts for the 15.5 mV spread.

## Status

Not repaired. The row wake_mismatch is listed in signoff/pending with this figure. The repair is to
lower the splitter's mismatch (more or larger units for xsplit_out, with xsplit_ref in step and xlag
set again for the handover charge of the drawn core), which changes the drawn core. No attempt
at that repair has been made yet.
