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
| gain, dB | 33 to 35 | 34.07 | 34.08 | 34.06 | 34.10 |
| flatness, dB | at most 3 | 0.41 | 0.38 | 0.26 | 0.66 |
| fHP, Hz | at most 80 (plan) | 33.4 | 33.1 | 27.7 | 41.9 |
| low-pass corner, kHz | above 10 (plan) | 60.4 | 78.5 | 71.4 | 69.5 |
| noise, uVrms | at most 10 | 4.61 | 3.99 | 3.91 | 4.63 |
| preamp_pm, deg | at least 45 | 89.5 | 89.3 | 89.6 | 89.3 |
| init_pm, deg | at least 45 | 71.5 | 72.3 | 75.6 | 68.0 |
| discharge_pm, deg | at least 45 | 67.5 | 60.5 | 62.6 | 64.3 |
| stim_pm, deg | at least 45 | 99.0 | 101.9 | 109.3 | 103.9 |
| peak stimulation current, uA | at most 100 | 81.3 | 84.7 | 85.1 | 82.9 |
| bias start-up, us | at most 100 | 14.7 | 11.7 | 12.2 | 13.1 |
| recording power, uW | at most 100 | 28.2 | 28.2 | 31.1 | 31.0 |
| power-down current, nA | at most 1000 | 0.12 | 0.06 | 0.22 | 0.01 |
| ELEC current in RECORD, pA | under 100 | 0.22 | 2.29 | 1.68 | 0.75 |
| ELEC current in OFF, pA | under 100 | 0.07 | 2.15 | 1.65 | 0.55 |

Every block works and meets its rows at every crossing. The ac, noise, stab, stim and startup rows were
run at commit f47e6c7's circuits, before the IREF switch's PMOS well was moved to the pin, which only
changes the bias block in OFF. The supply rows were run after that change. In a first run of the supply
testbench as a plain deck, its INIT operating point at ff_wcs fell back to ngspice's transient operating
point, and the ELEC current read 97 pA in RECORD and 272 pA in OFF. Those currents came from the
conductance that the fallback leaves on every node, so the supply testbench now runs through
benches/settle.py, which seeds that point and requires plain Newton (design note "Transient testbenches
that stalled at their start").

The crossings were not repeated after three later changes: vx was rerouted off ota_fb's bus in the drawn
core (design note "vx coupling to the switching lines of ota_fb"), and ota_fb's splitter and sink side
were opened in hold (design note "Held electrode voltage moved by each pulse"). The first moves the
extracted capacitances of ota_fb, and the others act only while hold is high, so the recording figures
above are expected to hold, but that is not shown by a run.
