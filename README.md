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

Every analog figure below comes from CI's run of `signoff run signoff/channel.toml` on a clean clone of
the circuits and testbenches as committed here, which simulates the preamplifier core extracted from its
layout (capacitance only) and the other blocks as schematics. CI runs psrr and stim_limit on their
mismatch samples alone, and their nominal figures come from `signoff sim` runs of the same circuits. The
model's figures come from its own testbenches (behavioural model with parameters from block runs at that
corner), run with `signoff sim` at each corner and not yet in CI. The datasheet gives every figure with
its run.

| Row | Limit | tt | slow | fast | Samples |
|---|---|---|---|---|---|
| noise (extracted core) | at most 10 uVrms (stretch 6) | 4.23 | 3.96 | 4.69 | |
| gain (extracted core) | 33 to 35 dB | 34.08 | 34.08 | 34.09 | 34.04 to 34.11, 30 at each corner |
| flatness, 100 Hz to 5 kHz | at most 3 dB | 0.39 | 0.43 | 0.36 | |
| hp_corner | at most 100 Hz | 33.9 | 34.5 | 33.8 | 26.9 to 40.8 |
| psrr at 1 kHz | at least 50 dB | 77.5 | 76.1 | 77.1 | 76.1 to 78.2, 10 at each corner |
| wake | at most 1 ms | 0.620 | 0.624 | 0.618 | 0.616 to 0.628, 8 at tt |
| recovery | at most 2 ms | 0.595 | 0.599 | 0.592 | 0.590 to 0.602, 8 at tt |
| power, recording | at most 100 uW at tt | 31.0 | 28.1 | 34.0 | |
| pd_current, worst of 0 C and 70 C | at most 1 uA | 0.38 nA | 0.12 nA | 1.59 nA | |
| stim_limit | at most 100 uA | 84.0 | 82.0 | 85.6 | 79.3 to 89.1, 10 at each corner |
| preamp_pm, discharge_pm, stim_pm | at least 45 deg | 89.4, 63.4, 106.8 | 89.7, 62.1, 99.6 | 89.2, 65.8, 110.9 | |
| startup | at most 100 us | 13.1 | 14.7 | 13.5 | |
| function_tt, function: tone error | at most 1 dB | 0.105 | 0.096 | 0.123 | |
| model_wake (model) | at most 15 % | 0.137 | 0.032 | 0.124 | |
| model_record_noise (model) | at most 10 uVrms | 4.47 | 4.21 | 4.93 | |
| model_noise_err, model_settle_err (model) | at most 15 % | 0.47, 1.93 | 0.50, 1.51 | 0.44, 1.40 | |
| model_record_blocks (model_record) | at most 10 uVrms | 4.47 | 4.21 | 4.93 | |
| core_gain (`signoff sim signoff/preamp.toml core`) | 33 to 35 dB | | | | 34.04 to 34.10, 10 at tt in CI, and at slow and fast in earlier runs |
| logic_bench, logic_reset, logic_verilator | 0 | 0, 0, 0 | | | |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 7998 ns, 0.175 ns | | | |

Every locked row is met and every planted fault is caught (the datasheet lists the faults). The one item
in signoff/pending is CI's wall time, which is over the 30 minutes that CI aims at. The design notes in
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
| VDDD | supply | 1.2 V input side of the level shifters |
| IREF | input | 1 uA bias reference, taken only while en_bias is high |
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
on a clean clone with 8 cores took 2654 s, over the 30 minutes that CI aims at, mostly in the mismatch
samples of gain, psrr and stim_limit, the wake and recovery transients of the extracted core and the
stim_mirror_ratio fault's 30 runs (design note "CI's wall time"). Longer runs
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
