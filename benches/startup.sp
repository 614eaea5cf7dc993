* startup: bias branches from OFF until they carry their currents
.include board.sp
.include supplies.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp init hold fast dis stim_en stim_ph channel

* INIT at the operating point, OFF from 2 us, then from 60 us the controls of RESTORE at once, so that
* the branches of ota_fc, ota_fb and the discharge amplifier all conduct. The stimulation buffer's
* branch is the same mirror as the discharge amplifier's and cannot conduct together with it on one
* electrode.
Vc_en_bias c_en_bias 0 PWL(0 {vddd} 2u {vddd} 2.001u 0 60u 0 60.001u {vddd})
Vc_en_amp c_en_amp 0 PWL(0 {vddd} 2u {vddd} 2.001u 0 60u 0 60.001u {vddd})
Vc_init c_init 0 PWL(0 {vddd} 1u {vddd} 1.001u 0)
Vc_fast c_fast 0 PWL(0 {vddd} 2u {vddd} 2.001u 0 60u 0 60.001u {vddd})
Vc_dis c_dis 0 PWL(0 0 60u 0 60.001u {vddd})
Vc_hold c_hold 0 PWL(0 0 1u 0 1.001u {vddd})
Rc_en_bias c_en_bias en_bias 2k
Rc_en_amp c_en_amp en_amp 2k
Rc_fast c_fast fast 2k
Rc_dis c_dis dis 2k
Rc_hold c_hold hold 2k
Rc_init c_init init 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k

.save v(en_bias) v(vddd)
.save @n.xch.xbias.xmca.nsg13_hv_nmos[ids] @n.xch.xbias.xmcb.nsg13_hv_nmos[ids]
.save @n.xch.xbias.xmcd1.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1u 250u
let vddd_level = v(vddd)[length(v(vddd)) - 1]
echo "vddd $&vddd_level" > values.txt
let ib_fc = @n.xch.xbias.xmca.nsg13_hv_nmos[ids]
let ib_dis = @n.xch.xbias.xmcb.nsg13_hv_nmos[ids]
let ib_fb = @n.xch.xbias.xmcd1.nsg13_hv_nmos[ids]
linearize v(en_bias) ib_fc ib_dis ib_fb
wrdata wave.txt v(en_bias) ib_fc ib_dis ib_fb
.endc
.end
