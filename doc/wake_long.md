# Wake-up after a long power-down

vx floats in OFF and drifts with leakage, so the wake-up must work from wherever vx has gone. The CI
wake testbench starts its cold wake with vx at the ground rail and keeps OFF to 2 ms. `make wake-long`
runs the other case outside CI: a cold wake with vx at the VDD rail (benches/cold_vx.sp with vx_start at
VDD), 3 ms awake, then 20 ms in OFF and a second wake, each wake watched for 3 ms (benches/wake_long.sp,
configuration benches/long.toml). The figures are measured as in the wake testbench: the later of the two
last exits from the band of 100 uV input-referred around the RECORD operating point, and ELEC's largest
shift from the start of BIAS to the end of SETTLE.

## Results

Every run simulates the preamplifier core extracted from its layout and the other blocks as schematics,
one `signoff sim benches/long.toml wake_long --corner C --samples 0` at each corner.

| Corner | wake_ms | elec_shift_mv | VOUT - VREF at the RECORD point |
|---|---|---|---|
| tt | 0.620 | 1.11 | -0.78 mV |
| slow | 0.624 | 1.51 | -0.69 mV |
| fast | 0.617 | 0.63 | -0.57 mV |

Every case meets the specification's 1 ms wake-up, and the electrode moves by far less than the 10 mV that
the testbenches allow, because INIT sets vx through the switch across CF while the electrode is undriven.
The behavioural model runs the same stimulus at every corner in CI's model testbench (model_long_wake_ms),
and the datasheet sets both side by side.

These runs used the circuits and testbenches as committed with this note, the bench clock a sine
(benches/sequencer.sp). Before the splitter was clamped in hold the same runs gave 0.549 ms at
every corner, with ELEC shifts of 1.63, 1.98 and 1.21 mV.
