# INIT switch clamped VOUT beside vx

## What was seen

The INIT switch was a minimum PMOS across CF, from VOUT to vx, with its n-well on VREF. In DISCHARGE, after
the negative phase of a pulse, vx sits about 0.58 V below VREF and ota_fc drives VOUT high. VOUT rose
until the PMOS's p+ drain on VOUT forward-biased into the well, and the well then carried the discharge
loop's drive into VREF.

We measured it with the previous core's schematic in the recovery testbench at tt (run `before_probe`,
described under "Runs" below), with a 0 V source in the switch's well lead. VOUT was held at VREF +
0.854 V for about 145 us of DISCHARGE, and the well carried up to 1.97 uA, 277 pC in all, out through the
VREF pin.

PSP has no parasitic bipolar, so the simulation shows only a clean diode. On silicon the switch's own p+
on vx, in the same well, is the collector of a lateral PNP whose emitter is the p+ on VOUT. If it
collected 0.1% of that charge, the 0.28 pC on CI's 7.5 pF would move the held electrode voltage by about
37 mV per pulse.

## Fix

The switch is now an NMOS T-switch with every bulk on VSS. Two 0.6u/0.45u devices in series, gated by
init, join VOUT to vx through a middle node init_mid, and a 0.3u/0.45u shunt gated by init_n ties
init_mid to VREF whenever the switch is open. While open, the device on vx sees vx on one side and VREF on
the other, so in RECORD its drain-source voltage is only ota_fc's offset, as the PMOS's was. The series
device on vx is the only one whose channel charge lands on vx at release, so it is kept small.

Every junction of the switch is now an n+ diffusion in the p-substrate on VSS, which could only
forward-bias if VOUT, vx or init_mid fell about 0.5 V below VSS. No p+ diffusion is left on vx at all, so
there is nothing there to collect a lateral current.

## Results

`probe_tt_v2` reruns the deck of the recovery testbench at tt on the extracted core (the run
recovery_tt_v2, from its node sets) and writes the switch's nodes and ota_fc's node p8b. This was done
outside CI. Over the whole run after the first 20 us, which covers OFF, the wake-up, RECORD, both phases
of the pulse and DISCHARGE, the nodes stayed within these bounds.

| Node | Lowest | Highest |
|---|---|---|
| VOUT | 1.427 V | 3.300 V, in DISCHARGE, at most 0.3 mV above VDD |
| vx | 0.903 V, VREF - 0.597 V in the negative phase | VREF + 0.355 V in the positive phase |
| init_mid | 1.473 V, VREF - 26 mV at the release of INIT | within 0.2 mV of VREF outside INIT |
| VOUT - p8b | | +0.001 mV |

VOUT now goes up to VDD for about 136 us of DISCHARGE, where ota_fc's output stage saturates, instead of
stopping 0.85 V above VREF, and the discharge loop is no slower for it. Recovery took 0.592 ms (run
recovery_tt_v2) against 0.580 ms for the previous core's schematic in the same testbench (run `before_tt`
of the design note "VREF pin current that stepped with the mode").

No other junction on VOUT or vx can clamp either node. On VOUT the others are the n+ drains of ota_fc's
cascode XM6 and of ota_fb's hold switch xhold_inp_n, in the substrate, the p+ of xhold_inp_p in the
n-well on VDD, which VOUT never exceeds by more than the 0.3 mV above, and the p+ drain of ota_fc's
cascode XM10, whose well is its own source p8b. VOUT only reaches p8b when XM10 itself pulls it up, so that
junction is at zero bias at most. On vx the others are the n+ junctions of ota_fb's xsplit_out and
xsink_10, both in the substrate, and ota_fc's input pair meets vx only with its gates.

## Runs

`before_probe` is the recovery testbench at tt with the schematics of the previous ota_fc, ota_fb,
cap_array and PMOS INIT switch (its well lead through a 0 V source) and the other blocks as in the tt
runs, its deck rerun with the well current written out. Its folder and those of the other runs are under
build/run of the worktree and are not committed.

The runs above were made while ota_fb returned its splitter through a follower, which has since been
replaced by a copy of the source mirror (design note "VREF pin current that stepped with the mode").
Neither touches the switch or its nodes, and the junction probe was not repeated.
