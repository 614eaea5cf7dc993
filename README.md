# Neural recording and stimulation channel on IHP SG13G2

This is a hard macro for one electrode of an implantable neural interface. It records the electrode at
34 dB from 100 Hz to 5 kHz, stimulates it with a current-limited biphasic pulse, and powers down between
bursts. After a wake-up or a pulse, a discharge amplifier closes a loop through the preamplifier and
drives the electrode back to the voltage held on the input capacitors, so that recording resumes without
waiting on the slow high-pass corner. Every analog device is an sg13_hv MOS, a cap_cmim or an rppd, on
3.0 to 3.6 V and 0 to 70 C. A small SystemVerilog sequencer, clocked at 100 kHz, runs the modes. The
datasheet (doc/datasheet.md) describes the design, its modes and timing, and every figure in full.

```
 VSTP VSTN                                                                 VDDD 1.2 V
   |   |                                                                      |
 [stim_buffer]--+                 CF, 1 unit                          [level_shifter] x8
   stim_en,     |          +--------||--------+                              ^
   stim_ph      |   CI     |  vx   [init]     |                          rtl/seq.sv
 ELEC o---------+---||-----+--(-)[ota_fc]--+--o VOUT (2 pF)        clk rst_n wake stim_req
                |  50 units    (+) VREF    |
                |          +----[ota_fb]<--+   hold: input to VREF, fast: tail x190
                +<--------[discharge_amp]<-+   (+ VOUT, - VREF), enabled by dis
                             [bias] <- IREF 1 uA, taken only while en_bias is high
```

The preamplifier core (`preamp`) is ota_fc, ota_fb, the capacitor array and the INIT switch across CF.
It is drawn by layout/preamp.py from the PDK's parametric cells and simulated from its extraction. Each
block is one SPICE subcircuit under circuits/, and circuits/channel.sp connects them.

## Results

Every figure below comes from CI's run (`.ci/run`) on a clean clone of commit 099eed6, which ran
`signoff run signoff/channel.toml` and simulated the preamplifier core extracted from its layout
(capacitance only) with the other blocks as schematics. The discharge loop's margin is taken with the
loop broken at ELEC on the extracted core. preamp_pm and init_pm close inside the core, so they come from
a replica of the recording path built from the core's schematics with the extraction's wire loads. CI
runs psrr and stim_limit on their mismatch samples, and their nominal figures at each corner come from
`signoff sim` runs of the same commit. The model's figures come from its own testbenches (behavioural
model with parameters from block runs at that corner). The datasheet gives every figure with its run.

| Row | Limit | tt | slow | fast | Samples |
|---|---|---|---|---|---|
| noise (extracted core) | at most 10 uVrms (stretch 6) | 4.27 | 4.01 | 4.71 | |
| gain (extracted core) | 33 to 35 dB | 34.08 | 34.08 | 34.08 | 34.04 to 34.13, 30 at each corner |
| flatness, 100 Hz to 5 kHz | at most 3 dB | 0.44 | 0.50 | 0.37 | |
| hp_corner | at most 100 Hz | 35.4 | 36.8 | 34.3 | 27.4 to 45.3 |
| psrr at 1 kHz | at least 50 dB | 77.6 | 76.2 | 77.2 | 75.8 to 78.6, 10 at each corner |
| wake | at most 1 ms | 0.617 | 0.619 | 0.616 | 0.607 to 0.629, and 1.70 on sample 4 (pending), 8 at tt |
| recovery | at most 2 ms | 0.592 | 0.595 | 0.590 | 0.581 to 0.603, and 1.72 on sample 4, 8 at tt |
| power, recording | at most 100 uW at tt | 31.1 | | | |
| pd_current, worst of 0 C and 70 C | at most 1 uA | 0.39 nA | 0.12 nA | 1.64 nA | |
| stim_limit | at most 100 uA | 82.2 | 80.9 | 83.4 | 79.2 to 85.4, 10 at each corner |
| preamp_pm, discharge_pm, stim_pm | at least 45 deg | 89.4, 63.3, 106.8 | 89.7, 62.0, 99.6 | 89.2, 65.6, 110.9 | |
| startup | at most 100 us | 13.3 | 14.9 | 13.7 | |
| function_tt, function: tone error | at most 1 dB | 0.104 | 0.096 | 0.118 | |
| model_wake (model) | at most 15 % | 0.158 | 0.288 | 0.088 | |
| model_record_noise (model) | at most 10 uVrms | 4.46 | 4.20 | 4.93 | |
| model_noise_err, model_settle_err (model) | at most 15 % | 0.47, 3.32 | 0.50, 2.77 | 0.44, 1.65 | |
| model_record_blocks (model_record) | at most 10 uVrms | | 4.20 | | |
| clock_stop | at most 1000 us | 507 | 462 | 553 | |
| vref_pin_wake_na, vref_pin_recovery_na | at most 10 nA | 1.06, 1.08 | 1.01, 0.94 | 1.20, 1.24 | |
| core_gain (`signoff run signoff/preamp.toml`) | 33 to 35 dB | | | | 34.04 to 34.09, 10 at tt |
| logic_bench, logic_reset, logic_verilator | 0 | 0, 0, 0 | | | |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 7998 ns, 0.175 ns | | | |

Every planted fault is caught (the datasheet lists the faults), and every locked row is met but
wake_mismatch, whose sample 4 at tt takes 1.70 ms (design note "Wake-up of a sample whose ota_fb is far
off balance"). signoff/pending lists that row and CI's wall time, which is over the 30 minutes that CI aims
at. The electrode range of 5 to 100 kohm and 1.6 to 16 nF and a held electrode shift under 0.2 mV a
pulse (design review, findings 22 and 23) are not built yet and have no rows yet. The design notes in
doc/failures/ describe each problem met, with its cause and fix, doc/design_review.rst holds the review
findings with the test or run that covers each, and doc/wake_long.md and doc/crossings.md record the runs
made outside CI.

![VOUT and ELEC through wake-up, a pulse and recovery](doc/plots/seq_tt.png)

The plot is made by `make sim` with doc/plot_seq.py from the seq testbench at tt (extracted core). A 100 uV,
1 kHz tone runs through a cold wake-up, a biphasic pulse of +0.5 V and -0.5 V at ELEC, and the recovery.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply, shared with the digital controller |
| VDDD | supply | 1.2 V input side of the level shifters; must be within its range before VDD rises, and stay until VDD has fallen |
| IREF | input | 1 uA bias reference, taken only while en_bias is high. While en_bias is low the source must stop, or be limited to about 0.3 V above VDD as in the testbenches. The power-down figures assume that. |
| VREF | input | bath potential, 1.5 V |
| VSTP, VSTN | input | stimulation levels, VREF + 0.5 V and VREF - 0.5 V |
| ELEC | inout | electrode |
| VOUT | output | recorded signal, inverting, 34 dB, drives 2 pF |
| en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph | input | controls from the sequencer, VDDD logic |

## Using it

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer and the core's layout, runs the seq testbench at tt and writes doc/plots/seq_tt.png |
| `make check` | the tests: the sequencer testbench in Icarus with a Verilator lint, the unit tests of the measurements and the model, and `signoff run` on every configuration in signoff/ |

.ci/run calls `make check` on a clean clone, then prints signoff/pending and its wall time. Its last run
on a clean clone of 099eed6 with 8 cores took 2169 s, over the 30 minutes that CI aims at, mostly in the
mismatch samples of gain, psrr and stim_limit and the wake and recovery transients of the extracted core
(design note "CI's wall time"). Longer runs
are make targets whose results are recorded in doc/: `make plots` (the datasheet's curves),
`make wake-long` (wake-up after 20 ms in OFF with vx at the VDD rail) and `make crossings` (each block's
shortest testbenches at the crossings of the ranges).

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with
the IHP SG13G2 PDK under $PDK_ROOT, KLayout, Icarus Verilog 13, Verilator 5, OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME, and Python 3 with venv. The Makefile installs NumPy, SciPy and
Matplotlib from PyPI into build/venv. Only a run of `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, with the reasons for the sizes beside the devices |
| layout/ | the KLayout script of the preamplifier core |
| benches/ | ngspice testbenches, their shared board and electrode, the settling runs and the measurement scripts |
| model/ | the behavioural model of errors and noise |
| rtl/, flow/ | the sequencer and its OpenROAD flow script |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | the sequencer testbench, unit tests, and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the plots |
