# Degeneration halves of ota_fb shorted together

## What was seen

LVS showed src_n missing and all eight degeneration fingers with drain and gate on src_p.

## Cause

The unit order came from the general spreading helper, which for two equal counts gave P N P N
instead of P N N P. The Metal1 bar meant to join the two N units then crossed the P unit between
them.

## Fix

The order is built explicitly as a mirrored half (P N N P), and each N unit drops to the bus on its
own instead of through a shared bar.
