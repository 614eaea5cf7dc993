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
| 4 | stim_mirror_ratio on a nominal row of three runs, iref_switch_nmos_only on a model testbench without the wake-up, the wake, recovery and seq decks saving only the nodes that their figures read, with steps up to 2 us (commit 98bb719) | 2080 s (spec 1632 s, faults 354 s) |
| 5 | model_record_blocks at slow alone, and the splitter's return current drawn back by a mirror copy (commit 099eed6; two `signoff sim` runs of psrr shared the machine for about two minutes) | 2169 s (spec 1704 s, faults 362 s) |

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

In the fourth run the wake testbench at tt had 9002 points against 12996 before, at the same wake-up time
to within 1 us (0.6176 and 0.6167 ms), and took 127 s against about 228 s. The spec part then spent about
12700 s of CPU: ac 3300 s over 93 runs, stim 2380 s over 33, wake 1400 s and recovery 1310 s over 11
each, psrr 1050 s over 30, and the model and model_record testbenches 1290 s over 6. The faults took
354 s, down from 993 s. The spec part grew by the new clock_stop and model_record testbenches and by the
phase timer in every run of the channel.

The locked rows ask for 30 mismatch samples of gain and 10 of psrr and stim_limit at each corner, and 8
of wake and recovery, so further cuts must come from the runs themselves: a settling run for ac and psrr
that skips RESTORE (about 10 s of each 35 s run), and longer steps in the stim testbench between its
edges. Neither has been tried.
