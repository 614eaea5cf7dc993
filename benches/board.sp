* bench board: source impedances, electrode and load around the channel (the platform's sources are
* in supplies.sp)

* analog supply through 1 ohm, ammeter at the pin
Vpin_vdd vsup vdd_r 0
Rvdd vdd_r VDD 1

* logic supply of the level shifters
Vpin_vddd vsupd VDDD 0

* bath and stimulation levels from the platform, each through 100 ohm, ammeter at the VREF pin
* rvref can be raised with --at to find the largest source impedance that the channel tolerates.
.param rvref=100
Rvref bath vref_r {rvref}
Vpin_vref vref_r VREF 0
Rstp vstp0 VSTP 100
Rstn vstn0 VSTN 100

* reference current, with 100 Mohm and 10 pF across it and 10 kohm to the pin
Riref iref_s 0 100meg
Ciref iref_s 0 10p
Rsrc_iref iref_s iref_r 10k
Vpin_iref iref_r IREF 0

* electrode with its 100 mV offset (and the test signal) to the bath, ammeter at the pin
.include electrode.sp
Vpin_elec ELEC elec_e 0
XEL elec_e esrc electrode

* next stage
Cload VOUT 0 2p
