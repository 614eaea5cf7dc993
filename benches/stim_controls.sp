* controls of the stim testbench, each from the logic supply through 2 kohm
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
