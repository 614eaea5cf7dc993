# Crossings of the supply, temperature and process ranges

The three corners of the specification's lock pair slow transistors with a low supply and cold, and fast
transistors with a high supply and hot. The crossings below are the combinations that they leave out,
and ss_shift is the level shifters' worst case, slow NMOS with the lowest logic supply against the
highest VDD. Each was run outside CI with the command of `make crossings` (configuration
benches/crossings.toml), on the channel with the extracted core and every other block as schematics.

| Crossing | Process | Passives | VDD | VDDD | Temperature |
|---|---|---|---|---|---|
| ss_hot | ss | wcs | 3.0 V | 1.08 V | 70 C |
| ff_cold_low | ff | bcs | 3.0 V | 1.08 V | 0 C |
| ff_wcs | ff | wcs | 3.3 V | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 3.3 V | 1.2 V | 27 C |
| ss_shift | ss | wcs | 3.6 V | 1.08 V | 0 C |

## Results

Three runs made the table. Run 1 ran every testbench on the tree of commit 87321e9 before its two
devices in the phase timer that hold its nodes in OFF. Run 2 repeated supply, stim, clock_stop and wake at
87321e9, and run 3 repeated wake at ff_wcs and ss_shift at 98bb719, whose cold start retries a stall in
its first microsecond (in run 1 wake stalled at its first step at ff_wcs, and in run 2 at ss_shift).
Supply, stim, clock_stop and the wake-up at ss_hot, ff_cold_low and ss_bcs come from run 2, wake at
ff_wcs and ss_shift from run 3, and the rest from run 1.
All three runs had the earlier return follower in ota_fb, which commit 099eed6 replaced with a copy of
the source mirror (design note "VREF pin current that stepped with the mode"). The crossings have not been
run since, so the table shows that version of ota_fb.

| Figure | Limit | ss_hot | ff_cold_low | ff_wcs | ss_bcs | ss_shift |
|---|---|---|---|---|---|---|
| gain, dB | 33 to 35 | 34.07 | 34.08 | 34.05 | 34.11 | 34.08 |
| flatness, dB | at most 3 | 0.42 | 0.40 | 0.26 | 0.70 | 0.50 |
| fHP, Hz | at most 80 (plan) | 34.3 | 34.9 | 28.8 | 43.9 | 36.9 |
| low-pass corner, kHz | above 10 (plan) | 60.1 | 78.2 | 71.1 | 69.1 | 75.9 |
| noise, uVrms | at most 10 | 4.64 | 4.04 | 3.94 | 4.69 | 4.02 |
| psrr at 1 kHz, dB | at least 50 | 78.5 | 77.1 | 79.0 | 76.9 | 78.7 |
| preamp_pm, deg | at least 45 | 89.5 | 89.3 | 89.6 | 89.3 | 89.7 |
| init_pm, deg | at least 45 | 76.4 | 76.9 | 81.2 | 76.7 | 82.5 |
| discharge_pm, deg | at least 45 | 67.3 | 60.5 | 62.5 | 64.1 | 61.9 |
| stim_pm, deg | at least 45 | 99.0 | 101.9 | 109.3 | 103.9 | 112.2 |
| peak stimulation current, uA | at most 100 | 80.3 | 82.7 | 83.1 | 81.4 | 82.4 |
| clock_stop, us | at most 1000 | 525 | 398 | 570 | 448 | 576 |
| bias start-up, us | at most 100 | 16.8 | 12.5 | 12.8 | 14.0 | 13.1 |
| recording power, uW | at most 100 | 28.6 | 28.6 | 31.5 | 31.4 | 34.3 |
| power-down current, nA | at most 1000 | 0.13 | 0.06 | 0.23 | 0.01 | 0.004 |
| ELEC current in RECORD, pA | under 100 | 1.58 | 2.78 | 2.25 | 1.30 | 1.00 |
| ELEC current in OFF, pA | under 100 | 1.70 | 2.64 | 1.86 | 1.00 | 3.91 |
| wake, ms | at most 1 | 0.631 | 0.607 | 0.618 | 0.616 | 0.617 |
| ELEC moved by the wake-up, mV | | 4.61 | 3.94 | 4.61 | 4.02 | 4.63 |
| recovery, ms | at most 2 | 0.606 | 0.583 | 0.593 | 0.590 | 0.591 |
| held electrode shift per pulse, mV | | 0.46 | 0.51 | 0.43 | 0.58 | 0.48 |
| VREF pin current, wake-up and recovery, nA | at most 10 | 0.78, 0.31 | 0.48, 0.27 | 0.57, 0.30 | 0.70, 0.30 | 0.64, 0.26 |

Every block works and meets its rows at every crossing. The discharge loop's margin is taken with the
loop broken at ELEC on the extracted core, and preamp_pm and init_pm on the schematic with the
extraction's loads. The held electrode shift per pulse is over the 0.2 mV that the electrode range's
work aims at, at every crossing as at the corners (design review, finding 23).
