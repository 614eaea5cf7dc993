* startup: bias branches from OFF to BIAS
.include board.sp
.include ../circuits/channel.sp

Vsig esrc bath DC 0.1
XCH ELEC VOUT VREF VSTP VSTN IREF VDD VDDD 0 en_bias en_amp hold fast dis stim_en stim_ph channel

* OFF, then BIAS from 10 us
Vc_en_bias c_en_bias 0 PWL(0 0 10u 0 10.001u {vddd})
Vc_fast c_fast 0 PWL(0 0 10u 0 10.001u {vddd})
Vc_hold c_hold 0 {vddd}
Rc_en_bias c_en_bias en_bias 2k
Rc_fast c_fast fast 2k
Rc_hold c_hold hold 2k
Rc_en_amp 0 en_amp 2k
Rc_dis 0 dis 2k
Rc_stim_en 0 stim_en 2k
Rc_stim_ph 0 stim_ph 2k

.save v(en_bias) v(vddd)
.save @n.xch.xbias.xmca.nsg13_hv_nmos[ids] @n.xch.xbias.xmcb.nsg13_hv_nmos[ids]
.save @n.xch.xbias.xmcc.nsg13_hv_nmos[ids] @n.xch.xbias.xmcd.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1u 210u
let vddd_level = v(vddd)[0]
echo "vddd $&vddd_level" > values.txt
let ib_fc = @n.xch.xbias.xmca.nsg13_hv_nmos[ids]
let ib_dis = @n.xch.xbias.xmcb.nsg13_hv_nmos[ids]
let ib_stim = @n.xch.xbias.xmcc.nsg13_hv_nmos[ids]
let ib_fb = @n.xch.xbias.xmcd.nsg13_hv_nmos[ids]
linearize v(en_bias) ib_fc ib_dis ib_stim ib_fb
wrdata wave.txt v(en_bias) ib_fc ib_dis ib_stim ib_fb
.endc
.end
