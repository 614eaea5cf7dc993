# Neural recording and stimulation channel on IHP SG13G2

This is a hard macro for one electrode of an implantable neural interface. It records the electrode at
34 dB from 100 Hz to 5 kHz, stimulates it with a current-limited biphasic pulse, and powers down between
bursts. After a wake-up or a pulse, a discharge amplifier closes a loop through the preamplifier and
drives the electrode back to the voltage held on the input capacitors, so that recording resumes without
waiting on the slow high-pass corner. Every analog device is an sg13_hv MOS, a cap_cmim or an rppd, on
3.0 to 3.6 V and 0 to 70 C. A small SystemVerilog sequencer, clocked at 100 kHz, runs the modes.

```
 VSTP VSTN                                                                 VDDD 1.2 V
   |   |                                                                      |
 [stim_buffer]--+                 CF, 1 unit                          [level_shifter] x7
   stim_en,     |          +--------||--------+                              ^
   stim_ph      |   CI     |  vx              |                          rtl/seq.sv
 ELEC o---------+---||-----+--(-)[ota_fc]--+--o VOUT (2 pF)        clk rst_n wake stim_req
                |  50 units    (+) VREF    |
                |          +----[ota_fb]<--+   hold: input to VREF, fast: tail x640
                +<--------[discharge_amp]<-+   (+ VOUT, - VREF), enabled by dis
                             [bias] <- IREF 1 uA, taken only while en_bias is high
```

The preamplifier core (`preamp`) is ota_fc, ota_fb and the capacitor array. Each block is one SPICE
subcircuit under circuits/, and circuits/channel.sp connects them.

## Results

Every figure below comes from the schematic, from one run of `signoff sim signoff/channel.toml BENCH
--corner C --samples 0` at the corner named in the column (tt 3.3 V 27 C, slow ss 3.0 V 0 C, fast ff
3.6 V 70 C), except the logic rows, which come from `python3 benches/rtl.py`, and the flow rows, from
`python3 flow/run.py`. Of the mismatch samples, only those of stim_limit were run outside CI (10 at each
corner, at most 90.2 uA at the fast corner). Rows that are not met, or have no figure yet, are listed with their reasons in
signoff/pending, which CI prints.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt, function: tone gain error after wake-up and after a pulse | at most 1 dB | 0.065 dB | 0.070 dB | 0.042 dB | met |
| power: recording power | at most 100 uW | 24.6 uW | 22.2 uW | 26.9 uW | met |
| pd_current: power-down current, 0 and 70 C | at most 1 uA | 0.0015 uA | 0.0012 uA | 0.0028 uA | met |
| startup: bias start-up | at most 100 us | 4.85 us | 5.75 us | 3.95 us | met |
| stim_limit: peak current at ELEC | at most 100 uA | 83.8 uA | 81.4 uA | 85.2 uA | open: 2 of 10 mismatch samples at tt and slow find no operating point |
| logic_bench, logic_reset, logic_verilator | 0 | 0, 0, 0 | | | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 7997 ns, 0.188 ns | | | met, at the flow's own slow and fast corners |
| gain, flatness, hp_corner, noise, psrr | | | | | no figure: no RECORD operating point |
| preamp_pm, discharge_pm, stim_pm | at least 45 deg | | | | no figure: no operating point |
| wake, recovery | 1 ms, 2 ms | | | | no figure: no settled value |

The 80 uA current limit holds: with 100 ohm across the electrode the plateau is 79 to 81 uA at the three
corners, and the largest current, at the edge where stim_en falls, is 81 to 85 uA. The design
notes in doc/failures/ describe each problem met so far, with its cause and fix, and
doc/design_review.rst holds the review findings with the test or run that covers each.

![VOUT and ELEC through wake-up, a pulse and recovery](doc/plots/seq_tt.png)

The plot is made by `make sim` with doc/plot_seq.py from the seq testbench at tt on the schematic. It
shows the tone riding on a drift of about 10 mV/ms after the cold start, which is why the wake and
recovery rows cannot be met yet even once their settled value is available.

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
| en_bias, en_amp, hold, fast, dis, stim_en, stim_ph | input | controls from the sequencer, VDDD logic |

## Using it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer, runs the seq testbench at tt and writes doc/plots/seq_tt.png |
| `make check` | the tests: the sequencer testbench in Icarus with a Verilator lint, the measurement unit tests, and `signoff run` on every configuration in signoff/ |

.ci/run calls `make check` on a clean clone, then prints signoff/pending and its wall time.

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with
the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog 13, Verilator 5 and g++, and Python 3 with venv. The
Makefile installs NumPy and Matplotlib from PyPI into build/venv. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is the state of this first cut.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, with the reasons for the sizes beside the devices |
| benches/ | ngspice testbenches, their shared board and electrode, and the measurement scripts |
| rtl/ | the sequencer |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the sequencer testbench, unit tests of the measurements, and the planted faults |
| doc/ | the design review table, the design notes and the plots |
