* bench board: supplies, references, electrode and load around the channel

* analog supply through 1 ohm, ammeter at the pin
Vsup vsup 0 {vdd}
Vpin_vdd vsup vdd_r 0
Rvdd vdd_r VDD 1

* logic supply of the level shifters
Vsupd vsupd 0 {vddd}
Vpin_vddd vsupd VDDD 0

* bath and stimulation levels from the platform, each through 100 ohm
Vbath bath 0 {vref}
Rvref bath VREF 100
Vstp0 vstp0 0 {vref+0.5}
Rstp vstp0 VSTP 100
Vstn0 vstn0 0 {vref-0.5}
Rstn vstn0 VSTN 100

* reference current: a source with 100 Mohm across it, clamped to VDD once the pin lets go
Iiref 0 iref_s {iref}
Riref iref_s 0 100meg
Dclamp iref_s vsup dclamp
* The clamp's 1 kohm keeps ngspice's time step out of the bare exponential at the first time point.
.model dclamp d is=1e-14 rs=1k
Vpin_iref iref_s IREF 0

* electrode with its 100 mV offset (and the test signal) to the bath, ammeter at the pin
.include electrode.sp
Vpin_elec ELEC elec_e 0
XEL elec_e esrc electrode

* next stage
Cload VOUT 0 2p
