* controls held in RECORD, each from the logic supply through 2 kohm
Vc_en_bias c_en_bias 0 {vddd}
Vc_en_amp c_en_amp 0 {vddd}
Rc_en_bias c_en_bias en_bias 2k
Rc_en_amp c_en_amp en_amp 2k
Rc_init 0 init 2k
Rc_hold 0 hold 2k
Rc_fast 0 fast 2k
Rc_dis 0 dis 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k
