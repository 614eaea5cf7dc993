* controls held in INIT, each from the logic supply through 2 kohm
Vc_en_bias c_en_bias 0 {vddd}
Rc_en_bias c_en_bias en_bias 2k
Vc_en_amp c_en_amp 0 {vddd}
Rc_en_amp c_en_amp en_amp 2k
Vc_init c_init 0 {vddd}
Rc_init c_init init 2k
Rc_hold 0 hold 2k
Vc_fast c_fast 0 {vddd}
Rc_fast c_fast fast 2k
Rc_dis 0 dis 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k
