# No operating point for the whole channel in RECORD

## What was seen

The preamplifier on its own, fed by ideal bias currents, reaches its RECORD operating point through
source stepping. The whole channel does not: direct Newton, both gmin steppings and source stepping
fail, and ngspice falls back to a 10 us transient from zero, which leaves VOUT at a rail (VOUT - VREF
about -1.32 V in the ac testbench at tt). The ac, noise, psrr and stab testbenches therefore give no
valid figure, and wake and recovery have no settled value to measure against. The transient testbenches
themselves run, and the seq testbench, which needs no operating point, meets function_tt.

## What was tried

Blocks were replaced by ideal stand-ins in a copy of the ac testbench at tt. With the bias block as ideal
current sinks the point was found through source stepping, but restoring only its reference diode, or
only its released output mirrors, lost it again, and ideal level shifters or an empty stimulation buffer
did not help. Convergence therefore depends on the path that source stepping takes rather than on one
faulty block. The whole channel converges directly only with rshunt = 1e12 on every node, which puts
1.5 pA on vx and saturates ota_fb. Node sets, pivot options,
KLU, longer iteration limits, a 1 nS aid from VOUT to vx (also with a 1e15 H inductor to keep it out of
the AC runs), and ngspice's transient operating point over 300 ms were tried. The transient operating
point cannot work in RECORD, because CI's initial charge can only be corrected by ota_fb's 0.7 pA, which
takes seconds.

A smaller case fails too: the preamplifier with the bias block and an ideal 1 uA into IREF. The same
deck with ideal 1 uA and 88 nA sinks in place of the bias block converges through source stepping, and
then gives 33.96 dB at 1 kHz, a high-pass corner of 6.4 Hz and a low-pass corner of 79 kHz at tt (block
run outside CI, schematic). With the bias block it converges when only ota_fc is fed from it, so the
trouble is ota_fb fed by a transistor mirror: during source stepping ota_fb is still without current
while ota_fc already holds vx, and vx then has no DC path at all. Direct Newton from zero ends in a
singular matrix (every node reads NaN) in both cases, because the PSP and r3_cmc devices do not load
their junctions with gmin the way ngspice's built-in models do.

Direct Newton also fails on ota_fc alone in unity feedback, with every node NaN, and converges at
once when its rppd level shift is replaced by an ideal 196 kohm resistor. The rppd (r3_cmc) is
therefore one source of the NaN. In the preamplifier, with that resistor ideal, ideal capacitors and
ideal bias currents, direct Newton still ends in NaN, so the loop's own large Newton steps are another.

## Likely cause and next step

The PSP instances carry internal nodes that are defined only weakly at DC (the bulk resistor nodes read
0 V beside a bulk at 1.6 V), and several nodes of the channel are only defined through leakage in
RECORD: ELEC through the electrode's 1 Gohm, vx through ota_fb's picoamperes, and the internal nodes of
the off stimulation buffer. The next step is to replace ota_fc's rppd level shift by a MOS one, to give
every off-state node of the stimulation buffer and ota_fb a defined level, and to raise the internal currents of ota_fb above 10 pA, so that the channel
converges with a shunt that is small against every node current except the one at vx, where a zero-
current aid can stand in.
