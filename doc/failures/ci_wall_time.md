# CI's wall time

CI aims at 30 minutes on 8 cores. Every figure of the channel that depends on the RECORD point needs a
settling run first, and the transients of the wake-up, the recovery and the sequencer run on the extracted
core with the sequencer in Icarus, so most of CI's time is spent in ngspice.

## Attempts

| Attempt | Change | .ci/run on a clean clone |
|---|---|---|
| 1 | the settling runs with 1 us steps, the bench clock a pulse with 1 ns edges | 4314 s |
| 2 | the settling run's steps up to 5 us, the clock's edges 1 us, the stim testbench seeded from INIT | 2927 s (spec 1818 s, faults 1009 s) |
| 3 | the clock a sine about the bridge's threshold, the stim testbench allowed gmin stepping | 2654 s (spec 1567 s, faults 993 s) |

In the second run the ac testbench took 2807 s of CPU over its 93 runs, the wake testbench 2777 s over
11, the recovery testbench 2043 s over 11 and the stim testbench 1996 s over 30, out of about 13500 s for
the whole specification, which signoff spread over the 8 cores at 93% use.

In a wake run, the corners of a pulse clock are breakpoints, and the small steps that ngspice takes after
each of them made up 63% of the run's points with 1 ns edges (24216 of 38732 within 100 ns after an edge,
tt). With 1 us edges the run had 22916 points, and with the sine 10789, at the same wake-up time to within
1 us (0.6198 and 0.6195 ms). The sine has no breakpoints, so each clock edge reaches the sequencer at the
first time point after the crossing, at most 1 us late. Letting d_cosim keep ngspice's default truncation
tolerance (xtrtol = 7) saved only 10% of the points and made the recovery testbench stop at the start of
INIT at tt with the sine clock, so it is not used. The bridges' output edges were lengthened from 1 ns to
20 ns while that stop was being found, and they stay so. With them the tt wake run in the model
testbench had 12998 points and gave 0.6204 ms.

In the third run the wake testbench took 1835 s of CPU and the recovery testbench 1539 s. The faults
took 993 s, most of it the stim_mirror_ratio fault's 30 stim runs (1922 s of CPU) and the model and
recovery runs of iref_switch_nmos_only and no_settle_recovery at three corners.

Further cuts would take the number of runs: the locked rows ask for 30 mismatch samples of gain and 10
of psrr and stim_limit at each corner, and 8 of wake and recovery.
