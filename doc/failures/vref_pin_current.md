# VREF pin current that stepped with the mode

## What was seen

The platform feeds VREF from the bath electrode, and the board testbench puts 100 ohm behind the pin. The
previous core drew about 20 nA out of the pin in INIT and SETTLE, 0.1 nA in RECORD and nothing in the
other modes (table below). Every mode change therefore moved VREF by that step times the source
impedance, and VOUT followed at 34 dB. With VREF through 10 kohm, the previous core's wake-up at tt took
1.43 ms against the 1 ms limit (run `before_wake_r10k`, see "Runs").

## Cause

ota_fb's source side ends in a current splitter. xsplit_ref, 39 of its 40 units, returned its current into
inn, which is VREF itself. That current is the whole source side in the fast state (INIT and SETTLE), a
fraction of a nanoampere in RECORD, and nothing while hold ties split to VSS.

## Fix

xsplit_ref still returns into inn, where its ratio to xsplit_out is exact, and a copy of the source
side's NMOS mirror (xcancel_1a to xcancel_cascode, on diode_n, with the same cascode drain voltage as
xmirror_2) draws the same current back out of inn. The pin then carries only the mismatch of the two
mirrors and the copy's 2 um fingers against the mirror's 0.5 um ones. With the wake and recovery
testbenches at tt (`signoff sim ... wake recovery --corner tt --samples 8`, main checkout,
build/run/cancel_wr) the pin's mean current per mode was at most 1.1 nA, and vref_pin_na was 1.06 and
1.08 nA (up to 4.0 nA over the 8 samples), against the 10 nA row.

| Mode | Wake, nA | Recovery, nA |
|---|---|---|
| OFF | +0.19 | +0.31 |
| BIAS | -0.62 | +0.09 |
| INIT | +0.59 | -0.85 |
| RESTORE | +0.11 | +0.11 |
| SETTLE | -1.06 | -1.08 |
| RECORD | -0.01 | -0.05 |
| STIM_POS, STIM_NEG | | +0.12, +0.10 |
| DISCHARGE | | +0.25 |

With VREF fed through 10 kohm the wake-up took 0.621 ms and recovery 0.595 ms at tt (`--at rvref=10000`,
build/run/cancel_rvref). Through 200 kohm recovery did not settle within its 3 ms watch, where the second
follower had still met it. A nanoampere through 200 kohm is 0.2 mV at VREF and about 10 mV at VOUT,
which is the likely cause, but the run was not looked into further. Impedances between 10 and 200 kohm
were not run.

## Attempts with a follower

The first two attempts returned xsplit_ref to its own node, ref_return, which a small follower held at
inn while it sank the current to VSS. Both brought the pin's current under 1.2 nA. The first follower
(2 nA tail, 18 nA keep-alive) settled too slowly when fast fell, as described below. The second (35 nA
tail, 88 nA keep-alive) met every row on the nominal sample, but CI's mismatch samples showed that its
offset adds to the splitter's ratio, since a millivolt between ref_return and vx changes the ratio of the
two diodes by about 3%. In CI's run at commit 98bb719 the RECORD point of four of the 90 gain samples lay
more than 50 mV from VREF (the settling check's window), one psrr sample at slow likewise, and the wake
and recovery of sample 1 at tt never settled (3 ms, the whole watch). The records of both followers follow.

### Follower, first cut
The first follower had a 2 nA tail, an 18 nA keep-alive and a 2u/10u Miller device. The pin current was
as low as now, but VOUT stepped by +3.4 mV when fast fell at the end of SETTLE (run `wake_tt_final`),
against about +0.5 mV in the datasheet's plot of the previous core. That took most of the 5 mV band at tt
and left little for mismatch. When fast falls, the splitter current drops from 22 nA to picoamperes within
microseconds, and the slow follower let ref_return dip by 22 mV, so the splitter's ratio was off while
split discharged into vx.

We compared the two with ota_fb alone (schematic, vx held at VREF by a source, input at the fast-state
offset, charge into vx over 500 us after fast falls less the normal-state DC current over that time,
reltol 1e-4, chgtol 1e-19). The first cut left 0.36 fC more on vx than the splitter on inn at tt. The
faster follower settles within about 2 us with a dip of 2.4 mV and leaves this much more than the
splitter on inn:

| Corner | First cut | Now |
|---|---|---|
| tt | +0.365 fC | +0.016 fC |
| slow | +0.284 fC | +0.011 fC |
| fast | +0.452 fC | +0.019 fC |

In the wake testbench at tt the step at the end of SETTLE is now +0.6 mV, rising to +1.0 mV over the next
300 us as the slow loop takes over (run `wake_tt_v2`).

### Follower, second cut

Every run below is `signoff sim signoff/channel.toml BENCH --corner C --samples 0` on the extracted core,
with the other blocks as schematics. The figure vref_pin_na is the largest magnitude of the mean pin
current over one mode of the run. Each en_amp or dis edge moves up to 0.56 pC through the pin within
about 9 us (ota_fc's input pair and the discharge amplifier's input), which would read as tens of
nanoamperes over a one-cycle gap although the pin carries no DC current, and which returns at the
opposite edge. Each mode is therefore averaged from one clock cycle after its start to 1 us before its
end, and the one-cycle gaps drop out. A clamp like the old INIT switch's (1.97 uA for about 150 us from
the start of DISCHARGE) still reads as over 500 nA. The table's runs used the later half of each mode.
With the measure as it now stands the wake and recovery testbenches at tt gave 0.98 and 0.96 nA
(`signoff sim ... wake recovery --corner tt`, main checkout, build/run/tt_all).

| Bench | Corner | Run | vref_pin_na | wake_ms or recovery_ms |
|---|---|---|---|---|
| wake | tt | wake_tt_v2 | 0.97 | 0.618 |
| wake | slow | wake_slow_v2 | 0.88 | 0.619 |
| wake | fast | wake_fast_v2 | 1.04 | 0.616 |
| recovery | tt | recovery_tt_v2 | 0.92 | 0.592 |
| recovery | slow | recovery_slow_v2 | 0.85 | 0.595 |
| recovery | fast | recovery_fast_v2 | 1.11 | 0.590 |

The settled pin current in each mode at tt is below, in nA, positive into the pin. The previous core's
column is the run `before_tt`, and the others are the recovery run and the first wake-up of the wake run
above. The one-cycle gap after RESTORE and DISCHARGE still carries the tail of the charge that dis moves
when it falls, in the previous core as well.

| Mode | Previous core | Now, recovery | Now, wake |
|---|---|---|---|
| OFF | +0.15 | +0.17 | +0.10 |
| BIAS | 0.00 | +0.04 | -0.61 |
| INIT | -20.54 | 0.00 | 0.00 |
| RESTORE | 0.00 | 0.00 | 0.00 |
| gap after RESTORE | +0.92 | +0.92 | +0.92 |
| SETTLE | -20.42 | +0.05 | +0.05 |
| RECORD | -0.10 | +0.01 | +0.01 |
| STIM_POS | +0.01 | +0.01 | |
| STIM_NEG | +0.01 | +0.01 | |
| DISCHARGE | +0.02 | +0.02 | |

The rows vref_pin_wake_na and vref_pin_recovery_na hold this figure to 10 nA at every corner.

### Source impedance behind VREF, second follower

The board's rvref parameter sets the resistance in series with the pin, so `--at rvref=10000` runs a
testbench with VREF through 10 kohm. All of these runs are at tt.

| rvref | wake_ms | recovery_ms | Runs |
|---|---|---|---|
| 100 ohm | 0.618 | 0.592 | wake_tt_v2, recovery_tt_v2 |
| 10 kohm | 0.617 | 0.592 | wake_tt_r10k_v2, recovery_tt_r10k_v2 |
| 100 kohm | 0.750 | 0.725 | wake_tt_r100k_v2, recovery_tt_r100k_v2 |
| 200 kohm | 0.750 | 0.725 | wake_tt_r200k_v2, recovery_tt_r200k_v2 |
| 300 kohm | 1.289, missed | 0.732 | wake_tt_r300k_v2, recovery_tt_r300k_v2 |

Both are met up to 200 kohm, and at 300 kohm the wake-up is not. We did not look further into what sets
that limit. At 300 kohm the 0.2 pC that dis moves when it falls drains through the source impedance for
several microseconds, so the later half of the one-cycle gap after RESTORE read 7.7 nA, and ELEC
moved by 15.0 mV over the wake-up against 4.3 mV at 100 ohm. With the previous core the wake-up already
missed its limit at 10 kohm. A run at 1 Mohm with the follower's first cut did not finish within
signoff's 30 minute time-out and was not repeated.

## Runs

All run folders are under build/run of the worktree and are not committed. Runs whose names end in _v2
have the present follower, and wake_tt_final and supply_tt have its first cut. `before_tt` and
`before_wake_r10k` are the recovery and wake testbenches at tt as they are now (pin ammeter, same
measure), run by benches/settle.py with the schematics of the previous ota_fc, ota_fb, cap_array and PMOS
INIT switch and the other blocks as in the tt runs, and `before_wake_r10k` with rvref = 10 kohm. The
first gave recovery in 0.580 ms and vref_pin_na = 20.5 nA.
