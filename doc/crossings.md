# Crossings of the supply, temperature and process ranges

The three corners of the specification's lock pair slow transistors with a low supply and cold, and fast
transistors with a high supply and hot. The crossings below are the combinations that they leave out.
Each was run once, outside CI, with `make crossings` (configuration benches/crossings.toml), on the
channel with the extracted core and every other block as schematics.

| Crossing | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| ss_hot | ss | wcs | 3.0 V | 70 C |
| ff_cold_low | ff | bcs | 3.0 V | 0 C |
| ff_wcs | ff | wcs | 3.3 V | 27 C |
| ss_bcs | ss | bcs | 3.3 V | 27 C |

## Results

| Figure | Limit | ss_hot | ff_cold_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| gain, dB | 33 to 35 | 34.08 | 34.08 | 34.06 | 34.11 |
| flatness, dB | at most 3 | 0.39 | 0.34 | 0.23 | 0.63 |
| fHP, Hz | at most 80 (plan) | 33.3 | 33.0 | 27.6 | 41.8 |
| low-pass corner, kHz | above 10 (plan) | 60.5 | 78.7 | 71.5 | 69.5 |
| noise, uVrms | at most 10 | 4.61 | 3.98 | 3.91 | 4.62 |
| preamp_pm, deg | at least 45 | 89.5 | 89.3 | 89.6 | 89.3 |
| init_pm, deg | at least 45 | 71.5 | 72.3 | 75.6 | 68.0 |
| discharge_pm, deg | at least 45 | 67.5 | 60.5 | 62.6 | 64.3 |
| stim_pm, deg | at least 45 | 99.0 | 101.9 | 109.3 | 103.9 |
| peak stimulation current, uA | at most 100 | 81.3 | 84.7 | 85.1 | 82.9 |
| bias start-up, us | at most 100 | 16.6 | 12.3 | 12.6 | 13.9 |
| recording power, uW | at most 100 | 28.2 | 28.2 | 31.1 | 31.0 |
| power-down current, nA | at most 1000 | 0.12 | 0.06 | 0.22 | 0.01 |
| ELEC current in RECORD, pA | under 100 | 0.75 | 1.51 | 1.43 | 1.67 |
| ELEC current in OFF, pA | under 100 | 0.75 | 1.23 | 1.24 | 1.31 |

Every block works and meets its rows at every crossing. These runs simulate the circuits with vx rerouted
in the drawn core and ota_fb opened in hold, and the discharge loop's stab point set through 10 Gohm
(design note "Discharge loop's operating point at 70 C"). The stim testbench ran as a plain deck at
ss_hot and ff_wcs and through benches/settle.py at the other two (design note "Mismatch samples without
an operating point at the slow corner"). Both start in INIT, and the plain deck found its INIT point by gmin
stepping at those two crossings.

An earlier run of the supply testbench as a plain deck fell back to ngspice's transient operating point at
ff_wcs, and the ELEC current then read 97 pA in RECORD and 272 pA in OFF. Those currents came from the
conductance that the fallback leaves on every node, so the supply testbench runs through
benches/settle.py, which seeds that point and requires plain Newton (design note "Transient testbenches
that stalled at their start").
