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

RESULTS_TABLE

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

.ci/run calls `make check` on a clean clone, then prints signoff/pending and its wall time. Longer runs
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
