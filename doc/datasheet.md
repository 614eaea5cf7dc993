# Neural recording and stimulation channel: datasheet

## Design

The channel is a hard macro for one electrode of an implantable neural interface on IHP SG13G2. It records
the electrode at 34 dB from 100 Hz to 5 kHz, stimulates it with a current-limited biphasic pulse, and powers
down between bursts. Every analog device is an sg13_hv MOS, a cap_cmim or an rppd, and the macro runs from
3.0 to 3.6 V over 0 to 70 C on a supply that it shares with the digital controller. A small SystemVerilog
sequencer, clocked at 100 kHz, drives its eight controls.

### Recording

The preamplifier is capacitively coupled. The electrode drives CI (50 units of a 10 um by 10 um cap_cmim)
into the inverting input vx of ota_fc, a folded-cascode OTA with a PMOS input pair, and CF (one unit) closes
the loop to VOUT. The midband gain is therefore the unit ratio, 50 or 34 dB, and the output is inverted
about VREF. For example, a 100 uV tone at the electrode gives a 5 mV tone at VOUT. CI also blocks the
electrode's own DC offset (100 mV in the testbenches). VOUT drives the next stage, 2 pF with no DC load.

Nothing but CF and ota_fb defines vx at DC. ota_fb is a subthreshold OTA from VOUT back into vx whose output
currents are a few picoamperes, and its transconductance sets the high-pass corner near 35 Hz. The
low-pass corner comes from ota_fc's bandwidth into the 2 pF load. Because vx is held by picoamperes, its
charge is kept while the preamplifier is off, and the whole recording path depends on that charge being
right when recording starts.

### Artifact elimination

A stimulation pulse moves the electrode by volts and leaves charge on its capacitance, and a cold start or a
long power-down leaves vx anywhere between the rails. Left to the high-pass loop, either would take many
of its 5 ms time constants to settle. We instead close a second loop. The discharge amplifier compares VOUT
with VREF and drives ELEC with a current limited by its 10 uA tail until VOUT is back at VREF, which puts
the electrode back at the voltage that CI holds on vx. After a pulse that is about 1.8 nC (3 nF times
0.6 V), or 180 us at the limit.

The discharge amplifier and ota_fb have different offsets, so VOUT is released at one and settles at the
other. SETTLE removes that difference: with fast asserted, ota_fb's tail is about 190 times larger and the
high-pass loop settles in tens of microseconds instead of milliseconds. When fast falls, a MOS gate on
ota_fb's sink-side diode returns the charge that the handover would otherwise leave on vx.

Every wake-up starts with INIT. A small NMOS T-switch across CF, closed by init, makes ota_fc a
unity-gain follower and brings vx to VREF from wherever it is, while the electrode is left undriven.
Moving vx by 1 V then moves ELEC by only CI / (CI + Ce), about 2.5 mV, because the electrode's 3 nF is far
larger than CI. RESTORE then has only the two amplifiers' offsets to take up. The switch's devices sit in
the substrate on VSS, so no junction on VOUT or vx can forward-bias in any mode, and while it is open its
shunt holds the middle node at VREF, where vx rests (design note "INIT switch clamped VOUT beside vx").

### Stimulation

The stimulation buffer is a current-limited follower. stim_ph selects VSTP or VSTN as its input, and its
output mirrors are eight times a steered tail of about 10 uA, which limits the current into ELEC to about
80 uA. During a pulse the preamplifier is off and hold ties ota_fb's input to VREF, so the charge on vx is
kept through the pulse. The negative phase pulls vx about 0.58 V below VREF, and hold also ties ota_fb's
current splitter to VSS, so that none of its current can follow vx down (design note "Held electrode
voltage moved by each pulse").

The buffer's enable passes through a clockless phase timer (stim_timer), so that a stopped clock can never
leave ELEC at VSTP or VSTN. While stim_en is high, a 10 nA copy of the buffer's bias charges a 3 pF
capacitor from the start of each phase, and once it passes about 2 V the buffer's enable is forced low
and held low until stim_en falls. A normal 250 us phase reaches about 1 V. With the clock stopped at the
edge that starts STIM_POS, the buffer let go 507 us after that edge at tt (signoff sim clock_stop,
schematic). The design note "Electrode held at a stimulation level while the clock is stopped" gives
the times at the other corners.

### Bias and controls

The bias block copies the 1 uA reference at IREF into cascoded NMOS mirrors for each block (1 uA each, and
100 nA for ota_fb). IREF is taken only while en_bias is high, and in OFF each mirror is released, so the
power-down current is leakage alone. Eight level shifters (cross-coupled latches with no static current)
bring the controls from the 1.2 V logic supply VDDD to VDD.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply, shared with the digital controller |
| VDDD | supply | 1.2 V (1.08 to 1.32 V) | input side of the level shifters; must be within its range before VDD rises, and stay until VDD has fallen |
| IREF | input | 1 uA into the pin | bias reference, taken only while en_bias is high. While en_bias is low the source must stop, or be limited to about 0.3 V above VDD as in the testbenches. The power-down figures assume that. |
| VREF | input | 1.5 V | bath (reference electrode) potential, at most 1.1 nA in any mode at tt (design note "VREF pin current that stepped with the mode") |
| VSTP, VSTN | input | VREF + 0.5 V, VREF - 0.5 V | stimulation levels |
| ELEC | inout | around VREF | electrode, shared by CI, the stimulation buffer and the discharge amplifier |
| VOUT | output | around VREF | recorded signal, inverting, 34 dB, into 2 pF |
| en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph | input | VDDD logic | controls from the sequencer |

VREF carries almost no current in any mode, so the platform may feed it through a filter or from its
reference electrode. The table gives the pin's mean current in each mode, positive into the pin, from the
recovery and wake testbenches at tt (`signoff sim` of commit 099eed6, extracted core, design note "VREF
pin current that stepped with the mode"). Each en_amp or dis edge also moves up to 0.56 pC through the pin, which returns at the opposite
edge. With VREF fed through 10 kohm, wake-up took 0.621 ms and recovery 0.595 ms at tt. Through 200 kohm
recovery did not settle within the 3 ms watch, so the platform's source at VREF must stay at 10 kohm or
less. The impedances between were not run, nor the other corners.

| Mode | VREF pin current (nA) |
|---|---|
| OFF | +0.19 to +0.31 |
| BIAS | -0.62 (cold wake-up), +0.09 |
| INIT | -0.85 to +0.59 |
| RESTORE | +0.11 |
| SETTLE | -1.1 |
| RECORD | -0.05 to -0.01 |
| STIM_POS, STIM_NEG | +0.12, +0.10 |
| DISCHARGE | +0.25 |

The sequencer (module `seq`) has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 kHz clock |
| rst_n | input | asynchronous reset, active low, into OFF |
| wake | input | level: high requests a wake-up and recording, low powers the channel down once the running sequence ends |
| stim_req | input | a rising edge in RECORD requests one pulse, and an edge in any other mode is ignored |
| en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph | output | the channel's controls |
| ready | output | high only in RECORD |

## Modes and timing

Every mode lasts a whole number of 10 us cycles. The one-cycle states marked as gaps below keep apart the
edges that could disturb the charge on vx: hold rises a cycle before en_amp falls, stim_en falls a cycle
before en_amp and dis rise, and dis falls a cycle before hold is released. Three changes do share a clock
edge. From BIAS to INIT, en_amp, init and hold move together while INIT is about to set vx anyway. At the
start of STIM_POS en_amp falls as stim_en rises, and at the end of DISCHARGE dis falls as fast rises, both
while hold keeps ota_fb off vx.

| Mode | en_bias | en_amp | init | hold | fast | dis | stim_en | stim_ph | ready | Duration |
|---|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | while wake is low |
| BIAS | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 50 us |
| INIT | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 150 us |
| INIT_END (gap) | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 10 us |
| RESTORE | 1 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 300 us |
| RESTORE_END (gap) | 1 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 10 us |
| SETTLE | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 200 us |
| RECORD | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | until a pulse or power-down |
| STIM_START (gap) | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 10 us |
| STIM_POS | 1 | 0 | 0 | 1 | 0 | 0 | 1 | 1 | 0 | 250 us |
| STIM_NEG | 1 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 250 us |
| STIM_END (gap) | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 10 us |
| DISCHARGE | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 500 us |
| DISCHARGE_END (gap) | 1 | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 10 us |
| OFF_START (gap) | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 10 us |

A wake-up runs BIAS, INIT, RESTORE and SETTLE into RECORD, and a pulse runs STIM_POS, STIM_NEG, DISCHARGE and
SETTLE back into RECORD. wake and stim_req pass through two-flop synchronisers. A sequence that has started
always runs to the end of SETTLE, and only then goes to RECORD or, if wake has fallen, to OFF.

| Interval | Cycles | Time |
|---|---|---|
| wake rising to the start of BIAS | 2 to 3 | 20 to 30 us |
| start of BIAS to RECORD | 72 | 720 us |
| stim_req rising to stim_en rising | 3 to 4 | 30 to 40 us |
| stim_en falling to the start of SETTLE | 52 | 520 us |
| stim_en falling to RECORD | 72 | 720 us |
| wake falling in RECORD to OFF | 3 to 4 | 30 to 40 us |
| wake falling to OFF, longest (wake falls as a pulse starts) | 124 | 1.24 ms |

The clock must run until OFF is reached. Note that the output is already inside its band early in SETTLE
(see the wake and recovery curves), although ready rises only at RECORD.

### Reset and a stopped clock

rst_n takes the sequencer to OFF at once from any mode, and every control then takes its OFF level within
the level shifters' delay. This holds only while VDDD is up. With VDD up and VDDD below the level shifters'
threshold the controls are undefined whatever rst_n does, and the stimulation buffer and the discharge
amplifier can drive ELEC. Nothing drives ELEC in OFF, so a reset leaves on the electrode whatever charge it
held at that moment. The table gives what that is with the specification's electrode (10 kohm, 3 nF), as
the change of Ce's voltage from the held voltage. The phase figures follow from ELEC in the recovery
testbench at tt (schematic blocks with the extracted core) through the electrode model.

| Mode at reset | Left on the electrode |
|---|---|
| OFF, BIAS, INIT, INIT_END, SETTLE, RECORD, OFF_START | its held voltage, unchanged |
| RESTORE, RESTORE_END | its held voltage, within the wake-up's elec_shift_mv |
| STIM_START | the held voltage, since stim_en has not risen yet |
| STIM_POS | up to +0.40 V (1.2 nC), the part of the phase already delivered |
| STIM_NEG, STIM_END | up to -0.60 V (-1.8 nC), the pulse's unbalanced charge so far |
| DISCHARGE, DISCHARGE_END | what DISCHARGE had not yet returned, at most the STIM_END charge |

The channel does not remove that charge after a reset. The next wake-up's INIT takes the electrode's voltage
at that moment as its held voltage, so the charge then leaves only through the electrode's own leakage. To
end a burst early, the platform should drop wake rather than reset the sequencer: a pulse under way then
runs through DISCHARGE and SETTLE before OFF.

A clock that stops during a phase must not leave the electrode driven. A clockless timer in the stimulation
path releases the buffer once a phase has lasted longer than any normal phase (see Stimulation), so ELEC is
let go within 1 ms of the clock's last edge at every corner (row clock_stop).

## Electrical characteristics

The corners are those of the specification. The testbenches feed each pin through a source impedance
(1 ohm at VDD, 100 ohm at VREF, VSTP and VSTN, 2 kohm on each control) and load ELEC with the electrode model
(10 kohm in series with 3 nF and a 100 mV offset to VREF) and VOUT with 2 pF.

| Corner | Process | Passives | VDD | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.2 V | 27 C |
| slow | ss | wcs | 3.0 V | 1.08 V | 0 C |
| fast | ff | bcs | 3.6 V | 1.32 V | 70 C |

Each figure comes from one of the testbenches below, run by `signoff run` in CI. A single one can be
repeated with the command in the table. Each run of the channel's configuration simulates the
preamplifier core extracted from its layout (capacitance only) and the other blocks as schematics.

| Run | Command | Circuit |
|---|---|---|
| ac, noise, psrr, stab, supply, startup, stim, wake, recovery, seq | `signoff sim signoff/channel.toml BENCH --corner C --samples N` | extracted core, other blocks schematic |
| core | `signoff sim signoff/preamp.toml core --corner C --samples N` | extracted core alone, fed by the schematics of the bias block and the level shifters |
| model, model_record | `signoff sim signoff/channel.toml model --corner C` | behavioural model, with parameters from block runs on the extracted core and schematics (model_record makes only the block runs and the model's record) |
| rtl, flow | `python3 benches/rtl.py`, `python3 flow/run.py` | the sequencer in Icarus and Verilator, and its routed block |

In the table, the tt column is the typical figure. A figure in parentheses is the range over the mismatch
samples of that corner, and Min and Max are the extremes of every figure in the row. Every figure comes
from CI's run on a clean clone of commit 099eed6 (`.ci/run`), except the nominal psrr figures and the
nominal gain at each corner, which CI runs on their mismatch samples alone. Those come from `signoff sim`
runs of the same commit's circuits and drawn core.

| Row | Parameter | Limit | tt | slow | fast | Min | Max | Run |
|---|---|---|---|---|---|---|---|---|
| noise | input noise, 100 Hz to 5 kHz (uVrms) | at most 10 | 4.27 | 4.01 | 4.71 | 4.01 | 4.71 | noise |
| noise_stretch | the same, stretch row (uVrms) | at most 6 | 4.27 | 4.01 | 4.71 | 4.01 | 4.71 | noise |
| gain | midband gain at 1 kHz (dB) | 33 to 35 | 34.082 (34.043 to 34.121) | 34.080 (34.040 to 34.126) | 34.079 (34.043 to 34.114) | 34.040 | 34.126 | ac, 30 samples at each corner |
| flatness | largest drop below midband, 100 Hz to 5 kHz (dB) | at most 3 | 0.436 | 0.496 | 0.370 | 0.370 | 0.496 | ac |
| hp_corner | high-pass corner (Hz) | at most 100 | 35.4 | 36.8 | 34.3 | 27.4 | 45.3 | ac, 30 samples at each corner (27.4 to 45.3 over all of them) |
| psrr | input-referred supply rejection at 1 kHz (dB) | at least 50 | 77.60 (76.71 to 78.62) | 76.17 (75.78 to 76.67) | 77.24 (76.61 to 78.10) | 75.78 | 78.62 | psrr, 10 samples at each corner |
| wake | wake-up, from cold and after 2 ms in OFF (ms) | at most 1 | 0.617 | 0.619 | 0.616 | 0.616 | 0.619 | wake |
| wake_mismatch | wake-up under mismatch (ms) | at most 1 | (0.607 to 0.629, and 1.703 on sample 4) | | | 0.607 | 1.703 | wake, 8 samples at tt; missed, in the pending list |
| recovery | recovery after the biphasic pulse (ms) | at most 2 | 0.592 | 0.595 | 0.590 | 0.590 | 0.595 | recovery |
| recovery_mismatch | recovery under mismatch (ms) | at most 2 | (0.581 to 1.725) | | | 0.581 | 1.725 | recovery, 8 samples at tt |
| power | recording power, IREF counted at VDD (uW) | at most 100 at tt | 31.1 | | | 31.1 | 31.1 | supply |
| pd_current | power-down current at VDD, VDDD and IREF, worst of 0 C and 70 C (nA) | at most 1000 | 0.39 | 0.12 | 1.64 | 0.004 | 1.64 | supply, at 0 C and 70 C on each corner |
| stim_limit | peak stimulation current at ELEC (uA) | at most 100 | 82.2 (80.7 to 84.2) | 80.9 (79.2 to 83.0) | 83.4 (81.8 to 85.4) | 79.2 | 85.4 | stim, 10 samples at each corner |
| stim_limit_nominal | the same, nominal sample (uA) | at most 100 | 82.2 | 80.9 | 83.4 | 80.9 | 83.4 | stim |
| preamp_pm | phase margin of the preamplifier loop (deg) | at least 45 | 89.4 | 89.7 | 89.2 | 89.2 | 89.7 | stab, on the schematic with the extraction's loads |
| discharge_pm | phase margin of the discharge loop (deg) | at least 45 | 63.3 | 62.0 | 65.6 | 62.0 | 65.6 | stab, broken at ELEC on the extracted core |
| stim_pm | phase margin of the stimulation buffer (deg) | at least 45 | 106.8 | 99.6 | 110.9 | 99.6 | 110.9 | stab |
| startup | bias start-up to within 5% (us) | at most 100 | 13.25 | 14.85 | 13.65 | 13.25 | 14.85 | startup |
| function_tt | tone gain error after wake-up and after a pulse, at tt (dB) | at most 1 | 0.104 | | | 0.104 | 0.104 | seq |
| function | the same at every corner (dB) | at most 1 | 0.104 | 0.096 | 0.118 | 0.096 | 0.118 | seq |
| clock_stop | time that the buffer drives ELEC after the clock stops in STIM_POS (us) | at most 1000 | 507 | 462 | 553 | 462 | 553 | clock_stop |
| vref_pin_wake_na | largest mean VREF pin current over one mode, wake-up (nA) | at most 10 | 1.06 | 1.01 | 1.20 | 1.01 | 1.20 | wake |
| vref_pin_recovery_na | the same over a pulse and recovery (nA) | at most 10 | 1.08 | 0.94 | 1.24 | 0.94 | 1.24 | recovery |
| model_wake | model's wake-up against the transistors' (%) | at most 15 | 0.158 | 0.288 | 0.088 | 0.088 | 0.288 | model |
| model_record_noise | input noise of a one-second model record with supply ripple (uVrms) | at most 10 | 4.46 | 4.20 | 4.93 | 4.20 | 4.93 | model |
| model_noise_err | model's band noise from block runs against the channel's .noise (%) | at most 15 | 0.47 | 0.50 | 0.44 | 0.44 | 0.50 | model |
| model_settle_err | model's settling from hold's fall in SETTLE against the transistors' (%) | at most 15 | 3.32 | 2.77 | 1.65 | 1.65 | 3.32 | model |
| model_record_blocks | the record of model_record_noise, block runs only (uVrms) | at most 10 | | 4.20 | | 4.20 | 4.20 | model_record, at slow alone |
| logic_bench | failures of the sequencer testbench in Icarus | 0 | 0 | | | | | rtl |
| logic_reset | unknown outputs after reset | 0 | 0 | | | | | rtl |
| logic_verilator | failures of the sequencer testbench in Verilator | 0 | 0 | | | | | rtl |
| flow_violations | routing, DRC and antenna violations | 0 | 0 | | | | | flow |
| flow_setup | worst setup slack, flow's slow and fast corners, 5% derate (ns) | at least 0 | 7998 | | | | | flow |
| flow_hold | worst hold slack, flow's slow and fast corners, 5% derate (ns) | at least 0 | 0.175 | | | | | flow |
| core_gain | midband gain of the extracted core alone (dB) | 33 to 35 | (34.044 to 34.090) | | | 34.044 | 34.090 | core, 10 samples at tt |

The logic and flow rows have no analog corner. The rtl and flow runs report under tt, and the flow times the
sequencer at its own slow and fast library corners. The figures of the function rows come from the
sequencer in Icarus inside the channel's transient (d_cosim). The noise figures come from .noise at the
RECORD operating point, which is an estimate for a channel that is clocked, since ngspice's devices are
silent in a transient. At slow the nominal psrr lies just below its ten samples.

These figures are printed by the same runs but carry no row of their own.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| low-pass corner (kHz) | 70.5 | 76.1 | 62.2 | ac |
| ELEC shift from the start of BIAS to the end of SETTLE (mV), wake from vx at ground | 4.24 (3.82 to 4.31) | 4.51 | 4.00 | wake, 8 samples at tt |
| ELEC shift over a pulse and its recovery (mV) | 0.43 (-0.71 to +0.76) | 0.37 | 0.53 | recovery, 8 samples at tt |
| ELEC current in RECORD and in OFF, worst of 0 C and 70 C (pA) | 1.8, 4.0 | 1.8, 3.9 | 7.5, 5.6 | supply |
| VOUT - VREF at the discharge loop's point in the stab testbench (mV) | -0.16 | 0.21 | -0.45 | stab |
| phase margin of ota_fc as a follower in INIT (deg), schematic with the extraction's loads | 79.1 | 78.8 | 77.3 | stab |

The drawn core (ota_fc, ota_fb and the capacitor array) covers 36366 um2, as reported by the preamplifier's
configuration for the layout that `make layout` draws.

### Long cases from the model and the transistors

The wake testbench starts its first wake-up with vx at the ground rail and powers down for 2 ms before
the second. `make wake-long` runs the other extreme on transistors outside CI, with vx at the VDD rail and
20 ms in OFF (design note "Wake-up after a long power-down"). The model testbench runs the behavioural
model through both stimuli at every corner in CI, with parameters from its own block runs at that corner.

| Case | Source | tt | slow | fast |
|---|---|---|---|---|
| wake-up from vx at ground, 2 ms in OFF (ms) | transistors, wake | 0.617 | 0.619 | 0.616 |
| | model, model_wake_ms | 0.618 | 0.621 | 0.617 |
| wake-up from vx at VDD, 20 ms in OFF (ms) | transistors, make wake-long, run before the repairs of the review of the built channel and not repeated | 0.620 | 0.624 | 0.617 |
| | model, model_long_wake_ms | 0.618 | 0.621 | 0.617 |

Every case meets the 1 ms wake-up. The model holds vx through OFF and sets it in INIT as the circuit does,
so it gives the same wake-up from either rail, and the transistors agree with it to within a few
microseconds.

### Noise and supply path of the model

The model computes its noise from block runs as "An Integrated System for Simultaneous, Multichannel
Neuronal Stimulation and Recording" does in Section II-B-1: ota_fc's input density times (CI + CF + Cin)
/ CI, ota_fb's output current over j 2 pi f CI, and the electrode's 4kT Re(Z). The supply ripple takes
the model's own path, from the bias block's output currents per volt of VDD (with the board's feed of
IREF) and the currents that the core puts into vx and VOUT per volt of VDD and per ampere of bias. No
figure of the channel's RECORD point enters the model, and the model testbench compares them afterwards.

| Figure | Source | tt | slow | fast |
|---|---|---|---|---|
| input noise, 100 Hz to 5 kHz (uVrms) | model, model_noise_uvrms | 4.287 | 4.028 | 4.732 |
| | channel .noise, noise_uvrms | 4.266 | 4.008 | 4.711 |
| supply rejection at 1 kHz (dB) | model, model_psrr_db | 77.77 | 76.25 | 77.39 |
| | channel, psrr_db | 77.60 | 76.17 | 77.24 |
| settling from hold's fall in SETTLE (us) | model, model_settle_us | 73.0 | 76.0 | 72.0 |
| | transistors, transistor_settle_us | 71.0 | 74.0 | 70.9 |

The figures come from the model testbench in CI's run of 099eed6, on the extracted core. At tt, in an
earlier `signoff sim` run of the model testbench, the model's band noise is 3.09 uVrms from ota_fc, 2.83 uVrms from ota_fb and 0.90 uVrms from the
electrode.

### Electrode drift over a train of pulses

Each pulse leaves the electrode a fraction of a millivolt from the voltage that CI holds, because the
discharge amplifier releases VOUT at its own offset and the pulse's edges put charge on vx. The shift then
relaxes through the electrode's own leakage (1 Gohm with 3 nF, 3 s), so a train of pulses settles where
that leakage carries off one shift per pulse period. The channel's average current into the electrode is
then the drift over 1 Gohm. A DC return of ELEC would not help, since one to VREF would itself draw 1 nA
through 100 Mohm from an electrode that rests 100 mV from the bath.

| Figure | Source | tt | slow | fast |
|---|---|---|---|---|
| ELEC shift over one pulse (mV) | transistors, recovery, elec_held_shift_mv | 0.43 (-0.71 to +0.76) | 0.37 | 0.53 |
| | model, elec_pulse_shift_mv | 0.19 | 0.17 | 0.45 |
| drift at 10 pulses per second (mV, and pA through the electrode) | model, elec_drift_mv | 5.7 | 5.1 | 13.7 |

The model carries the part of the shift that comes from the two amplifiers' offsets, which is less than
half of what the transistors show at tt and slow, so the drift from the transistors' shift is larger in
proportion. With the largest shift over the mismatch samples, 0.76 mV, a train at 10 pulses per second
holds the electrode 23 mV from its rest and drives 23 pA through it, under the 100 pA that an idle
electrode may carry. The 100 pA would be reached at about 44 pulses per second.

## Curves

The first five plots are drawn by doc/plot_curves.py, which `make plots` runs on `signoff sim` runs at tt.
The plots here were drawn from the tt runs of CI's run of 099eed6 (ac, noise, wake, recovery) and from a
`signoff sim` run of psrr at tt of the same commit, all with the extracted core and the other blocks as
schematics. The last plot is doc/plot_seq.py on CI's seq run at tt. The figure in each title is the one
that the run printed.

![Gain and phase, ac testbench at tt](plots/ac_tt.png)

The dotted lines mark the -3 dB corners. The phase is that of VOUT against the electrode source, so it
sits near -180 deg in the band because the preamplifier inverts.

![Input-referred noise density, noise testbench at tt](plots/noise_tt.png)

The density is referred to the electrode source, and the noise row integrates it from 100 Hz to 5 kHz.
It falls through the band to a floor of about 30 nV/rtHz above a few kHz. Below the high-pass corner it
rises steeply because the gain falls.

![Supply rejection, psrr testbench at tt](plots/psrr_tt.png)

The rejection is the gain from the electrode source over the gain from VDD, both at VOUT. The dot is the
1 kHz figure that the row uses.

![Wake-up, wake testbench at tt](plots/wake_tt.png)

Both wake-ups of the run are drawn from their wake request, the first from a cold channel with vx at
ground and the second after 2 ms in OFF. The band is +/-100 uV at the input, times the gain of the run's
RECORD operating point, and it is centred on VOUT at that point. The spikes are the mode edges (INIT at
75 us, RESTORE at 235 us, SETTLE at 545 us and RECORD at 745 us). When hold falls at the start of SETTLE,
ota_fb's splitter and sink side come back on and kick VOUT out of the band for about 75 us. The fast
loop brings it back well before RECORD, and the handover into RECORD keeps it there.

![Recovery, recovery testbench at tt](plots/recovery_tt.png)

Time runs from the falling edge of stim_en. While the discharge loop returns the electrode at its current
limit, VOUT is driven up to VDD, far off the scale. It is within about 1 mV of its settled value 400 us
after the pulse, steps out of the band when dis falls and hold is released, and is back
inside it about 75 us into SETTLE.

![VOUT and ELEC through wake-up, a pulse and recovery, seq testbench at tt](plots/seq_tt.png)

`make sim` makes this plot from the seq testbench at tt (extracted core, other blocks as schematics). A
100 uV, 1 kHz tone runs through a wake-up, a biphasic pulse and the recovery, and the function rows measure
its gain after each.

![Drawn preamplifier core](plots/preamp_layout.png)

The core as drawn by `make layout` from the PDK's parametric cells. The capacitor array is
common-centroid with dummies, and a Metal1 sheet on VSS shields the bottom plates on vx from the
substrate.

## Crossings

The corners pair slow transistors with a low supply and cold, and fast transistors with a high supply and
hot. The design note "Crossings of the supply, temperature and process ranges" records each block's
shortest testbenches at the four combinations that the corners leave out (ss hot, ff cold at low supply,
ff with wcs passives and ss with bcs passives) and at the level shifters' worst case (ss at 3.6 V with
VDDD at 1.08 V), run outside CI on the channel with the extracted core and the earlier return follower in
ota_fb. Every block worked and met its rows at every crossing. The widest spread was in the high-pass
corner, which ranged from 28.8 Hz (ff, wcs) to 43.9 Hz (ss, bcs), since it follows the ratio of ota_fb's
transconductance to CF.

## Design review

The document "Design review" keeps every finding of the reviews of the plan ("First review" and "Second
review") and of the first landing ("Review of the first landing"), each with its failing case, its fix and
the test or run that covers it. The design notes beside it describe each problem that was met during the
design and layout, with its cause and fix.

## Verification

The configurations in signoff/ are run by `signoff run` in CI. The channel's configuration holds every
locked row on the extracted core and the schematics of the other blocks, and the preamplifier's holds
the drawn core to DRC, LVS and core_gain. Each planted fault is a patch that signoff applies to a copy of
the project, and the row that it names must fail.

| Fault | Slip | Caught by |
|---|---|---|
| stim_mirror_ratio | the stimulation buffer's output mirrors drawn at 16 units instead of 8 | stim_limit_nominal |
| iref_switch_nmos_only | the PMOS half of the bias block's IREF pin switch left out | model_record_blocks (at slow, where the model's own supply path loses about 30 dB, 14.6 uVrms in a `signoff sim` run of the patched copy) |
| no_settle | the sequencer skips SETTLE | logic_bench |
| no_settle_recovery | the same slip, seen by the channel | recovery |
| array_corners | four dummy units of the capacitor array drawn as working CI units in the layout | LVS of the core |
| cf_two_units | CF drawn with two units, in the core's schematic and layout | core_gain |

## Rows still unmet

Every planted fault is caught, and every locked row is met but wake_mismatch. Its sample 4 at tt, whose
ota_fb is 48.5 mV off balance, takes 1.70 ms to wake up, because the handover charge when fast falls
grows with that imbalance (design note "Wake-up of a sample whose ota_fb is far off balance"). The
pending list also holds CI's wall time, 2169 s against the 30 minutes that CI aims at (design note "CI's
wall time"). Two repairs are not built yet and have no rows yet: the electrode range of 5 to 100 kohm and
1.6 to 16 nF, and a held electrode shift under 0.2 mV a pulse.
