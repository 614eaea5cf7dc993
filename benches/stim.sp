* stim: biphasic pulse into the electrode, then into 1 kohm and 100 ohm across it
.include board.sp
.include supplies.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* A low electrode impedance or a shorted lead demands far more than the limit, which a load of
* 10 kohm and 3 nF never does. The shunt sits behind the pin's ammeter, so that the figure is the
* whole current out of ELEC.
Rshunt elec_e bath 1e12

* INIT at the operating point, BIAS from 10 us, STIM_POS from 70 us, STIM_NEG from 320 us, off at 570 us
.include stim_controls.sp

.control
set num_threads=1
option numdgt=9
echo "" > values.txt

* Electrode alone, then 1 kohm and 100 ohm across it. The level and current over the last 20 us of each
* phase show that the buffer drove.
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
let elec_level = v(elec) - v(bath)
meas tran pos_v avg elec_level from=300u to=320u
meas tran neg_v avg elec_level from=550u to=570u
meas tran pos_i avg i(vpin_elec) from=300u to=320u
meas tran neg_i avg i(vpin_elec) from=550u to=570u
echo "ielec_electrode_high $&high" >> values.txt
echo "ielec_electrode_low $&low" >> values.txt
echo "level_electrode_pos $&pos_v" >> values.txt
echo "level_electrode_neg $&neg_v" >> values.txt
echo "drive_electrode_pos $&pos_i" >> values.txt
echo "drive_electrode_neg $&neg_i" >> values.txt

alter rshunt = 1k
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
let elec_level = v(elec) - v(bath)
meas tran pos_v avg elec_level from=300u to=320u
meas tran neg_v avg elec_level from=550u to=570u
meas tran pos_i avg i(vpin_elec) from=300u to=320u
meas tran neg_i avg i(vpin_elec) from=550u to=570u
echo "ielec_1k_high $&high" >> values.txt
echo "ielec_1k_low $&low" >> values.txt
echo "level_1k_pos $&pos_v" >> values.txt
echo "level_1k_neg $&neg_v" >> values.txt
echo "drive_1k_pos $&pos_i" >> values.txt
echo "drive_1k_neg $&neg_i" >> values.txt

alter rshunt = 100
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
let elec_level = v(elec) - v(bath)
meas tran pos_v avg elec_level from=300u to=320u
meas tran neg_v avg elec_level from=550u to=570u
meas tran pos_i avg i(vpin_elec) from=300u to=320u
meas tran neg_i avg i(vpin_elec) from=550u to=570u
echo "ielec_100_high $&high" >> values.txt
echo "ielec_100_low $&low" >> values.txt
echo "level_100_pos $&pos_v" >> values.txt
echo "level_100_neg $&neg_v" >> values.txt
echo "drive_100_pos $&pos_i" >> values.txt
echo "drive_100_neg $&neg_i" >> values.txt
.endc
.end
