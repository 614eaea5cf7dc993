* controls held in STIM_POS, each from the logic supply through 2 kohm
Vc_en_bias c_en_bias 0 {vddd}
Rc_en_bias c_en_bias en_bias 2k
Rc_en_amp 0 en_amp 2k
Rc_init 0 init 2k
Vc_hold c_hold 0 {vddd}
Rc_hold c_hold hold 2k
Rc_fast 0 fast 2k
Rc_dis 0 dis 2k
Vc_stim_en c_stim_en 0 {vddd}
Rc_stim_en c_stim_en stim_en 2k
Vc_stim_ph c_stim_ph 0 {vddd}
Rc_stim_ph c_stim_ph stim_ph 2k
