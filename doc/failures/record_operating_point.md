# No operating point for the whole channel in RECORD

## What was seen

In RECORD, vx is held only by ota_fb's picoamperes. Direct Newton, both gmin steppings and source stepping
failed on the whole channel, and ngspice fell back to a short transient from zero that left VOUT at a
rail (VOUT - VREF about -1.32 V in the ac testbench at tt). The ac, noise, psrr and stab testbenches gave
no valid figure, and wake and recovery had no settled value.

Direct Newton also failed on ota_fc alone in unity feedback, with every node NaN, and converged at once
when its rppd level shift was replaced by an ideal resistor, so the rppd (r3_cmc) is one source of the
NaN. The loop's own large Newton steps are another.

## Fix

We find the point the way Spectre users do with readns. A settling run of the same netlist, corner and
seed starts in INIT, where every node is defined at DC, runs through the rest of the wake-up into RECORD
(and then into the testbench's own mode, for the stab loops), and writes its node voltages with
`wrnodev`. The testbench reads them back as `.nodeset` lines, and its operating point then converges by
plain Newton. benches/settle.py runs both and fails the measurement if the log shows gmin stepping,
source stepping or the transient operating point, or if VOUT lies 50 mV or more from VREF. Each
testbench prints the VOUT - VREF that it used.

The wake and recovery testbenches are transients that end in RECORD, so they are their own settling
runs. A RECORD operating point from their last node voltages gives the settled value of VOUT and the gain
at 1 kHz, which sets the band.

The first figures (signoff sim, schematic, tt) were VOUT - VREF of -4.3 mV, 33.96 dB, fHP 6.3 Hz and
3.48 uVrms with the first-cut ota_fb. The figures with the present circuit are in the README.
