* loop gain from a Tian probe, Vinj from loop_a (amplifier) to loop_b (load) and Iinj into loop_b
.control
alter vinj acmag = 1
ac dec 40 10 100meg
let tv = -v(loop_a) / v(loop_b)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 100meg
let ti = i(vinj) / (1 - i(vinj))
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac loop_ugf when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=loop_ugf
let loop_pm = 180 + loop_phase
.endc
