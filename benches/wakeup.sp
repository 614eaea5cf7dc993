* from INIT into RECORD with the sequencer's timing, each control through 2 kohm
* INIT from the operating point to 150 us, RESTORE from 160 us, SETTLE from 470 us, RECORD from 670 us
Vc_en_bias c_en_bias 0 {vddd}
Vc_en_amp c_en_amp 0 {vddd}
Vc_init c_init 0 PWL(0 {vddd} 150u {vddd} 150.001u 0)
Vc_hold c_hold 0 PWL(0 0 160u 0 160.001u {vddd} 470u {vddd} 470.001u 0)
Vc_fast c_fast 0 PWL(0 {vddd} 670u {vddd} 670.001u 0)
Vc_dis c_dis 0 PWL(0 0 160u 0 160.001u {vddd} 460u {vddd} 460.001u 0)
Rc_en_bias c_en_bias en_bias 2k
Rc_en_amp c_en_amp en_amp 2k
Rc_init c_init init 2k
Rc_hold c_hold hold 2k
Rc_fast c_fast fast 2k
Rc_dis c_dis dis 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k
