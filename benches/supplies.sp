* the platform's supplies, references and bias current at their corner values
Vsup vsup 0 {vdd}
Vsupd vsupd 0 {vddd}
Vbath bath 0 {vref}
Vstp0 vstp0 0 {vref+0.5}
Vstn0 vstn0 0 {vref-0.5}

* The reference source runs out of compliance 0.3 V above VDD once the pin lets go in OFF. A smooth
* limit stands in for a clamp diode, whose turn-off stalled ngspice's time step.
Biref 0 iref_s I = {iref} * 0.5 * (1 - tanh((v(iref_s) - v(vsup) - 0.3) / 0.05))
