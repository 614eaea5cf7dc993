# Behavioural model that echoed the transistors

The model testbench should test the behavioural model, so its rows must move when the model is wrong.
Two of them did not.

## What was seen

model_record_noise divided the model's record by the model's own RECORD transfer, but the noise and the
supply ripple that went into the record came from the channel itself: the input-referred density of the
channel's .noise run and the ripple referred through the channel's measured supply rejection. The figure
was therefore the channel's band noise and the channel's rejected ripple added in power, whatever the
model did. At tt the old testbench gave 4.48 uVrms against 4.30 uVrms from the channel's .noise density
alone (`signoff sim signoff/channel.toml model --corner tt`, build/run/base_tt, extracted core).

model_wake counts from the wake request, and 545 us of the transistors' 617 us wake-up are the
sequencer's fixed timing, which the model reads from rtl/seq.sv. Any model whose excursion after hold's
fall in SETTLE ends within about 165 us passes the 15 % row. The old run gave 0.137 %.

## Cause

Both rows were built before the model had noise and supply figures of its own, and nothing held the
model's own part of the wake-up against the transistors.

## Fix

The model now computes its noise from block runs in the way of "An Integrated System for Simultaneous,
Multichannel Neuronal Stimulation and Recording", Section II-B-1. A deck holds vx and VOUT of the core
with sources at the RECORD point that the core's sweeps give, and feeds ota_fc and ota_fb from ideal
bias currents. Its .noise runs give ota_fc's input-referred density (current into VOUT over its gm) and
ota_fb's output current density (current into vx). Equation (5) takes ota_fc's density with the ratio
(CI + CF + Cin) / CF, equation (7) takes ota_fb's current into gmf in parallel with CF, and both are
referred to the electrode through the gain of (2). The electrode's own 4kT Re(Z) of equation (1) is added.

The supply ripple goes through the model's own path. The same deck runs the bias block alone, fed as the
board feeds IREF (100 Mohm and 10 pF at the source, 10 kohm to the pin), with its outputs held where the
OTAs' diodes sit. Three .ac runs give the bias currents per volt of VDD, and the currents into vx and
VOUT per volt of VDD and per ampere of each bias current. A current into vx is referred as i / (j 2 pi f
CI), and one into VOUT as i / gm times (CI + CF + Cin) / CI. The unit tests check both against the
model's own linear RECORD system.

Two rows hold the model against the transistors. model_noise_err compares the model's band noise with
the channel's .noise at the same corner, and model_settle_err compares the time from hold's fall in
SETTLE until VOUT stays in the band, for each wake-up of the wake run. The planted IREF switch fault now
fails through the model's own supply path, on a second testbench (model_record) that makes only the block
runs and the record, in about 1.5 minutes.

## Figures after the fix

From `signoff sim signoff/channel.toml model --corner C` and `... model_record --corner C` (extracted
core, other blocks as schematics).

| Figure | tt | slow | fast |
|---|---|---|---|
| model_noise_uvrms, model | 4.287 | 4.028 | 4.731 |
| noise_uvrms, channel .noise | 4.266 | 4.008 | 4.710 |
| model_noise_err_pct | 0.47 | 0.50 | 0.44 |
| model_settle_us, model | 72.5 | 75.5 | 71.8 |
| transistor_settle_us, wake run | 71.1 | 74.5 | 70.8 |
| model_settle_err_pct | 1.93 | 1.51 | 1.40 |
| wake_err_pct | 0.137 | 0.032 | 0.124 |
| record_noise_uvrms, model testbench | 4.465 | 4.206 | 4.928 |
| record_noise_uvrms, model_record testbench | 4.465 | 4.206 | 4.928 |
| model_psrr_db, model, at 1 kHz | 77.59 | 76.09 | 77.19 |
| psrr_db, channel, at 1 kHz | 77.43 | 76.01 | 77.04 |

At tt the model's band noise splits into 3.09 uVrms from ota_fc, 2.83 uVrms from ota_fb and 0.90 uVrms
from the electrode. ota_fb's current density is 1.38 fA/rtHz, against 1.24 fA/rtHz from gmf times (6).
Both terms matter, so a model that left out ota_fb's noise (3.22 uVrms at tt) would miss model_noise_err
by about 25 %.

With the IREF switch fault (a patched copy, `signoff sim ... model_record --corner slow`), the model's
rejection at 1 kHz falls to 45.9 dB and record_noise_uvrms rises to 14.64 uVrms, so model_record_blocks
fails as it should.
