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
Vc_en_bias c_en_bias 0 {vddd}
Vc_en_amp c_en_amp 0 PWL(0 {vddd} 10u {vddd} 10.001u 0)
Vc_init c_init 0 PWL(0 {vddd} 9u {vddd} 9.001u 0)
Vc_fast c_fast 0 PWL(0 {vddd} 10u {vddd} 10.001u 0)
Vc_hold c_hold 0 PWL(0 0 9u 0 9.001u {vddd})
Vc_stim_en c_stim_en 0 PWL(0 0 70u 0 70.001u {vddd} 570u {vddd} 570.001u 0)
Vc_stim_ph c_stim_ph 0 PWL(0 0 60u 0 60.001u {vddd} 320u {vddd} 320.001u 0)
Rc_en_bias c_en_bias en_bias 2k
Rc_hold c_hold hold 2k
Rc_stim_en c_stim_en stim_en 2k
Rc_stim_ph c_stim_ph stim_ph 2k
Rc_en_amp c_en_amp en_amp 2k
Rc_init c_init init 2k
Rc_fast c_fast fast 2k
Rc_dis 0 dis 2k

.control
set num_threads=1
option numdgt=9
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
echo "ielec_electrode_high $&high" > values.txt
echo "ielec_electrode_low $&low" >> values.txt
alter rshunt = 1k
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
echo "ielec_1k_high $&high" >> values.txt
echo "ielec_1k_low $&low" >> values.txt
alter rshunt = 100
tran 0.1u 650u 0 1u
meas tran high max i(vpin_elec) from=60u to=640u
meas tran low min i(vpin_elec) from=60u to=640u
echo "ielec_100_high $&high" >> values.txt
echo "ielec_100_low $&low" >> values.txt
.endc
.end
